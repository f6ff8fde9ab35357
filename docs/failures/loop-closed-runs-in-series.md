# The two closed-loop runs ran one after the other under signoff

**Seen.** In the clean-clone `.ci/run` of commit 8234ae0 (started 14:42, stopped by hand before
it finished), bench loop at tt and at ss started its window run (`closed`) about
16 minutes in, and its step run (`closed_step`) not at all: each bench ran one ngspice at a
time, so each corner's two runs of about 50 minutes' CPU would have taken twice that, past
the bench's 115 minutes and CI's 120.

**Cause.** The bench sized its concurrency with `nproc`, and GNU nproc honours
OMP_NUM_THREADS, which signoff sets to 1 in every bench's environment (seen in the bench
processes' environment: OPENBLAS_NUM_THREADS=1, OMP_NUM_THREADS=1). So jobs = 1.

**Fix.** circuit::cores reads the processors online (`getconf _NPROCESSORS_ONLN`), and bench
loop and bench line take their job counts from it. Every ngspice run is still one thread
(`set num_threads=1`); only how many run side by side changes, which no figure depends on.
