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
  30 uW for its own gates and drains (table, the duty detector's input included). A larger last stage buys faster edges for more power.

Every net the cell drives (X1, X2, Y) carries `{cwire_out}` to VSS. The 20 fF is the
bench's (an ideal capacitor, the user's load, not scaled by cfac).

## Measured figures (schematic, pre-layout)
Deck `benches/cells/obuf_tb.sp`, run by `tclsh scripts/run_deck.tcl -kit -corner C -dir
build/run/obuf_tb_C benches/cells/obuf_tb.sp` for C = tt, ss, ff (20 December 2026, the cells
as committed, junction areas included; a corner that was not run reads "not run"). The buffer is driven by the xor cell, whose inputs
come from copies of the phase mixer's last two stages (nfin 4/4, then 5/6) fed through
100 ohm x rfac from sources with the edges of the mixer's slow node S2 (75 ps 0-100% at tt,
125 ps at ss, 50 ps at ff; 2.4 GHz, lag 104.17 ps). So X is the real 4.8 GHz XOR output.
CKOUT carries the user's 20 fF and the duty detector's CK input (the real ddet, held in its
precharge phase). Delays run from X's VDD/2 crossing to CKOUT's. p_obuf includes the charge
of the detector's input gates.

| Figure (bench name) | tt | ss | ff |
|---|---|---|---|
| tpd_rise1 (X falls after A falls) (tpd_rise1_ps) | 27.32 | 36.84 | 21.69 |
| tpd_rise2 (X falls after A rises) (tpd_rise2_ps) | 29.80 | 40.12 | 23.62 |
| tpd_fall1 (X rises after B rises) (tpd_fall1_ps) | 27.82 | 37.87 | 21.96 |
| tpd_fall2 (X rises after B falls) (tpd_fall2_ps) | 29.03 | 39.64 | 22.79 |
| tpd_rise (mean) (tpd_rise_ps) | 28.56 | 38.48 | 22.66 |
| tpd_fall (mean) (tpd_fall_ps) | 28.43 | 38.75 | 22.38 |
| tpd_skew (rise - fall) (tpd_skew_ps) | 0.13 | -0.28 | 0.28 |
| CKOUT 20-80% rise (ck_rise_ps) | 10.40 | 15.21 | 7.76 |
| CKOUT 80-20% fall (ck_fall_ps) | 10.24 | 14.19 | 7.89 |
| X 20-80% rise (x_rise_ps) | 17.20 | 25.08 | 13.56 |
| X 80-20% fall (x_fall_ps) | 9.54 | 12.99 | 7.86 |
| CKOUT duty (%) (ck_duty_pct) | 50.96 | 51.83 | 50.54 |
| X low time (%) (x_duty_pct) | 51.02 | 51.70 | 50.68 |
| p_obuf, 20 fF and the detector's input included (uW) (p_obuf_uw) | 76.86 | 68.12 | 88.15 |
| p_load, 20 fF x VDD^2 x 4.8 GHz, computed (uW) (p_load_uw) | 47.04 | 42.45 | 51.86 |

What the real neighbours moved (the same deck before the change: nfin=2 inverters as the
xor's drivers and 20 fF alone on CKOUT; run folders build/before/run/obuf_tb_C against
build/run/obuf_tb_C):

| Figure (bench name) | tt before / after (change) | ss | ff |
|---|---|---|---|
| tpd_rise1 (X falls after A falls) (tpd_rise1_ps) | 27.18 / 27.32 (+0.14) | 36.64 / 36.84 (+0.20) | 21.58 / 21.69 (+0.11) |
| tpd_rise2 (X falls after A rises) (tpd_rise2_ps) | 29.67 / 29.80 (+0.13) | 39.93 / 40.12 (+0.18) | 23.52 / 23.62 (+0.11) |
| tpd_fall1 (X rises after B rises) (tpd_fall1_ps) | 27.68 / 27.82 (+0.15) | 37.68 / 37.87 (+0.19) | 21.84 / 21.96 (+0.13) |
| tpd_fall2 (X rises after B falls) (tpd_fall2_ps) | 28.90 / 29.03 (+0.13) | 39.47 / 39.64 (+0.17) | 22.68 / 22.79 (+0.11) |
| tpd_rise (mean) (tpd_rise_ps) | 28.42 / 28.56 (+0.14) | 38.29 / 38.48 (+0.19) | 22.55 / 22.66 (+0.11) |
| tpd_fall (mean) (tpd_fall_ps) | 28.29 / 28.43 (+0.14) | 38.58 / 38.75 (+0.18) | 22.26 / 22.38 (+0.12) |
| tpd_skew (rise - fall) (tpd_skew_ps) | 0.13 / 0.13 (+0.00) | -0.29 / -0.28 (+0.01) | 0.29 / 0.28 (-0.01) |
| CKOUT 20-80% rise (ck_rise_ps) | 10.14 / 10.40 (+0.26) | 14.85 / 15.21 (+0.36) | 7.56 / 7.76 (+0.20) |
| CKOUT 80-20% fall (ck_fall_ps) | 9.99 / 10.24 (+0.25) | 13.86 / 14.19 (+0.33) | 7.67 / 7.89 (+0.21) |
| X 20-80% rise (x_rise_ps) | 17.21 / 17.20 (-0.01) | 25.09 / 25.08 (-0.02) | 13.57 / 13.56 (-0.01) |
| X 80-20% fall (x_fall_ps) | 9.56 / 9.54 (-0.02) | 13.02 / 12.99 (-0.03) | 7.88 / 7.86 (-0.02) |
| CKOUT duty (%) (ck_duty_pct) | 51.02 / 50.96 (-0.06) | 51.89 / 51.83 (-0.06) | 50.60 / 50.54 (-0.06) |
| X low time (%) (x_duty_pct) | 51.08 / 51.02 (-0.06) | 51.75 / 51.70 (-0.05) | 50.74 / 50.68 (-0.07) |
| p_obuf, 20 fF and the detector's input included (uW) (p_obuf_uw) | 75.06 / 76.86 (+1.80) | 66.62 / 68.12 (+1.50) | 85.95 / 88.15 (+2.20) |
| p_load, 20 fF x VDD^2 x 4.8 GHz, computed (uW) (p_load_uw) | 47.04 / 47.04 (+0.00) | 42.45 / 42.45 (+0.00) | 51.86 / 51.86 (+0.00) |

The buffer's delay depends on X's edge rate. The two rising delays differ by 1.8 ps at tt
because X falls faster through the XOR's sized-up branch C than through branch T. The XOR's
sizes are set on the whole arc, XOR and buffer together (see "xor: the edge combiner"), so
this difference is inside that match. The buffer preserves the duty: ck_duty and x_duty agree
within 0.1%.

## What is marginal or not done
- CKOUT's edges are over the 10 ps that was aimed at for tt (10.4 / 10.2 ps at tt, more at
  ss: table); a larger last stage would cost power, and none was run.
- The duty detector's input on CKOUT adds 0.14 ps to every delay, 0.25 ps to CKOUT's edges
  and 1.8 uW at tt (table of what moved); the mixer-stage drivers leave X's edges as they
  were. Nothing here asks for a change of the cell. The figures on this page before
  20 December 2026 (23.9 ps, 9.0 ps edges at tt) were measured before the junction areas.
