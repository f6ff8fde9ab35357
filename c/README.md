# Tadlo's C bring-up library

`tadlo.h` and `tadlo.c`: reset the controller, enable it, poll lock with a time-out, read both
lines' codes, the status and the error, through the APB3 register block of Tadlo's registers
("Register map"; the offsets and fields are the `TADLO_REG_*`, `TADLO_STATUS_*`, ... macros of
the header). C11, no allocation, no global state, no clock of its own.

Build: `make clib` (scripts/clib.tcl) compiles it with `gcc -std=c11 -O2 -Wall -Wextra -Werror
-fPIC` into build/clib/libtadlo.a and build/clib/libtadlo.so (the shared object is what the
tests load through ctypes). `make test` builds it before the tests.

## The HAL

The library reaches the registers only through a `tadlo_hal` struct of three callbacks and a
context pointer passed to each:

```c
typedef struct tadlo_hal {
    int (*read)(void *ctx, uint32_t addr, uint32_t *value);   /* 0: done; else failed */
    int (*write)(void *ctx, uint32_t addr, uint32_t value);   /* 0: done; else failed */
    int (*delay)(void *ctx, uint32_t units);                  /* 0: done; else failed */
    void *ctx;
} tadlo_hal;
```

`addr` is the register's byte offset (0x00 to 0x18). A read or write that fails (PSLVERR, no
answer) returns non-zero and the library returns `TADLO_ERR_BUS`; a failed delay gives
`TADLO_ERR_DELAY`. The delay unit is the platform's (a microsecond, a bus cycle): every
time-out of the library counts calls of `delay(ctx, 1)`, never wall-clock time.

## Functions

Every function returns `TADLO_OK` (0) or a negative `enum tadlo_rc`; no failure returns
`TADLO_OK`. Arguments are checked before any register is touched.

| Function | Does | Returns besides TADLO_OK |
|---|---|---|
| `tadlo_check(hal)` | checks the HAL, reads ID (0x54444C01) | NULL, BUS, ID |
| `tadlo_reset(hal, timeout, &used)` | CONTROL = SOFT_RESET (ENABLE 0, FORCE kept as the bus requires), waits for a status sample taken in reset (CTL_BUSY 0, STATE RESET, no LOCK, CLK8_RUN 1), then CONTROL = 0; the release is written whatever the wait gave | NULL, TIMEOUT_ARG, BUS, DELAY, TIMEOUT, NO_CLOCK |
| `tadlo_set_force(hal, pe, po)` | FORCE_POS = pe, po and CONTROL.FORCE = 1, with ENABLE 0 (an odd start inside the duty detector's dead zone, po = pe among them, is not handled: the register page, "What a force start does") | NULL, RANGE (outside 0 .. 432), ENABLED, BUS |
| `tadlo_clear_force(hal)` | CONTROL.FORCE = 0, with ENABLE 0 | NULL, ENABLED, BUS |
| `tadlo_enable(hal)`, `tadlo_disable(hal)` | CONTROL.ENABLE = 1 / 0, FORCE kept | NULL, BUS |
| `tadlo_wait_lock(hal, timeout, &used, &last)` | polls STATUS and ERROR, one delay unit between polls, until LOCK in TRACK with CLK8_RUN 1, ERR, or `timeout` units spent; a poll counts only when STATUS reads CTL_BUSY 0 | NULL, TIMEOUT_ARG, BUS, DELAY, TIMEOUT, NO_CLOCK, SAT_E, SAT_O, CTRL_TIMEOUT, CAUSE |
| `tadlo_read_codes(hal, &codes)` | POS: `pos_e`, `pos_o` (0 .. 432) | NULL, BUS, CODE |
| `tadlo_read_status(hal, &st)` | STATUS and STICKY into `tadlo_status` | NULL, BUS |
| `tadlo_read_error(hal, &er)` | ERROR into `tadlo_error` (live ERR and cause, sticky and its cause) | NULL, BUS |
| `tadlo_clear_sticky(hal, bits, err_sticky, timeout, &used)` | W1C writes to STICKY (and ERROR.ERR_STICKY), then waits until CLR_BUSY reads 0 | NULL, TIMEOUT_ARG, RANGE (bits beyond STICKY's five), BUS, DELAY, TIMEOUT, NO_CLOCK |
| `tadlo_bring_up(hal, force, timeout, &used, &codes)` | check, reset, force (NULL: the normal calibration) or its clear, enable, wait for lock, read codes; one time-out for both waits | any of the above |
| `tadlo_cause_rc(cause)` | the code of a controller's error cause | |
| `tadlo_rc_name(rc)`, `tadlo_strerror(rc)` | the enum's name (NULL if none), a sentence | |

`used` and `last` may be NULL; the outputs `codes`, `st`, `er` of the read functions may not
(`TADLO_ERR_NULL`). A function with `used` sets it to 0 before any check, so it is never left
stale after an argument error. Time-out semantics: a wait polls, and while its condition is unmet and
fewer than `timeout` units are spent it calls `delay(ctx, 1)`; so `timeout` = N makes at most
N delay calls and N + 1 polls, and `used` says how many units it spent. A time-out of zero or
less is `TADLO_ERR_TIMEOUT_ARG`.

## Return codes

| Code | Value | Meaning |
|---|---|---|
| TADLO_OK | 0 | success |
| TADLO_ERR_NULL | -1 | a NULL HAL, callback or output |
| TADLO_ERR_TIMEOUT_ARG | -2 | a time-out of zero or less |
| TADLO_ERR_RANGE | -3 | a position outside 0 .. 432, a mask beyond its register's fields |
| TADLO_ERR_BUS | -4 | a read or write callback failed |
| TADLO_ERR_DELAY | -5 | the delay callback failed |
| TADLO_ERR_ID | -6 | ID is not 0x54444C01 |
| TADLO_ERR_ENABLED | -7 | the force configuration asked to change while ENABLE reads 1 |
| TADLO_ERR_TIMEOUT | -8 | the time-out ran out with CLK8 running |
| TADLO_ERR_NO_CLOCK | -9 | the time-out ran out with STATUS.CLK8_RUN 0: no input clock reaches the controller |
| TADLO_ERR_SAT_E | -10 | the controller's error, cause 1: the even search beyond an end of the line (no rising input edge within its span, as with a period beyond it) |
| TADLO_ERR_SAT_O | -11 | cause 2: the odd search beyond an end |
| TADLO_ERR_CTRL_TIMEOUT | -12 | cause 3: no lock within the controller's own time-out (216 CLK8 cycles; 7956 in the force path, the register page's "What a force start does") |
| TADLO_ERR_CAUSE | -13 | ERR with cause 0, or STATE ERROR with ERR 0 |
| TADLO_ERR_CODE | -14 | POS reads a position above 432 |

## A bring-up

```c
tadlo_hal hal = { my_read, my_write, my_delay_us, &my_bus };
tadlo_codes codes;
long used;
int rc = tadlo_bring_up(&hal, NULL, 1000, &used, &codes);   /* 1000 units of my_delay_us */
if (rc != TADLO_OK) {
    tadlo_error er;
    printf("tadlo: %s\n", tadlo_strerror(rc));            /* e.g. cause 1 with no edge in the span */
    if (tadlo_read_error(&hal, &er) == TADLO_OK) { /* er.cause, er.sticky_cause */ }
}
```

A status sample reaches the bus a little after the controller's edge, up to about 9 PCLK and
6 CLK8 cycles old (the register map's "How the fields follow the controller"), so a read just
after a write to CONTROL may return a sample from before it: after `tadlo_disable` and
`tadlo_enable` on a locked controller, the lock of the calibration that the disable ended.
STATUS.CTL_BUSY says so: it reads 1 from a write to CONTROL or FORCE_POS until a sample taken
after the controller acted on the last such write has arrived. `tadlo_wait_lock` (and the
wait in `tadlo_bring_up`) judges a poll only when its STATUS read has CTL_BUSY 0: before
that it neither returns lock nor an error, and goes on polling. The ERROR read of the same
poll comes after STATUS, so its sample is as recent. Lock is taken only with CLK8_RUN 1: the
register block keeps the last sample when CLK8 stops, and a LOCK read with CLK8_RUN 0 is that
sample, not a lock (the wait runs out with `TADLO_ERR_NO_CLOCK`). `tadlo_reset` waits for a
sample with CTL_BUSY 0 in reset in the same way, so no sample from before the reset is read
as lock or as reset. So a `TADLO_OK` from a wait is a lock the controller holds after the
last write, with CLK8 running when the sample was taken.

## Tests

tests/test_clib.py runs the library through ctypes (tadlo.clib) against a register file in
Python with known answers: every argument check with its own code and no register touched,
the counting of the time-out (N units: N delay calls, N + 1 polls), every field one bit at a
time, each cause, failed reads, writes and delays, the write sequence of a bring-up, and the
samples a wait must pass over: a lock or an error read with CTL_BUSY 1 (a register file
that, after a write to CONTROL, reads the sample from before it for a few units), and a lock
read with CLK8_RUN 0.

tests/test_clib_cosim.py runs it against tadlo_logic's RTL (the controller and its register
block) under Icarus, closed around the phase-domain model, at tt, ss and ff
(tadlo.clib_cocotb; the library in a cocotb bridge thread, its HAL's read and write APB3
transfers at 100 MHz, its delay unit 100 ns of simulated time). Its cases: lock from reset at
4.8 GHz (20% duty) and 3.2 GHz (50%), the codes read back against the controller's positions
and line codes at the edges of the snapshot's reach, and a second bring-up on the locked
controller; the force path (the loop bench's presets, even +3 and odd -3 of the loop
equation's lock); no input clock and a clock that stops in the even search (each
TADLO_ERR_NO_CLOCK after exactly its time-out); the recalibration after lock (`tadlo_disable`,
`tadlo_enable`, `tadlo_wait_lock`) at both rates, at four phases of CLK8 against PCLK and
after 0 to 3 idle PCLK cycles each, where every wait must return a lock read after the
controller's relock (or a time-out); the input clock stopped after lock, where
`tadlo_wait_lock` on the last (locked) sample, and again after a disable and an enable, ends
in TADLO_ERR_NO_CLOCK after exactly its time-out; a period 10% above the corner's longest FB
delay (no lock position: TADLO_ERR_SAT_E, with the cause 1 that ERROR and the controller
report, and the sticky error cleared by tadlo_clear_sticky); the duty detector stuck high
(TADLO_ERR_SAT_O); bad arguments after lock; and the harness's own budget.
