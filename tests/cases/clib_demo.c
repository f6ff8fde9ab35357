/* clib_demo.c -- the C bring-up library used from C: a register file of the register map in
 * this program (ID, CONTROL, FORCE_POS, POS, STATUS, ERROR; lock 3 delay units after ENABLE,
 * POS = 85 / 140) behind the HAL, linked with build/clib/libtadlo.a. Typed in; compiled and
 * run by tests/test_clib.py with the library's own flags. Known answers, one line each:
 *   bring_up TADLO_OK used 3 codes 85 140
 *   wait_lock TADLO_ERR_TIMEOUT used 5         (ENABLE 0: never locks)
 *   null TADLO_ERR_NULL
 */
#include <stdio.h>
#include <stdint.h>

#include "tadlo.h"

struct regs {
    uint32_t control, force_pos;
    long t, enabled_at;
};

static int rd(void *ctx, uint32_t addr, uint32_t *v)
{
    struct regs *r = ctx;
    switch (addr) {
    case TADLO_REG_ID: *v = TADLO_ID_VALUE; return 0;
    case TADLO_REG_CONTROL: *v = r->control; return 0;
    case TADLO_REG_FORCE_POS: *v = r->force_pos; return 0;
    case TADLO_REG_POS: *v = 85u | (140u << TADLO_POS_O_SHIFT); return 0;
    case TADLO_REG_STICKY: *v = 0; return 0;
    case TADLO_REG_ERROR: *v = 0; return 0;
    case TADLO_REG_STATUS:
        *v = TADLO_STATUS_CLK8_RUN;
        if (r->enabled_at >= 0 && r->t - r->enabled_at >= 3)
            *v |= TADLO_STATUS_LOCK | ((uint32_t)TADLO_STATE_TRACK << TADLO_STATUS_STATE_SHIFT);
        else if (r->enabled_at >= 0)
            *v |= (uint32_t)TADLO_STATE_EVEN << TADLO_STATUS_STATE_SHIFT;
        return 0;
    default: return 1;
    }
}

static int wr(void *ctx, uint32_t addr, uint32_t v)
{
    struct regs *r = ctx;
    if (addr == TADLO_REG_CONTROL) {
        if ((v & TADLO_CONTROL_ENABLE) && !(r->control & TADLO_CONTROL_ENABLE))
            r->enabled_at = r->t;
        if (!(v & TADLO_CONTROL_ENABLE))
            r->enabled_at = -1;
        r->control = v;
        return 0;
    }
    if (addr == TADLO_REG_FORCE_POS) {
        r->force_pos = v;
        return 0;
    }
    return 1;
}

static int dl(void *ctx, uint32_t units)
{
    struct regs *r = ctx;
    r->t += (long)units;
    return 0;
}

int main(void)
{
    struct regs r = {0, 0, 0, -1};
    tadlo_hal hal = {rd, wr, dl, &r};
    tadlo_codes c = {0, 0};
    long used = -1;
    int rc = tadlo_bring_up(&hal, NULL, 10, &used, &c);
    printf("bring_up %s used %ld codes %u %u\n", tadlo_rc_name(rc), used, (unsigned)c.pos_e,
           (unsigned)c.pos_o);
    r.control = 0;
    r.enabled_at = -1;
    rc = tadlo_wait_lock(&hal, 5, &used, NULL);
    printf("wait_lock %s used %ld\n", tadlo_rc_name(rc), used);
    rc = tadlo_wait_lock(NULL, 5, &used, NULL);
    printf("null %s\n", tadlo_rc_name(rc));
    return 0;
}
