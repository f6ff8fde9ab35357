# dd_offset: Gear at a 2 ps step moved the flip by about 0.08 % of duty

**Seen.** The bench's first runs (nominal cell and seed 1, tt, 20 runs each) gave flips that moved
with the integration settings: Gear with a 0.5 ps maximum step put the nominal offset at -0.042 %
and seed 1 at +0.037 %; Gear at 1 ps gave -0.120 % and +0.037 %; Gear at 2 ps gave -0.126 % and
-0.047 %. The bracket of each search is 0.078 %, so a shift of one bracket is real.

**Cause.** Not isolated further. 0.1 % of duty at 4.8 GHz is 0.21 ps of CK time per period, so
an integration error of a few tenths of a picosecond per period in the charge that reaches each
capacitor is enough; Gear's numerical damping at a coarse step is the likely source, since the
trapezoidal rule at the same step agrees with the fine-step runs.

**Fix.** The bench integrates with the trapezoidal rule at a 2 ps maximum step: nominal
-0.046 % and seed 1 +0.031 %, within 0.01 % of Gear at 0.5 ps, at a quarter of its cost. Run
folders of these checks: build/hdd/dev05 (Gear 0.5 ps), build/hdd/dev1 (Gear 1 ps),
build/hdd/dev2 (Gear 2 ps), build/hdd/dev2t (trapezoidal 2 ps); schematic, tt.
