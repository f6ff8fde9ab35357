* line -- one delay line of Tadlo: the NAND coarse section, then the 16-step phase mixer.
*
* IN is a half-rate clock from div2. The coarse section puts two adjacent taps on TA and
* TB (C0..C27, one even and one odd bit set); the mixer puts OUT n/16 of the way from TA's
* edge to TB's (F0..F15 thermometer, n bits set). The line is non-inverting. Codes and the
* zig-zag that makes the delay rise by one fine step for each step of the controller's
* position: "Architecture and the contracts between blocks", section Line codes.
* Ports: IN C0..C27 F0..F15 OUT VDD VSS.
.subckt line IN C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 OUT VDD VSS
Xc IN C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 TA TB VDD VSS coarse
Xm TA TB F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 OUT VDD VSS pmix
.ends line
