"""The C bring-up library (c/tadlo.c) through ctypes against a register file in Python.

These cases need no simulator: the register file below answers as the register map's
registers do (Tadlo's registers, "Register map") with lock, error and CLK8 scripted in delay
units, so the library's argument checks, its counting of the time-out, its decoding of every
field and its write sequence have known answers. The library against the real register block
and controller around the model is tests/test_clib_cosim.py.
"""

import pathlib
import subprocess

import pytest

from tadlo import clib

ID = 0x54444C01
A_ID, A_CONTROL, A_FORCE_POS, A_POS, A_STATUS, A_STICKY, A_ERROR = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18
ENABLE, SOFT_RESET, FORCE = 1, 2, 4
CTL_BUSY = 1 << 18


class BusError(Exception):
    pass


class Regs:
    """The register map's registers with a scripted controller. Times count delay units.

    lock_at: units after ENABLE rises at which LOCK reads 1 in TRACK (None: never);
    err_at = (units, cause, err_bit, state): ERROR from then on; clk8: CLK8_RUN; pos = (pe, po)
    or a raw POS word; clr_busy_for: units CLR_BUSY stays 1 after a W1C write; ctl_busy_for:
    units CTL_BUSY stays 1 after a write to CONTROL or FORCE_POS, STATUS reading meanwhile the
    sample from before the first of those writes."""

    def __init__(self, lock_at=None, err_at=None, clk8=True, pos=(85, 140), ident=ID, clr_busy_for=0,
                 fail_reads=(), fail_delay_at=None, stale_reads=0, ctl_busy_for=0):
        self.t = 0
        self.control = 0
        self.force_pos = 0
        self.enabled_at = None
        self.lock_at, self.err_at, self.clk8, self.pos, self.ident = lock_at, err_at, clk8, pos, ident
        self.clr_busy_for = clr_busy_for
        self.clr_until = -1
        self.sticky = 0x1F
        self.err_sticky = 1
        self.fail_reads = set(fail_reads)
        self.fail_delay_at = fail_delay_at
        self.stale_reads = stale_reads   # STATUS reads after SOFT_RESET that return the old lock
        self.stale_left = 0
        self.ctl_busy_for = ctl_busy_for
        self.ctl_until = -1    # CTL_BUSY reads 1 while t < ctl_until
        self.ctl_stale = 0     # the STATUS sample it reads meanwhile
        self.log = []          # (t, 'r'|'w'|'d', addr, value)

    def since_enable(self):
        return None if self.enabled_at is None else self.t - self.enabled_at

    def read(self, addr):
        if addr in self.fail_reads:
            raise BusError(f"PSLVERR at {addr:#x}")
        v = self._read(addr)
        self.log.append((self.t, "r", addr, v))
        return v

    def _read(self, addr):
        if addr == A_ID:
            return self.ident
        if addr == A_CONTROL:
            return self.control
        if addr == A_FORCE_POS:
            return self.force_pos
        if addr == A_POS:
            return self.pos if isinstance(self.pos, int) else self.pos[0] | (self.pos[1] << 16)
        s = self.since_enable()
        if addr == A_STATUS and self.t < self.ctl_until:
            return self.ctl_stale | CTL_BUSY        # a sample taken before the last write
        if addr == A_STATUS and self.stale_left > 0:
            self.stale_left -= 1                 # a sample taken before the reset: locked in TRACK
            return (1 << 16) | 0b111 | (5 << 8)
        if addr == A_STATUS:
            v = (1 << 16) if self.clk8 else 0
            if self.t <= self.clr_until:
                v |= 1 << 17
            if s is None:
                return v                       # RESET (state 0), no lock
            if self.err_at is not None and s >= self.err_at[0]:
                return v | (self.err_at[3] << 8)
            if self.lock_at is not None and s >= self.lock_at:
                return v | 0b111 | (5 << 8)    # LOCK, LOCK_E, LOCK_O in TRACK
            return v | (2 << 8)                # EVEN
        if addr == A_STICKY:
            return self.sticky
        if addr == A_ERROR:
            v = (self.err_sticky << 8)
            if s is not None and self.err_at is not None and s >= self.err_at[0]:
                v |= self.err_at[2] | (self.err_at[1] << 1) | (self.err_at[1] << 9)
            return v
        raise BusError(f"PSLVERR: no register at {addr:#x}")

    def write(self, addr, value):
        self.log.append((self.t, "w", addr, value))
        if addr in (A_CONTROL, A_FORCE_POS) and self.ctl_busy_for > 0:
            if self.t >= self.ctl_until:          # not busy yet: the sample is the one of now
                self.ctl_stale = self._read(A_STATUS)
            self.ctl_until = self.t + self.ctl_busy_for
        if addr == A_CONTROL:
            if (self.control & ENABLE) and (value & FORCE) != (self.control & FORCE):
                raise BusError("PSLVERR: FORCE changed while enabled")
            if (value & ENABLE) and not (self.control & ENABLE):
                self.enabled_at = self.t
            if not value & ENABLE:
                self.enabled_at = None
            if value & SOFT_RESET and not self.control & SOFT_RESET:
                self.stale_left = self.stale_reads
            self.control = value & 7
        elif addr == A_FORCE_POS:
            if self.control & ENABLE:
                raise BusError("PSLVERR: FORCE_POS written while enabled")
            self.force_pos = value & 0x01FF01FF
        elif addr == A_STICKY:
            self.sticky &= ~value
            self.clr_until = self.t + self.clr_busy_for
        elif addr == A_ERROR:
            if value & (1 << 8):
                self.err_sticky = 0
            self.clr_until = self.t + self.clr_busy_for
        else:
            raise BusError(f"PSLVERR: write to {addr:#x}")

    def delay(self, units):
        if self.fail_delay_at is not None and self.t >= self.fail_delay_at:
            raise RuntimeError("delay failed")
        self.log.append((self.t, "d", None, units))
        self.t += units

    def hal(self, read=True, write=True, delay=True):
        return clib.Hal(self.read if read else None, self.write if write else None,
                        self.delay if delay else None)

    def count(self, kind, addr=None):
        return sum(1 for e in self.log if e[1] == kind and (addr is None or e[2] == addr))


@pytest.fixture(scope="module")
def lib():
    return clib.load()


# ---------------------------------------------------------------------------------------------
# Bad arguments: each with its own code, and no register touched


TIMED = ("reset", "wait_lock", "clear_sticky", "bring_up")


def call(lib, name, hal, timeout=10):
    if name == "check":
        return lib.check(hal)
    if name == "reset":
        return lib.reset(hal, timeout)[0]
    if name == "set_force":
        return lib.set_force(hal, 10, 20)
    if name == "clear_force":
        return lib.clear_force(hal)
    if name == "enable":
        return lib.enable(hal)
    if name == "disable":
        return lib.disable(hal)
    if name == "wait_lock":
        return lib.wait_lock(hal, timeout)[0]
    if name == "read_codes":
        return lib.read_codes(hal)[0]
    if name == "read_status":
        return lib.read_status(hal)[0]
    if name == "read_error":
        return lib.read_error(hal)[0]
    if name == "clear_sticky":
        return lib.clear_sticky(hal, 1, 0, timeout)[0]
    if name == "bring_up":
        return lib.bring_up(hal, timeout)[0]
    raise AssertionError(name)


ALL = ("check", "reset", "set_force", "clear_force", "enable", "disable", "wait_lock", "read_codes",
       "read_status", "read_error", "clear_sticky", "bring_up")


@pytest.mark.parametrize("name", ALL)
def test_null_hal_and_null_callbacks_give_err_null(lib, name):
    assert call(lib, name, None) == "TADLO_ERR_NULL"
    for missing in ("read", "write", "delay"):
        r = Regs(lock_at=0)
        hal = r.hal(**{missing: False})
        assert call(lib, name, hal) == "TADLO_ERR_NULL", missing
        assert r.log == []


@pytest.mark.parametrize("name", TIMED)
@pytest.mark.parametrize("timeout", [0, -1, -(2 ** 31)])
def test_zero_or_negative_timeout_gives_its_own_code(lib, name, timeout):
    r = Regs(lock_at=0)
    assert call(lib, name, r.hal(), timeout) == "TADLO_ERR_TIMEOUT_ARG"
    assert r.log == []


@pytest.mark.parametrize("name", TIMED)
def test_used_is_zero_after_an_argument_error(lib, name):
    r = Regs(lock_at=0)
    f = {"reset": lambda h: lib.reset(h, 0), "wait_lock": lambda h: lib.wait_lock(h, -3),
         "clear_sticky": lambda h: lib.clear_sticky(h, 1, 0, 0), "bring_up": lambda h: lib.bring_up(h, 0)}[name]
    out = f(r.hal())
    assert out[0] == "TADLO_ERR_TIMEOUT_ARG" and out[1] == 0     # the wrapper starts it at -1
    out = f(None)
    assert out[0] == "TADLO_ERR_NULL" and out[1] == 0


@pytest.mark.parametrize("fn", ["tadlo_read_codes", "tadlo_read_status", "tadlo_read_error"])
def test_null_output_gives_err_null(lib, fn):
    r = Regs(lock_at=0)
    assert lib.name(getattr(lib.so, fn)(r.hal().ref, None)) == "TADLO_ERR_NULL"
    assert r.log == []


def test_optional_outputs_may_be_null(lib):
    r = Regs(lock_at=3)
    r.control = ENABLE
    r.enabled_at = 0
    assert lib.name(lib.so.tadlo_wait_lock(r.hal().ref, 10, None, None)) == "TADLO_OK"
    r = Regs(lock_at=3)
    assert lib.name(lib.so.tadlo_bring_up(r.hal().ref, None, 10, None, None)) == "TADLO_OK"


@pytest.mark.parametrize("pe, po", [(-1, 0), (0, -1), (433, 0), (0, 433), (1000, 1000)])
def test_force_position_out_of_range(lib, pe, po):
    r = Regs()
    assert lib.set_force(r.hal(), pe, po) == "TADLO_ERR_RANGE"
    assert r.log == []


def test_force_positions_at_the_ends_are_taken(lib):
    r = Regs()
    assert lib.set_force(r.hal(), 432, 0) == "TADLO_OK"
    assert r.force_pos == 432 and r.control == FORCE
    assert lib.set_force(r.hal(), 0, 432) == "TADLO_OK"
    assert r.force_pos == 432 << 16


def test_bring_up_force_out_of_range_and_sticky_mask(lib):
    r = Regs(lock_at=0)
    assert lib.bring_up(r.hal(), 10, force=(433, 5))[0] == "TADLO_ERR_RANGE"
    assert lib.bring_up(r.hal(), 10, force=(5, 433))[0] == "TADLO_ERR_RANGE"
    assert lib.clear_sticky(r.hal(), 0x20, 0, 10)[0] == "TADLO_ERR_RANGE"
    assert r.log == []


# ---------------------------------------------------------------------------------------------
# The time-out counts delay units


def enabled(**kw):
    r = Regs(**kw)
    r.control = ENABLE
    r.enabled_at = 0
    return r


def test_timeout_counts_delay_units_exactly(lib):
    r = enabled()
    rc, used, st = lib.wait_lock(r.hal(), 5)
    assert (rc, used) == ("TADLO_ERR_TIMEOUT", 5)
    assert r.count("d") == 5 and all(e[3] == 1 for e in r.log if e[1] == "d")
    assert r.count("r", A_STATUS) == 6            # a poll before each delay and one after the last
    assert st["clk8_run"] == 1 and st["state"] == 2


@pytest.mark.parametrize("lock_at, timeout, want, used", [
    (7, 10, "TADLO_OK", 7), (0, 10, "TADLO_OK", 0), (5, 5, "TADLO_OK", 5), (6, 5, "TADLO_ERR_TIMEOUT", 5),
    (1, 1, "TADLO_OK", 1), (2, 1, "TADLO_ERR_TIMEOUT", 1)])
def test_lock_inside_and_outside_the_timeout(lib, lock_at, timeout, want, used):
    r = enabled(lock_at=lock_at)
    rc, u, st = lib.wait_lock(r.hal(), timeout)
    assert (rc, u) == (want, used)
    assert st["lock"] == (1 if want == "TADLO_OK" else 0)


def test_no_clock_is_a_timeout_with_its_own_code(lib):
    r = enabled(clk8=False, lock_at=None)
    rc, used, st = lib.wait_lock(r.hal(), 7)
    assert (rc, used, st["clk8_run"]) == ("TADLO_ERR_NO_CLOCK", 7, 0)
    r = Regs(clk8=False)
    rc, used, _ = lib.bring_up(r.hal(), 9)
    assert (rc, used) == ("TADLO_ERR_NO_CLOCK", 9)
    # the reset was released although its wait ran out, and nothing was enabled
    assert r.control == 0 and r.count("w", A_CONTROL) == 2


def test_bring_up_spends_one_timeout_over_both_waits(lib):
    # the reset's wait passes at once (state RESET, CLK8 running); lock 4 units after ENABLE
    r = Regs(lock_at=4)
    rc, used, codes = lib.bring_up(r.hal(), 4)
    assert (rc, used, codes) == ("TADLO_OK", 4, (85, 140))
    r = Regs(lock_at=5)
    assert lib.bring_up(r.hal(), 4)[:2] == ("TADLO_ERR_TIMEOUT", 4)


# ---------------------------------------------------------------------------------------------
# Errors of the controller, the bus and the HAL


@pytest.mark.parametrize("cause, want", [(1, "TADLO_ERR_SAT_E"), (2, "TADLO_ERR_SAT_O"),
                                         (3, "TADLO_ERR_CTRL_TIMEOUT"), (0, "TADLO_ERR_CAUSE")])
def test_controller_error_returns_its_cause(lib, cause, want):
    r = enabled(lock_at=None, err_at=(3, cause, 1, 6))
    rc, used, st = lib.wait_lock(r.hal(), 100)
    assert (rc, used, st["state"]) == (want, 3, 6)
    assert lib.cause_rc(cause) == want
    rc, er = lib.read_error(r.hal())
    assert rc == "TADLO_OK" and er == {"err": 1, "cause": cause, "err_sticky": 1, "sticky_cause": cause}


def test_error_state_without_err_bit_is_a_contradiction(lib):
    r = enabled(lock_at=None, err_at=(2, 0, 0, 6))
    assert lib.wait_lock(r.hal(), 100)[:2] == ("TADLO_ERR_CAUSE", 2)


def test_error_wins_over_lock_read_in_the_same_poll(lib):
    r = enabled(lock_at=2, err_at=(2, 1, 1, 6))
    assert lib.wait_lock(r.hal(), 100)[:2] == ("TADLO_ERR_SAT_E", 2)


@pytest.mark.parametrize("addr", [A_ID, A_CONTROL, A_STATUS])
def test_failed_read_is_a_bus_error(lib, addr):
    r = Regs(lock_at=0, fail_reads=[addr])
    rc, used, _ = lib.bring_up(r.hal(), 10)
    assert rc == "TADLO_ERR_BUS"


def test_failed_write_and_failed_delay(lib):
    r = enabled(lock_at=None)
    # FORCE_POS while enabled: the library refuses before the bus does
    assert lib.set_force(r.hal(), 3, 4) == "TADLO_ERR_ENABLED" and r.count("w") == 0
    assert lib.clear_force(r.hal()) == "TADLO_ERR_ENABLED" and r.count("w") == 0
    r = enabled(lock_at=None, fail_delay_at=2)
    assert lib.wait_lock(r.hal(), 10)[:2] == ("TADLO_ERR_DELAY", 2)
    hal = clib.Hal(lambda a: 0, lambda a, v: (_ for _ in ()).throw(BusError("x")), lambda u: None)
    assert lib.enable(hal) == "TADLO_ERR_BUS" and len(hal.errors) == 1


def test_wrong_id(lib):
    r = Regs(ident=0x54444C02, lock_at=0)
    assert lib.check(r.hal()) == "TADLO_ERR_ID"
    assert lib.bring_up(r.hal(), 10)[0] == "TADLO_ERR_ID"
    assert r.count("w") == 0
    assert lib.check(Regs().hal()) == "TADLO_OK"


# ---------------------------------------------------------------------------------------------
# Fields and sequences


def test_read_codes_decodes_both_fields_and_rejects_beyond_the_top(lib):
    for pe, po in ((85, 140), (140, 85), (432, 0), (0, 432)):
        assert lib.read_codes(Regs(pos=(pe, po)).hal()) == ("TADLO_OK", (pe, po))
    # bits outside the fields are reserved and ignored
    assert lib.read_codes(Regs(pos=0xFE00FE00 | 85 | (140 << 16)).hal()) == ("TADLO_OK", (85, 140))
    assert lib.read_codes(Regs(pos=(433, 5)).hal())[0] == "TADLO_ERR_CODE"
    assert lib.read_codes(Regs(pos=(5, 511)).hal())[0] == "TADLO_ERR_CODE"


@pytest.mark.parametrize("bit, field", [(0, "lock"), (1, "lock_e"), (2, "lock_o"), (3, "sat_e"),
                                        (4, "sat_o"), (16, "clk8_run"), (17, "clr_busy"), (18, "ctl_busy")])
def test_status_fields_one_bit_at_a_time(lib, bit, field):
    r = Regs()
    r._read = lambda a: (1 << bit) if a == A_STATUS else (0x12 if a == A_STICKY else 0)
    rc, st = lib.read_status(r.hal())
    assert rc == "TADLO_OK"
    assert {k: v for k, v in st.items() if v} == {field: 1, "sticky": 0x12}


def test_status_state_and_error_causes(lib):
    for state in range(8):
        r = Regs()
        r._read = lambda a, s=state: (s << 8) | 0xFF if a == A_STATUS else 0
        st = lib.read_status(r.hal())[1]
        assert st["state"] == state
    r = Regs()
    r._read = lambda a: (2 << 1) | (1 << 8) | (3 << 9) if a == A_ERROR else 0
    assert lib.read_error(r.hal())[1] == {"err": 0, "cause": 2, "err_sticky": 1, "sticky_cause": 3}


def test_bring_up_write_sequence_with_force(lib):
    r = Regs(lock_at=2)
    r.control = ENABLE | FORCE      # enabled on the force path before the bring-up
    rc, used, codes = lib.bring_up(r.hal(), 50, force=(83, 137))
    assert rc == "TADLO_OK"
    writes = [(e[2], e[3]) for e in r.log if e[1] == "w"]
    assert writes == [(A_CONTROL, SOFT_RESET | FORCE),   # ENABLE 0 and reset, FORCE unchanged
                      (A_CONTROL, 0),                    # release
                      (A_FORCE_POS, 83 | (137 << 16)),
                      (A_CONTROL, FORCE),
                      (A_CONTROL, FORCE | ENABLE)]


@pytest.mark.parametrize("stale", [1, 3])
def test_reset_waits_out_samples_of_the_old_lock(lib, stale):
    """A bring-up on a locked controller: the first STATUS reads after SOFT_RESET are samples
    taken before it (locked, TRACK). The reset's wait passes over them (one delay unit each)
    and the lock is read only from the new calibration, 4 units after ENABLE."""
    r = Regs(lock_at=4, stale_reads=stale)
    r.control = ENABLE
    r.enabled_at = -100
    rc, used, _ = lib.bring_up(r.hal(), 50)
    assert (rc, used) == ("TADLO_OK", stale + 4)
    i_en = max(i for i, e in enumerate(r.log) if e[1] == "w" and e[2] == A_CONTROL)
    assert r.log[i_en][3] == ENABLE
    polls = [e for e in r.log[i_en:] if e[1] == "r" and e[2] == A_STATUS]
    assert [e[3] & 1 for e in polls] == [0, 0, 0, 0, 1]


@pytest.mark.parametrize("busy", [1, 3])
def test_wait_lock_passes_over_samples_from_before_disable_and_enable(lib, busy):
    """A locked controller, then disable, enable and wait_lock (the bring-up sequence's
    recalibration): STATUS reads the old lock with CTL_BUSY for `busy` units; the lock is taken
    only from the new calibration, 4 units after ENABLE."""
    r = Regs(lock_at=4, ctl_busy_for=busy)
    r.control = ENABLE
    r.enabled_at = -100
    assert lib.disable(r.hal()) == lib.enable(r.hal()) == "TADLO_OK"
    rc, used, st = lib.wait_lock(r.hal(), 20)
    assert (rc, used) == ("TADLO_OK", 4)
    polls = [e[3] for e in r.log if e[1] == "r" and e[2] == A_STATUS]
    assert all(v & CTL_BUSY and v & 1 for v in polls[:busy])     # the stale lock, busy
    assert [v & 1 for v in polls[busy:]] == [0] * (4 - busy) + [1]


def test_stale_lock_with_no_new_lock_is_a_timeout(lib):
    """The same, but the new calibration never locks: the old lock read with CTL_BUSY is never
    taken, and the wait times out (it returned TADLO_OK on the old sample before CTL_BUSY)."""
    r = Regs(lock_at=0, ctl_busy_for=3)
    r.control = ENABLE
    r.enabled_at = -100
    lib.disable(r.hal())
    r.lock_at = None
    lib.enable(r.hal())
    assert lib.wait_lock(r.hal(), 6)[:2] == ("TADLO_ERR_TIMEOUT", 6)


def test_error_read_with_ctl_busy_is_not_taken(lib):
    """ERR and STATE ERROR read while CTL_BUSY is 1 (samples of the run before the last write)
    are not taken; the fresh samples that follow show the new calibration's lock."""
    r = enabled()
    n = {"polls": 0}

    def rd(a):
        if a == A_STATUS:
            n["polls"] += 1
            if n["polls"] <= 2:
                return CTL_BUSY | (1 << 16) | (6 << 8)          # ERROR, busy
            return (1 << 16) | ((0b111 | (5 << 8)) if n["polls"] >= 4 else (2 << 8))
        if a == A_ERROR:
            return 0b11 | (1 << 8) | (1 << 9) if n["polls"] <= 2 else 0
        return 0
    r._read = rd
    assert lib.wait_lock(r.hal(), 10)[:2] == ("TADLO_OK", 3)


def test_lock_with_clk8_stopped_is_not_taken(lib):
    """LOCK in TRACK read with CLK8_RUN 0 (the last sample before the input clock stopped) is
    not a lock: the wait runs out with TADLO_ERR_NO_CLOCK."""
    r = enabled(lock_at=0, clk8=False)
    rc, used, st = lib.wait_lock(r.hal(), 5)
    assert (rc, used) == ("TADLO_ERR_NO_CLOCK", 5)
    assert st["lock"] == 1 and st["clk8_run"] == 0


def test_reset_waits_for_ctl_busy_low(lib):
    """The reset's wait takes only a sample read with CTL_BUSY 0: a RESET sample read with it
    (the controller disabled before the reset was written) is passed over."""
    r = Regs(lock_at=1, ctl_busy_for=3)
    rc, used = lib.reset(r.hal(), 10)
    assert (rc, used) == ("TADLO_OK", 3)
    polls = [e[3] for e in r.log if e[1] == "r" and e[2] == A_STATUS]
    assert [bool(v & CTL_BUSY) for v in polls] == [True] * 3 + [False]


def test_lock_read_outside_track_is_not_taken(lib):
    r = enabled()
    r._read = lambda a: (1 << 16) | 0b111 | (7 << 8) if a == A_STATUS else 0   # LOCK in FORCE
    assert lib.wait_lock(r.hal(), 3)[:2] == ("TADLO_ERR_TIMEOUT", 3)


def test_bring_up_without_force_clears_it(lib):
    r = Regs(lock_at=1)
    r.control = FORCE
    assert lib.bring_up(r.hal(), 50)[0] == "TADLO_OK"
    writes = [(e[2], e[3]) for e in r.log if e[1] == "w"]
    assert writes == [(A_CONTROL, SOFT_RESET | FORCE), (A_CONTROL, 0), (A_CONTROL, 0), (A_CONTROL, ENABLE)]


def test_clear_sticky_writes_w1c_and_waits_for_clr_busy(lib):
    r = Regs(clr_busy_for=3)
    rc, used = lib.clear_sticky(r.hal(), 0x05, 1, 10)
    assert (rc, used) == ("TADLO_OK", 4)
    assert r.sticky == 0x1A and r.err_sticky == 0
    r = Regs(clr_busy_for=30)
    assert lib.clear_sticky(r.hal(), 0x01, 0, 10) == ("TADLO_ERR_TIMEOUT", 10)
    r = Regs(clr_busy_for=30, clk8=False)
    assert lib.clear_sticky(r.hal(), 0x01, 0, 10) == ("TADLO_ERR_NO_CLOCK", 10)


def test_return_codes_are_distinct_and_named(lib):
    assert lib.rc["TADLO_OK"] == 0
    assert len(set(lib.rc.values())) == len(lib.rc) >= 15
    assert all(v < 0 for n, v in lib.rc.items() if n != "TADLO_OK")
    texts = {lib.strerror(v) for v in lib.rc.values()}
    assert len(texts) == len(lib.rc)
    assert lib.so.tadlo_rc_name(-999) is None and lib.strerror(-999) == "unknown return code"
    with pytest.raises(clib.ClibError):
        lib.name(-999)


def test_the_static_library_from_c(lib, tmp_path):
    """tests/cases/clib_demo.c, compiled with the library's flags and linked with
    build/clib/libtadlo.a (made by the same build as the shared object), prints its known
    answers."""
    root = pathlib.Path(__file__).resolve().parent.parent
    exe = tmp_path / "clib_demo"
    subprocess.run(["gcc", "-std=c11", "-O2", "-Wall", "-Wextra", "-Werror", "-I", str(root / "c"),
                    str(root / "tests" / "cases" / "clib_demo.c"), str(root / "build" / "clib" / "libtadlo.a"),
                    "-o", str(exe)], check=True, capture_output=True, text=True)
    out = subprocess.run([str(exe)], check=True, capture_output=True, text=True).stdout.splitlines()
    assert out == ["bring_up TADLO_OK used 3 codes 85 140", "wait_lock TADLO_ERR_TIMEOUT used 5",
                   "null TADLO_ERR_NULL"]
