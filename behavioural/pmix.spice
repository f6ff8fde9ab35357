* pmix (behavioural): weighted sum of TA and TB (weight n/16 on TB), low-passed so the
* crossing interpolates, then restored by a steep characteristic.
.subckt pmix TA TB F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 OUT VDD VSS
Bw w VSS V = (V(F0)+V(F1)+V(F2)+V(F3)+V(F4)+V(F5)+V(F6)+V(F7)+V(F8)+V(F9)+V(F10)+V(F11)+V(F12)+V(F13)+V(F14)+V(F15))/(16*{vdd})
Bm m VSS V = (1 - V(w))*V(TA) + V(w)*V(TB)
Rm m m2 1k
Cm m2 VSS 25f
Bo o VSS V = {vdd}*(1 + tanh(40*(V(m2) - {vdd/2})))/2
Ro o OUT 100
Co OUT VSS 20f
.ends pmix
