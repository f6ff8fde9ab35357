# Setup missed on the outputs held to the even cadence's arrival

The runs on this page are of the line of 24 taps (positions 0 .. 368, ESTART 48) that the
design had at the commits they name; the line now has 28 taps (0 .. 432, ESTART 64).

**Seen.** With the codes (ce, fe, co, fo) and PRE / INT / CMP held to the arrival that the
even loop's cadence needs (flow/constraint.sdc, its header; 20% of the period before),
`signoff sim signoff/tadlo.toml flow` (run folder build/signoff/tadlo.sim.flow/spec/flow/tt,
commit 6482946, the controller before the code registers of tadlo_codes; layout: the routed
design with its extracted parasitics) gave clock_mhz 600.24, setup_slack_ns -0.0451 (slow;
fast -0.0045), hold_slack_ns +0.019, route_violations 0, power_mw 0.473, cell_area_um2
285.07. Every one of the 83 timed outputs missed; no register path did. The worst, pre at
the slow corner: CLK8 at the clk8 port, the clock tree to pre's register (105.0 ps), its
clock to QN (64.0 ps, DFFASRHQNx1_ASAP7_75t_L with the late derate), the inverter to the
port (17.4 ps): 186.45 ps at the port, 81.05 ps after pd_s1's clock (105.4 ps), against the
36 ps that the check allows there (below). At the fast corner the same figure is 40.5 ps.

On the controller with its code registers in tadlo_codes (same command and run folder, commit
ff9b6f7): the outputs' worst is fe[6] at 191.85 ps from the clk8 port, 90.6 ps after pd_s1's
clock (101.25 ps): the code register's clock to QN is 70.6 ps there, its QN also loading the
register's own hold path, and the inverter 20.0 ps. Fast: 45.7 ps. (That run's worst slack,
-0.0742 ns, is a register path: "Register paths missed setup on the controller with
tadlo_codes".)

**Cause.** The requirement is the kit's flip-flop and one inverter at the slow corner.
The even loop's cadence (the controller's header; "Synchronisers and the decision cadence"
in the logic's README, its margins table) needs a move to reach the line before the input
edge that the next sample reads enters it, D(368) + t_rep + t_cq < 6T: at ss, t_cq < 97 ps
(the table's 77 ps of margin over its t_cq of 20 ps), 81 ps at the ports once the kit
inverter between port and line is taken off (16 ps). That budget counts from the sample's
own clock, pd_s1's (the clock tree delays the sample as much as the move); pd_s1's setup
time and pd_late's wire (25 ps) come off it, and the check keeps the clock's 20 ps
uncertainty: 36 ps from pd_s1's clock to the ports. The kit's only flip-flop with an
asynchronous reset takes 64 ps from clock to QN alone at ss, and the controller's ports
carry Q, through an inverter: 81 ps. The bare condition (81 ps, with neither pd_s1's setup
nor the uncertainty) is met with no margin (81.05 ps).

Counted from CLK8 at the clk8 port instead, as at first, the check missed by far more: the
clock tree alone is 105 ps at ss (a scratch run to the clock tree, 184 ps at the ports with
the flow's port buffers).

**What the flow could do, done.** The output constraint counts from pd_s1's clock pin
(-reference_pin), which is where the sample is taken; the flow buffers no port
(DONT_BUFFER_PORTS = 1: the output buffer added 23 ps at ss); the timing repair found no
move on these paths (one register, one inverter). The requirement was not eased.

**Fix.** The requirement was wrong, not the flow: it took the even cadence's condition at the
top end of the line, D(368), at 4.8 GHz, where the even loop never stands. The condition
D(P) + t_rep + t_arr + pd_s1's setup <= 6T need hold only over the positions the loop holds:
its search from P = 0 stops at the first rising edge, within D(0) + T + one coarse step, and
tracking is allowed one more period and 100 ps of drift (816 ps at ss, 4.8 GHz). That gives
348 ps at the line, 332 ps at the ports; the odd cadence (498 ps at the ports) and CMP's
window (573 ps) bind less. flow/constraint.sdc now holds the ports to 200 ps after pd_s1's
clock (180 ps with the clock's uncertainty), its header giving the derivation, and
dd_high's input delay follows from it. The logic's README, "Synchronisers and the decision
cadence", has the margins with the routed clock-to-output, the reach argument, and what is
not covered (a forced position near the top end at 4.8 GHz). Routed: `signoff sim
signoff/tadlo.toml flow` at commit faf7ca6 (same run folder; layout): the outputs' worst, ce[20], is 107.4 ps after pd_s1's clock at the slow corner (54.6
ps fast), +72.6 ps of slack, and setup_slack_ns +0.0726, hold_slack_ns +0.018,
route_violations 0.
