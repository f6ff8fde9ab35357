* tadlo -- the analog top of the DLL, with the logic's ports as pins.
*
*   CKP,CKN -> rcv -> CK -> div2 -> E -> even line -> DE --> xor -> X -> obuf -> CKOUT
*                                -> O -> odd line  -> DO -/
*   DE -> replica (xor + obuf) -> FB;  bbpd(CKP, CKN, FB) -> PD_LATE
*   CKOUT -> ddet (PRE, INT, CMP; RSTB clears its hold latch) -> DD_HIGH;  E -> div4 -> CLK8
*
* The phase detector compares the input pins themselves (Section 3.2 of "A Design of a
* Dual Delay Line DLL with Wide Input Duty Cycle Range"), so the receiver's delay is
* inside the loop and needs no replica. E also clocks div4, which makes the controller's
* clock CLK8 = the input clock / 8.
* Ports: CKP CKN CKOUT RSTB CLK8 PD_LATE DD_HIGH CE0..CE27 FE0..FE15 CO0..CO27 FO0..FO15
*        PRE INT CMP VDD VSS
.subckt tadlo CKP CKN CKOUT RSTB CLK8 PD_LATE DD_HIGH
+ CE0 CE1 CE2 CE3 CE4 CE5 CE6 CE7 CE8 CE9 CE10 CE11 CE12 CE13 CE14 CE15 CE16 CE17 CE18 CE19 CE20 CE21 CE22 CE23 CE24 CE25 CE26 CE27 FE0 FE1 FE2 FE3 FE4 FE5 FE6 FE7 FE8 FE9 FE10 FE11 FE12 FE13 FE14 FE15
+ CO0 CO1 CO2 CO3 CO4 CO5 CO6 CO7 CO8 CO9 CO10 CO11 CO12 CO13 CO14 CO15 CO16 CO17 CO18 CO19 CO20 CO21 CO22 CO23 CO24 CO25 CO26 CO27 FO0 FO1 FO2 FO3 FO4 FO5 FO6 FO7 FO8 FO9 FO10 FO11 FO12 FO13 FO14 FO15
+ PRE INT CMP VDD VSS
Xrcv CKP CKN CK VDD VSS rcv
Xdiv2 CK RSTB E O VDD VSS div2
Xle E CE0 CE1 CE2 CE3 CE4 CE5 CE6 CE7 CE8 CE9 CE10 CE11 CE12 CE13 CE14 CE15 CE16 CE17 CE18 CE19 CE20 CE21 CE22 CE23 CE24 CE25 CE26 CE27 FE0 FE1 FE2 FE3 FE4 FE5 FE6 FE7 FE8 FE9 FE10 FE11 FE12 FE13 FE14 FE15 DE VDD VSS line
Xlo O CO0 CO1 CO2 CO3 CO4 CO5 CO6 CO7 CO8 CO9 CO10 CO11 CO12 CO13 CO14 CO15 CO16 CO17 CO18 CO19 CO20 CO21 CO22 CO23 CO24 CO25 CO26 CO27 FO0 FO1 FO2 FO3 FO4 FO5 FO6 FO7 FO8 FO9 FO10 FO11 FO12 FO13 FO14 FO15 DO VDD VSS line
Xxor DE DO X VDD VSS xor
Xobuf X CKOUT VDD VSS obuf
Xrep DE FB VDD VSS replica
Xpd CKP CKN FB PD_LATE VDD VSS bbpd
Xdd CKOUT PRE INT CMP RSTB DD_HIGH VDD VSS ddet
Xdiv4 E RSTB CLK8 VDD VSS div4
.ends tadlo
