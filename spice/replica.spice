* replica -- the feedback path's copy of the edge combiner and the output buffer.
*
* A copy of xor with B tied to VDD, so its arc is that of the real XOR when DE rises while
* DO is high, followed by a copy of obuf into the same 20 fF as the output's load. FB then
* rises where CKOUT rises at DE's rising edges, and the even loop aligns that edge with
* the input's rising crossing. The load is an ideal capacitor of the IP, so it spreads by
* cfac; the output's 20 fF is the user's and does not. The phase detector's FB input
* loads Y as well, much as the duty detector's CK input loads CKOUT.
* Ports: A Y VDD VSS.
.subckt replica A Y VDD VSS
Xx A VDD X VDD VSS xor
Xb X Y VDD VSS obuf
Cload Y VSS {20f*cfac}
.ends replica
