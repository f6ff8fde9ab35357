# obuf: the output buffer

Ports: `A Y VDD VSS`; Y = not A, into the user's 20 fF. 6 transistors (`nmos_lvt` /
`pmos_lvt`, l = 20 nm).

It takes the XOR's 4.8 GHz output X and drives CKOUT ("Signal path and polarities" of
"Architecture and the contracts between blocks"). Because it inverts, CKOUT rises at every
edge of DE and falls at every edge of DO. A copy of it, after the replica's XOR, drives the
replica's load and makes FB.

## Topology and why
Three tapered static CMOS inverters, nMOS/pMOS fins 3/3 -> 8/10 -> 32/40 (nets X1, X2, Y).

- One inverter large enough for 20 fF would put about 4 fF on the XOR, whose stacks are 1
  to 3 fins. Three stages keep the XOR's load at 6 fins and keep the polarity inverting.
- Last stage, 32/40 fins: sized for a 20-80% edge under 10 ps into 20 fF at tt. The first
  try at 16/16 gave about 20 ps (see the failure note). The pMOS is a quarter wider because
  a pMOS fin of these models is that much weaker here: equal fins gave 8.9 ps rising against
  7.6 ps falling.
- Taper: an inverter's input is about 0.06 fF a fin. So stage 3 (72 fins, about 4 fF) drives
  a fanout of about 5, stage 2 (18 fins, about 1 fF) about 4, and stage 1 (6 fins, about
  0.35 fF) about 3. The first fanout is the smallest because the XOR's own edges are the
  slowest edges in the path.
- Stage 2's 8/10 has the same nMOS/pMOS ratio as stage 3. With it the buffer's rising and
  falling delays agree within 0.2 ps (table).
- Power: the 20 fF alone takes C V^2 f = 47 uW at 4.8 GHz and tt. The buffer adds about
  20 uW for its own gates and drains. A larger last stage buys faster edges for more power.

Every net the cell drives (X1, X2, Y) carries `{cwire_out}` to VSS. The 20 fF is the
bench's (an ideal capacitor, the user's load, not scaled by cfac).

## Measured figures (schematic, pre-layout)
Deck `benches/cells/obuf_tb.sp`, run by `tclsh scripts/run_deck.tcl -corner C -dir
build/run/obuf_tb_C benches/cells/obuf_tb.sp`. The buffer is driven by the xor cell, whose
inputs come from nfin=2 inverters fed with 12 ps edges through 100 ohm (2.4 GHz, lag 104.17
ps). So X is the real 4.8 GHz XOR output. Delays run from X's VDD/2 crossing to CKOUT's.

| Figure | tt | ss | ff |
|---|---|---|---|
| tpd_rise1_ps (X falls after A falls) | 22.97 | 30.63 | 18.54 |
| tpd_rise2_ps (X falls after A rises) | 24.76 | 32.95 | 19.98 |
| tpd_fall1_ps (X rises after B rises) | 23.27 | 31.21 | 18.72 |
| tpd_fall2_ps (X rises after B falls) | 24.28 | 32.69 | 19.42 |
| tpd_rise_ps / tpd_fall_ps (means) | 23.86 / 23.78 | 31.79 / 31.95 | 19.26 / 19.07 |
| tpd_skew_ps (rise - fall) | 0.08 | -0.17 | 0.19 |
| ck_rise_ps / ck_fall_ps (CKOUT 20-80%) | 9.02 / 8.87 | 13.19 / 12.29 | 6.74 / 6.83 |
| x_rise_ps / x_fall_ps (X 20-80%: rising after B rises, falling after A falls) | 11.77 / 6.80 | 16.74 / 9.13 | 9.60 / 5.75 |
| ck_duty_pct / x_duty_pct (X low time) | 50.56 / 50.60 | 50.99 / 50.91 | 50.34 / 50.43 |
| p_obuf_uw (20 fF included) | 66.62 | 58.85 | 76.66 |
| p_load_uw (20 fF x VDD^2 x 4.8 GHz, computed) | 47.04 | 42.45 | 51.86 |

The buffer's delay depends on X's edge rate. The two rising delays differ by 1.8 ps at tt
because X falls faster through the XOR's sized-up branch C than through branch T. The XOR's
sizes are set on the whole arc, XOR and buffer together (see "xor: the edge combiner"), so
this difference is inside that match. The buffer preserves the duty: ck_duty and x_duty agree
within 0.1%.

## What is marginal or not done
- At ss the edges are 13.2 / 12.3 ps (20-80%), over the 10 ps that was aimed at for tt; a
  larger last stage would cost power, and none was run.
- The duty detector's input on CKOUT is not in this bench: the load is the 20 fF alone.
