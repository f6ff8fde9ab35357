# C library: the units spent read before the wait that spends them

**Seen.** The first build of c/tadlo.c, before it was committed, under tests/test_clib.py
(`python3 -m pytest -q tests/test_clib.py`, gcc 12 with `-std=c11 -O2 -Wall -Wextra -Werror`):
14 of 68 cases failed, every one where a wait had to spend delay units; a wait that ran out
returned `TADLO_ERR_TIMEOUT` with `used` 0 where its 5 delay calls had been made (the register
file in Python counted them), and a lock after 7 units read `used` 0.

**Cause.** `tadlo_reset` and `tadlo_wait_lock` ended in `return done(wait_in(hal, timeout,
&spent, last), spent, used);`. The order in which a call's arguments are evaluated is
unspecified in C, and gcc evaluated `spent` (still 0) before the call that counts into it. No
warning flags it: the code is valid, its result depends on the compiler.

**Fix.** Each of those functions computes the return code in a statement of its own and only
then stores `spent` (`rc = wait_in(...); return done(rc, spent, used);`); the helper's comment
says why. The same 68 cases then passed, and the time-out cases of tests/test_clib.py (a
known count of delay calls and polls, lock on the last unit and one unit past it) keep the
count checked.
