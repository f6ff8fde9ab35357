# ddet: bench dd_offset's sensitivity runs (-variants) stopped at the end

**Seen.** `nice -n 15 tclsh benches/dd_offset.tcl -corner tt -freqs 4.8 -jobs 1 -variants FILE
-dir build/run/var9_tt` (by hand, the cell of commit 08bd134, FILE five groups of seed 8's
draws) printed every variant's figures at 4.8 GHz and then stopped: "ddoffset: no
offset_nominal_pct to combine". A first try of the same run gave groups with far too small a
shift (the comparator's 62 devices an rms of 1.8 mV of seed 8's 14.5): their regular
expressions were written with `\d`.

**Cause.** With -variants the bench searched only the cells that the file names; the nominal
cell was copied (its sense is measured first) but not searched, so the figures of a rate
carried no offset_nominal_pct, which the step that combines the rates (tadlo.ddoffset
combine-freqs, since the bench runs 3.2 and 4.8 GHz) requires. And each line of the file is
read as a Tcl list, which drops a backslash: `mi[ab]\d+` became `mi[ab]d+`.

**Fix.** In -variants mode the bench now searches the nominal cell as well, whether or not
the file names it, so every rate's figures carry its flip; the usage says to write `[0-9]`,
not `\d`. The groups were written with `[0-9]` and the run made again (the attempts at
dd_offset, 9b).
