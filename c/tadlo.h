/* tadlo.h -- Tadlo's C bring-up library: reset, enable, poll lock with a time-out, read both
 * lines' codes, status and error, through the controller's APB3 register block.
 *
 * The register offsets and fields are those of the project's register map (Tadlo's registers,
 * "Register map"); the library reaches the registers only through the HAL below, so it runs
 * on any bus that can do a 32-bit read and write at a byte offset, and under a simulator.
 *
 * Every function returns TADLO_OK (0) or one negative error code (enum tadlo_rc); no failure
 * returns TADLO_OK. Arguments are checked before any register access: a NULL pointer gives
 * TADLO_ERR_NULL, a time-out of zero or less TADLO_ERR_TIMEOUT_ARG, a position outside
 * 0 .. TADLO_POS_MAX TADLO_ERR_RANGE; a function with a `used` output sets it to 0 before
 * any check, so it is never left stale. Time-outs count units of the HAL's delay callback
 * (the library calls delay(ctx, 1) between two polls and counts each call as one unit),
 * never wall-clock time. Build: c/README.md.
 */
#ifndef TADLO_H
#define TADLO_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* ---- register map (Tadlo's registers, "Register map"): byte offsets and fields ---- */
#define TADLO_REG_ID         0x00u
#define TADLO_REG_CONTROL    0x04u
#define TADLO_REG_FORCE_POS  0x08u
#define TADLO_REG_POS        0x0Cu
#define TADLO_REG_STATUS     0x10u
#define TADLO_REG_STICKY     0x14u
#define TADLO_REG_ERROR      0x18u

#define TADLO_ID_VALUE       0x54444C01u   /* "TDL" and the map's version, 1 */

#define TADLO_CONTROL_ENABLE     (1u << 0)
#define TADLO_CONTROL_SOFT_RESET (1u << 1)
#define TADLO_CONTROL_FORCE      (1u << 2)

#define TADLO_POS_MASK       0x1FFu        /* FORCE_POS and POS: bits 8:0 and 24:16 */
#define TADLO_POS_O_SHIFT    16
#define TADLO_POS_MAX        432           /* the top end of a line: 16 x 27 */

#define TADLO_STATUS_LOCK      (1u << 0)
#define TADLO_STATUS_LOCK_E    (1u << 1)
#define TADLO_STATUS_LOCK_O    (1u << 2)
#define TADLO_STATUS_SAT_E     (1u << 3)
#define TADLO_STATUS_SAT_O     (1u << 4)
#define TADLO_STATUS_STATE_SHIFT 8
#define TADLO_STATUS_STATE_MASK  0x7u
#define TADLO_STATUS_CLK8_RUN  (1u << 16)
#define TADLO_STATUS_CLR_BUSY  (1u << 17)
#define TADLO_STATUS_CTL_BUSY  (1u << 18)

#define TADLO_STICKY_LOL_E     (1u << 0)
#define TADLO_STICKY_LOL_O     (1u << 1)
#define TADLO_STICKY_SAT_E     (1u << 2)
#define TADLO_STICKY_SAT_O     (1u << 3)
#define TADLO_STICKY_LOW_ROOM  (1u << 4)
#define TADLO_STICKY_ALL       0x1Fu

#define TADLO_ERROR_ERR            (1u << 0)
#define TADLO_ERROR_CAUSE_SHIFT    1
#define TADLO_ERROR_STICKY         (1u << 8)
#define TADLO_ERROR_STICKY_CAUSE_SHIFT 9

/* The sequencer's states (STATUS.STATE). */
enum tadlo_state {
    TADLO_STATE_RESET = 0, TADLO_STATE_DIV = 1, TADLO_STATE_EVEN = 2, TADLO_STATE_XFER = 3,
    TADLO_STATE_ODD = 4, TADLO_STATE_TRACK = 5, TADLO_STATE_ERROR = 6, TADLO_STATE_FORCE = 7
};

/* The controller's error causes (ERROR.ERR_CAUSE). */
enum tadlo_cause {
    TADLO_CAUSE_NONE = 0, TADLO_CAUSE_SAT_E = 1, TADLO_CAUSE_SAT_O = 2, TADLO_CAUSE_TIMEOUT = 3
};

/* ---- return codes ---- */
enum tadlo_rc {
    TADLO_OK = 0,
    TADLO_ERR_NULL = -1,          /* a NULL pointer: the HAL, one of its callbacks, an output */
    TADLO_ERR_TIMEOUT_ARG = -2,   /* a time-out of zero or less */
    TADLO_ERR_RANGE = -3,         /* a position outside 0 .. TADLO_POS_MAX, or a mask with bits
                                     outside its register's fields */
    TADLO_ERR_BUS = -4,           /* the read or write callback reported a failed transfer
                                     (PSLVERR, or the bus gave no answer) */
    TADLO_ERR_DELAY = -5,         /* the delay callback reported a failure */
    TADLO_ERR_ID = -6,            /* ID does not read TADLO_ID_VALUE: not this block or map */
    TADLO_ERR_ENABLED = -7,       /* the force configuration changed while ENABLE reads 1 */
    TADLO_ERR_TIMEOUT = -8,       /* no lock (or no completion) within the time-out, CLK8
                                     running at the last poll */
    TADLO_ERR_NO_CLOCK = -9,      /* the time-out ran out with STATUS.CLK8_RUN reading 0:
                                     the input clock (so CLK8) does not reach the controller */
    TADLO_ERR_SAT_E = -10,        /* the controller's error, cause 1: the even search beyond an
                                     end of the line (no rising input edge in its span) */
    TADLO_ERR_SAT_O = -11,        /* cause 2: the odd search beyond an end (the duty's 50%
                                     point beyond the span) */
    TADLO_ERR_CTRL_TIMEOUT = -12, /* cause 3: no lock within the controller's own time-out */
    TADLO_ERR_CAUSE = -13,        /* ERR reads 1 with cause 0, or STATE reads ERROR with ERR 0:
                                     a register read that contradicts itself */
    TADLO_ERR_CODE = -14          /* POS reads a position above TADLO_POS_MAX */
};

/* ---- the HAL ----
 * read:  *value = the 32-bit register at byte offset addr; 0 on success, non-zero on a
 *        failed transfer.
 * write: the register at addr = value; 0 on success, non-zero on a failed transfer.
 * delay: wait `units` of the platform's delay unit (the library passes 1); 0 on success.
 * ctx is passed unchanged to each callback. */
typedef int (*tadlo_read_fn)(void *ctx, uint32_t addr, uint32_t *value);
typedef int (*tadlo_write_fn)(void *ctx, uint32_t addr, uint32_t value);
typedef int (*tadlo_delay_fn)(void *ctx, uint32_t units);

typedef struct tadlo_hal {
    tadlo_read_fn read;
    tadlo_write_fn write;
    tadlo_delay_fn delay;
    void *ctx;
} tadlo_hal;

/* Both lines' positions P = 0 .. 432 (POS): the even line's and the odd line's applied one. */
typedef struct tadlo_codes {
    uint16_t pos_e;
    uint16_t pos_o;
} tadlo_codes;

/* STATUS and STICKY, as read (one register read each). */
typedef struct tadlo_status {
    int lock, lock_e, lock_o, sat_e, sat_o;
    int state;        /* enum tadlo_state */
    int clk8_run, clr_busy;
    int ctl_busy;     /* 1: the sample may predate the last write to CONTROL or FORCE_POS */
    uint32_t sticky;  /* TADLO_STICKY_* bits */
} tadlo_status;

/* ERROR, as read. */
typedef struct tadlo_error {
    int err, cause;                /* live: the ERROR state and its cause (enum tadlo_cause) */
    int err_sticky, sticky_cause;  /* an error since the last clear, and its cause */
} tadlo_error;

/* Checks the HAL and reads ID. */
int tadlo_check(const tadlo_hal *hal);

/* Resets the controller (CONTROL = SOFT_RESET, every flop and the sticky status), waits until
 * the register block shows a status sample taken in reset (CTL_BUSY 0, so the sample follows
 * the write; STATE RESET, no lock, CLK8 running), then releases it (CONTROL = 0: ENABLE 0,
 * FORCE 0). The release is written whatever the wait gave. *used (may be NULL) gets the delay
 * units spent. */
int tadlo_reset(const tadlo_hal *hal, long timeout, long *used);

/* Sets the force path's start positions (FORCE_POS) and CONTROL.FORCE, with ENABLE 0
 * (TADLO_ERR_ENABLED if it reads 1). */
int tadlo_set_force(const tadlo_hal *hal, int pos_e, int pos_o);
/* Clears CONTROL.FORCE (the normal calibration), with ENABLE 0. */
int tadlo_clear_force(const tadlo_hal *hal);

/* CONTROL.ENABLE = 1 (a calibration from RESET) or 0 (held in RESET), FORCE kept. */
int tadlo_enable(const tadlo_hal *hal);
int tadlo_disable(const tadlo_hal *hal);

/* Polls STATUS and ERROR until LOCK reads 1 in TRACK with CLK8_RUN 1 (TADLO_OK), ERR reads 1
 * (the cause's code: TADLO_ERR_SAT_E, _SAT_O, _CTRL_TIMEOUT) or the time-out is spent
 * (TADLO_ERR_TIMEOUT, or TADLO_ERR_NO_CLOCK when CLK8_RUN read 0 at the last poll). Only a
 * poll whose STATUS reads CTL_BUSY 0 is judged (its sample, and ERROR's read after it, were
 * taken after the controller had acted on the last write to CONTROL or FORCE_POS), so a
 * sample from before a disable and enable is never read as lock. One delay unit between
 * polls; at most `timeout` units in all. *used and *last (each may be NULL) get the units
 * spent and the last status read. */
int tadlo_wait_lock(const tadlo_hal *hal, long timeout, long *used, tadlo_status *last);

/* Both lines' positions (POS); TADLO_ERR_CODE for a position above TADLO_POS_MAX. */
int tadlo_read_codes(const tadlo_hal *hal, tadlo_codes *codes);
/* STATUS and STICKY. */
int tadlo_read_status(const tadlo_hal *hal, tadlo_status *status);
/* ERROR. */
int tadlo_read_error(const tadlo_hal *hal, tadlo_error *error);

/* Clears the sticky bits in `sticky` (TADLO_STICKY_* bits) and, if err_sticky is non-zero,
 * ERR_STICKY with its cause (W1C writes), then waits until CLR_BUSY reads 0. */
int tadlo_clear_sticky(const tadlo_hal *hal, uint32_t sticky, int err_sticky, long timeout,
                       long *used);

/* The whole bring-up: tadlo_check, tadlo_reset, the force configuration (force NULL: the
 * normal calibration; else force->pos_e / pos_o as the force path's start), tadlo_enable,
 * tadlo_wait_lock and tadlo_read_codes (into *codes, may be NULL). One time-out covers every
 * wait; *used (may be NULL) gets the units spent. */
int tadlo_bring_up(const tadlo_hal *hal, const tadlo_codes *force, long timeout, long *used,
                   tadlo_codes *codes);

/* The code of a controller's error cause (TADLO_ERR_SAT_E for 1, ...; TADLO_ERR_CAUSE for
 * anything else). */
int tadlo_cause_rc(int cause);

/* The enum's name of a return code ("TADLO_ERR_TIMEOUT"), or NULL for a value that is none. */
const char *tadlo_rc_name(int rc);
/* A sentence on a return code ("unknown return code" for a value that is none). */
const char *tadlo_strerror(int rc);

#ifdef __cplusplus
}
#endif

#endif /* TADLO_H */
