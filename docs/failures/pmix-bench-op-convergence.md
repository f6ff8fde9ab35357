# pmix bench: operating point that did not converge at ff

**Seen.** A run of `benches/cells/pmix_tb.sp` at ff, in a variant with larger output-path
devices, logged "Dynamic gmin stepping failed" and "True gmin stepping failed" (singular
matrix at the load devices). Source stepping then found the operating point, but the run
script counts the log's "failed" lines as a failed run.

**Cause.** The copy of the XOR input had each load device's drain, source and body on one rail
node, so the node inside the device was left floating in the matrix.

**Fix.** Each load device's drain now returns to its source rail through 10 kohm. The
operating point converges by dynamic gmin stepping at tt, ss and ff.
