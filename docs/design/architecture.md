# Architecture and the contracts between blocks

Tadlo follows the dual-loop, dual-delay-line DLL of "A Design of a Dual Delay Line DLL with
Wide Input Duty Cycle Range" (Qin, Zhao, Fang, Poechmueller; Electronics 2023), Sections 2
to 3.2, with the edge combiner and duty loop of the specification. This page fixes what
each block promises the others; each cell's own page says how it keeps that promise.

## Signal path and polarities
- `rcv`: OUT rises at the rising crossing of INP over INN (non-inverting).
- `div2`: E and O are complementary half-rate clocks; both toggle at every rising edge of
  CK, so every edge of E and of O comes from an input rising edge. RSTB low: E = 0, O = 1.
- `line` (coarse then pmix): non-inverting; DE = E delayed by the even line, DO = O delayed
  by the odd line.
- `xor`: Y = A xor B. `obuf`: inverting, Y = not A, into 20 fF.
  So CKOUT = not (DE xor DO) = E(t - dE) xor E(t - dO) when dO > dE: CKOUT rises at every
  edge of DE (rising and falling) and falls at every edge of DO. With Delta = dO - dE in
  (0, T), CKOUT's duty is Delta / T: 50% at Delta = T/2, a rail at Delta = 0 (equal codes)
  and at Delta = T. The duty loop's stable point is Delta = +T/2; Delta = -T/2 is its
  unstable twin.
- `replica`: copies of xor (A = DE, B = VDD, so the XOR arc is that of DE rising while DO is
  high, the same as in the real path) and obuf into the same 20 fF. FB = DE delayed by the
  XOR and buffer: FB rises where CKOUT rises at DE's rising edges.
- `bbpd`: precharges while FB is low; at FB's rising edge it resolves INP against INN and
  holds the result until the next compare. LATE = 1 when the input was already high at
  FB's rising edge, i.e. FB (and so CKOUT) is late: the even line must be shortened.
  Only the rising crossing of the input is a stable lock point.
- `ddet`: PRE high precharges its two capacitors; while INT, retimed to CKOUT inside the
  cell, is high it charges one while CKOUT is high and the other while CKOUT is low (CKOUT's
  complement is made inside); once CMP is high and the retimed INT has fallen, a sense
  amplifier compares them and holds HIGH until the next compare.
  HIGH = 1 when CKOUT's duty is above 50%: the odd line must be shortened.
  RSTB low (the analog top's power-on reset, the dividers' and the controller's) clears the
  held decision, HIGH = 0, whatever the supply's ramp; RSTB is high whenever the controller
  runs, so no decision is cleared before the controller has sampled it.
- `div4`: Q = CK / 4. Driven by E, Q is CLK8 = the input clock / 8. RSTB low: Q = 0.

## The lock equations
Even loop: T_rcv + T_div2 + T_line(codeE) + T_replica = N x T (the phase detector samples
the input pins, so the receiver's delay needs no replica). Odd loop: T_line(codeO) -
T_line(codeE) = T / 2, set by the duty detector.

## Line codes
A line has NC coarse taps (tap k is the input after k identical non-inverting stages, k = 0
.. NC-1) and a 16-unit phase mixer. C0..C{NC-1}: Ck = 1 puts tap k on TA (k even) or TB (k
odd); exactly one even and one odd bit are set, on adjacent taps. F0..F15 is a
thermometer code: with n bits set (F0..F{n-1}), n of the 16 mixer units follow TB and the
rest follow TA, so the output lies n/16 of the way from TA to TB.

The controller holds a position P = 16 s + f (segment s = 0 .. NC-2, f = 0 .. 15, and the
top end P = 16 (NC-1); the design's lines have NC = 28 taps, so P runs from 0 to 432). In segment s the taps are s and s+1: for even s, TA = tap s, TB =
tap s+1 and n = f; for odd s, TA = tap s+1, TB = tap s and n = 16 - f. So the delay rises
by one fine step for each step of P, and at a segment boundary the tap that changes is the
one with no weight in the mixer (the zig-zag of a seamless coarse-fine line).

## The logic's timing
Everything runs on CLK8 (8 input cycles). Codes, PRE, INT and CMP change just after CLK8's
rising edge. INT is high for exactly one CLK8 period; the duty detector retimes it to CKOUT
(INT captured at a CKOUT rise and launched at the CKOUT fall after it), so it integrates
whole CKOUT periods, from a CKOUT fall to a CKOUT fall, with both edges of its window at the
same phase of CKOUT whatever INT's phase at its pin: 8 periods (7 or 9 only where INT's two
edges meet the capturing rise on either side of the latch's setup, which changes the gain,
not the threshold), and its compare starts one to two CKOUT periods after CMP rises. The logic reads PD_LATE and DD_HIGH at
CLK8's rising edge.
