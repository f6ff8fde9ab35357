"""cocotb test module: the register block on its APB3 port (top tadlo_logic, under Icarus).

Started by :func:`tadlo.regbench.run`, never by hand: TADLO_REGS_CONFIG names a JSON file with
the register map (parsed from the register page by tadlo.regmap), the clock pairs to run and
the results file. For each pair (PCLK period, CLK8 period) the block starts from PRESETn and
rst_n low with CLK8 stopped, and a simple model closes the controller's loops (pd_late = P_E
at or above TE, dd_high = P_O - P_E at or above DT, either holdable, from the positions the
controller drives). The checks, one line each (name, pass, detail), go to the results file:
  reset values of every register (CLK8 never run), unmapped addresses and writes to the
  read-only registers (PSLVERR, nothing changed), every RW register's write and read back
  with its reserved bits 0, the force configuration refused while ENABLE is 1, a clear asked
  with CLK8 stopped (CLR_BUSY held), CLK8's start (CLK8_RUN), the snapshot's round time, the
  normal calibration and the force path through the registers (the copy the controller
  reads), loss of lock with LOL_E / LOL_O and each W1C bit clearing only itself, the error
  (cause 1) with ERR_STICKY's clear leaving the live bits, LOW_ROOM and its clear, the soft
  reset, CLK8 stopped (CLK8_RUN low, every register read and written with no wait state, the
  last status held, a clear pending) and restarted (CLK8_RUN high, the clear done, a new
  calibration); then the configuration's crossing and the clears' edge: ENABLE 0 and 1 after
  lock with no read of CTL_BUSY low showing the old lock, ENABLE 0, FORCE_POS and ENABLE with
  FORCE back to back (the force path from the new positions), ERR_STICKY's clear against an
  error entering before, at and after the clear's edge, and writes undone while CLK8 is
  stopped (ENABLE 1 then 0: the controller stays in RESET; a force configuration written
  after an ENABLE: only the last one runs). Every transfer is checked for PREADY 1 in its
  first access cycle and for known PRDATA, PREADY and PSLVERR.
"""

import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

TE, DT = 150, 66          # the model's targets (as tb_tadlo_ctrl's status model)
ESTART = 64


class Fail(Exception):
    pass


def subseq(a, b):
    """Whether a is a subsequence of b (the states read among the states entered)."""
    it = iter(b)
    return all(x in it for x in a)


def _int(sig):
    v = sig.value
    if not v.is_resolvable:
        return None
    return int(v)


class Bench:
    def __init__(self, dut, regs, tp, t8, out):
        self.dut, self.regs, self.tp, self.t8, self.out = dut, regs, tp, t8, out
        self.tag = f"PCLK {1e6 / tp:.0f} MHz, CLK8 {1e6 / t8:.0f} MHz"
        self.n_xfer = self.n_wait = self.n_unknown = 0
        self.model = {"te": TE, "dt": DT, "pd": None, "dd": None}
        self.clk8 = None
        self.model_task = None
        self.entered = []         # the controller's states as entered, at its CLK8 edges
        self.hist = []            # its positions, lock and state at its last 16 CLK8 edges
        self.log8 = []            # every CLK8 edge: (time ps, state, lock, err, P_E, P_O, the
                                  # clear round's ack cack, the controller's en, force_en)

    # ---- checks
    def check(self, ok, name, detail=""):
        self.out.append({"ok": bool(ok), "name": f"{name} ({self.tag})", "detail": detail})

    def addr(self, reg):
        if reg not in self.regs:
            raise Fail(f"the map has no register {reg}")
        return self.regs[reg]["addr"]

    def fld(self, reg, name):
        for f in self.regs[reg]["fields"]:
            if f["name"] == name:
                return f["lo"], f["hi"] - f["lo"] + 1
        raise Fail(f"the map has no field {reg}.{name}")

    def get(self, reg, name, value):
        lo, w = self.fld(reg, name)
        return (value >> lo) & ((1 << w) - 1)

    def bits(self, reg, **kw):
        v = 0
        for n, x in kw.items():
            lo, w = self.fld(reg, n.upper())
            v |= (int(x) & ((1 << w) - 1)) << lo
        return v

    # ---- the bus
    async def xfer(self, addr, write=False, data=0):
        d = self.dut
        await FallingEdge(d.PCLK)
        d.PSEL.value = 1
        d.PENABLE.value = 0
        d.PWRITE.value = 1 if write else 0
        d.PADDR.value = addr & 0xFF
        d.PWDATA.value = data & 0xFFFFFFFF
        await FallingEdge(d.PCLK)
        d.PENABLE.value = 1
        waits = 0
        while True:
            await Timer(self.tp // 4, unit="ps")
            await ReadOnly()
            ready, err, rd = _int(d.PREADY), _int(d.PSLVERR), _int(d.PRDATA)
            if ready is None or err is None or rd is None:
                self.n_unknown += 1
            if ready == 1 or waits > 16:
                break
            waits += 1
            await FallingEdge(d.PCLK)
        self.n_xfer += 1
        self.n_wait += waits
        await FallingEdge(d.PCLK)
        d.PSEL.value = 0
        d.PENABLE.value = 0
        d.PWRITE.value = 0
        return (rd if rd is not None else -1), (err if err is not None else -1)

    async def rd(self, reg):
        v, e = await self.xfer(self.addr(reg))
        if e != 0:
            raise Fail(f"reading {reg} gave PSLVERR {e}")
        return v

    async def wr(self, reg, value, expect_err=0):
        _, e = await self.xfer(self.addr(reg), True, value)
        if e != expect_err:
            raise Fail(f"writing 0x{value:08X} to {reg} gave PSLVERR {e}, not {expect_err}")

    async def pclk(self, n):
        for _ in range(n):
            await RisingEdge(self.dut.PCLK)

    async def poll(self, reg, cond, n8, what):
        """Read reg until cond(value) or n8 CLK8 periods have passed; the values read."""
        t_end = get_sim_time(unit="ps") + n8 * self.t8
        seen = []
        while True:
            v = await self.rd(reg)
            seen.append(v)
            if cond(v):
                return seen
            if get_sim_time(unit="ps") > t_end:
                raise Fail(f"{what}: not within {n8} CLK8 periods (last {reg} 0x{v:08X})")

    async def settle_clear(self, n8=200):
        await self.poll("STATUS", lambda v: not self.get("STATUS", "CLR_BUSY", v), n8, "CLR_BUSY low")

    # ---- CLK8 and the model
    def clk8_start(self):
        self.clk8 = Clock(self.dut.clk8, self.t8, unit="ps")
        self.clk8.start(start_high=False)

    async def clk8_stop(self):
        await FallingEdge(self.dut.clk8)
        self.clk8.stop()
        self.dut.clk8.value = 0
        self.clk8 = None

    async def model_loop(self):
        d = self.dut
        while True:
            await RisingEdge(d.clk8)
            await ReadOnly()
            pe, po, st = _int(d.pos_e), _int(d.pos_o), _int(d.state)
            self.hist = (self.hist + [{"POS_E": pe, "POS_O": po, "LOCK": _int(d.lock), "STATE": st}])[-16:]
            self.log8.append((get_sim_time(unit="ps"), st, _int(d.lock), _int(d.err), pe, po,
                              _int(d.u_regs.cack), _int(d.en), _int(d.force_en)))
            if not self.entered or self.entered[-1] != st:
                self.entered.append(st)
            await Timer(self.t8 // 8, unit="ps")
            m = self.model
            if pe is None or po is None:
                d.pd_late.value, d.dd_high.value = 0, 0
                continue
            d.pd_late.value = m["pd"] if m["pd"] is not None else int(pe >= m["te"])
            d.dd_high.value = m["dd"] if m["dd"] is not None else int(po - pe >= m["dt"])

    def fresh(self, v):
        """A STATUS word read with CTL_BUSY low: a sample taken after the last configuration
        write had acted."""
        return not self.get("STATUS", "CTL_BUSY", v)

    async def states_until_lock(self, n8=900):
        seen = await self.poll("STATUS", lambda v: self.fresh(v) and (self.get("STATUS", "LOCK", v) or
                               self.get("STATUS", "STATE", v) == 6), n8, "lock or error")
        states = []
        for v in seen:
            s = self.get("STATUS", "STATE", v)
            if not states or states[-1] != s:
                states.append(s)
        return states, seen[-1]

    async def disable(self):
        c = await self.rd("CONTROL")
        await self.wr("CONTROL", c & self.bits("CONTROL", force=1))     # FORCE kept: the map's rule
        await self.poll("STATUS", lambda v: self.fresh(v) and self.get("STATUS", "STATE", v) == 0, 200,
                        "RESET after ENABLE 0")

    # ---- the sequence
    async def run(self):
        d = self.dut
        d.PSEL.value = 0
        d.PENABLE.value = 0
        d.PWRITE.value = 0
        d.PADDR.value = 0
        d.PWDATA.value = 0
        d.pd_late.value = 0
        d.dd_high.value = 0
        d.clk8.value = 0
        d.PRESETn.value = 0
        d.rst_n.value = 0
        pclk = Clock(d.PCLK, self.tp, unit="ps")
        pclk.start(start_high=False)
        await self.pclk(4)
        d.rst_n.value = 1
        d.PRESETn.value = 1
        await self.pclk(4)
        try:
            await self.sequence()
        except Fail as exc:
            self.check(False, "the sequence ran to its end", str(exc))
        else:
            self.check(True, "the sequence ran to its end")
        self.check(self.n_wait == 0 and self.n_unknown == 0,
                   "every transfer ended in its first access cycle (PREADY 1) with known PRDATA, PREADY, PSLVERR",
                   f"({self.n_xfer} transfers, {self.n_wait} wait cycles, {self.n_unknown} unknown samples)")
        if self.clk8 is not None:
            self.clk8.stop()
        if self.model_task is not None:
            self.model_task.cancel()
        pclk.stop()

    async def read_all(self):
        return {r: await self.rd(r) for r in self.regs}

    async def sequence(self):
        regs = self.regs
        rng = random.Random(7)
        # 1. Reset values, CLK8 never run.
        vals = await self.read_all()
        want = {r: sum(f["reset"] << f["lo"] for f in regs[r]["fields"]) for r in regs}
        bad = [f"{r} 0x{vals[r]:08X} (want 0x{want[r]:08X})" for r in regs if vals[r] != want[r]]
        self.check(not bad, "reset values of every register, CLK8 stopped", "; ".join(bad) or
                   f"({len(regs)} registers)")

        # 2. Unmapped addresses: PSLVERR, PRDATA 0, nothing changed.
        mapped = {regs[r]["addr"] for r in regs}
        probes = [a for a in (0x1C, 0x20, 0x40, 0x80, 0xFC, 0x01, 0x02, 0x03, 0x05, 0x13, 0x1A) if a not in mapped]
        bad = []
        for a in probes:
            v, e = await self.xfer(a)
            if e != 1 or v != 0:
                bad.append(f"read 0x{a:02X}: PSLVERR {e}, PRDATA 0x{v:08X}")
            _, e = await self.xfer(a, True, 0xFFFFFFFF)
            if e != 1:
                bad.append(f"write 0x{a:02X}: PSLVERR {e}")
        after = await self.read_all()
        changed = [r for r in regs if after[r] != vals[r]]
        self.check(not bad and not changed, "unmapped addresses: PSLVERR on read and write, PRDATA 0, nothing changed",
                   "; ".join(bad + [f"{r} changed" for r in changed]) or f"({len(probes)} addresses)")

        # 3. Read-only registers: a write gives PSLVERR and changes nothing.
        bad = []
        ro = [r for r in regs if all(f["access"] == "RO" for f in regs[r]["fields"])]
        for r in ro:
            for p in (0xFFFFFFFF, 0x00000000, 0x5A5A5A5A):
                _, e = await self.xfer(regs[r]["addr"], True, p)
                v = await self.rd(r)
                if e != 1 or v != vals[r]:
                    bad.append(f"{r} <- 0x{p:08X}: PSLVERR {e}, reads 0x{v:08X}")
        self.check(bool(ro) and not bad, "read-only registers: a write gives PSLVERR, the value stays",
                   "; ".join(bad) or f"({', '.join(ro)})")

        # 4. RW registers: written and read back (RW fields take the value, reserved bits 0),
        # the force configuration (CONTROL.FORCE, FORCE_POS) refused while ENABLE is 1.
        bad, refused = [], 0
        ctl = {"en": 0, "frc": 0}
        pats = [0xFFFFFFFF, 0x00000000, 0xA5A5A5A5, 0x5A5A5A5A] + [rng.getrandbits(32) for _ in range(6)]
        rw_regs = [r for r in regs if any(f["access"] == "RW" for f in regs[r]["fields"])]
        model = {r: vals[r] for r in rw_regs}
        en_lo, _ = self.fld("CONTROL", "ENABLE")
        fr_lo, _ = self.fld("CONTROL", "FORCE")
        for r in rw_regs:
            rwm = sum(((1 << (f["hi"] - f["lo"] + 1)) - 1) << f["lo"] for f in regs[r]["fields"] if f["access"] == "RW")
            for p in pats:
                en = (model["CONTROL"] >> en_lo) & 1
                lock = en and (r == "FORCE_POS" or (r == "CONTROL" and ((p >> fr_lo) & 1) != ((model["CONTROL"] >> fr_lo) & 1)))
                _, e = await self.xfer(regs[r]["addr"], True, p)
                if not lock:
                    model[r] = p & rwm
                refused += bool(lock)
                v = await self.rd(r)
                if e != int(bool(lock)) or v != model[r]:
                    bad.append(f"{r} <- 0x{p:08X}: PSLVERR {e} (want {int(bool(lock))}), reads 0x{v:08X} "
                               f"(want 0x{model[r]:08X})")
            for rr in rw_regs:
                if (await self.rd(rr)) != model[rr]:
                    bad.append(f"{rr} changed by writes to {r}")
        self.check(not bad, "RW registers: each written value read back, reserved bits 0",
                   "; ".join(bad[:4]) or f"({', '.join(rw_regs)}, {len(pats)} patterns each)")
        self.check(refused > 0, "force configuration refused while ENABLE is 1 (PSLVERR, unchanged)",
                   f"({refused} writes refused as the map says)")
        await self.wr("CONTROL", 0)
        await self.wr("FORCE_POS", 0)
        del ctl

        # 5. W1C with CLK8 never run: the W1C and RO bits stay 0, the clear is pending.
        await self.wr("STICKY", 0xFFFFFFFF)
        await self.wr("ERROR", 0xFFFFFFFF)
        st, er, s1 = await self.rd("STICKY"), await self.rd("ERROR"), await self.rd("STATUS")
        await self.pclk(100)
        s2 = await self.rd("STATUS")
        busy = self.get("STATUS", "CLR_BUSY", s1) and self.get("STATUS", "CLR_BUSY", s2)
        self.check(st == 0 and er == 0 and busy and not self.get("STATUS", "CLK8_RUN", s2),
                   "W1C written with CLK8 never run: STICKY and ERROR read 0, CLR_BUSY held, CLK8_RUN 0",
                   f"(STICKY 0x{st:08X}, ERROR 0x{er:08X}, STATUS 0x{s1:08X} then 0x{s2:08X} 100 PCLK later)")

        # 6. CLK8 starts: CLK8_RUN rises, the pending clear completes; the snapshot's round.
        self.model_task = cocotb.start_soon(self.model_loop())
        t0 = get_sim_time(unit="ps")
        self.clk8_start()
        await self.poll("STATUS", lambda v: self.get("STATUS", "CLK8_RUN", v), 60, "CLK8_RUN high after the start")
        t_run = (get_sim_time(unit="ps") - t0) / self.t8
        await self.settle_clear(300)
        self.check(True, "CLK8 started: CLK8_RUN high, the pending clear done (CLR_BUSY low)",
                   f"(CLK8_RUN read high {t_run:.0f} CLK8 periods after the start)")
        caps = []
        sreq = self.dut.u_regs.sreq
        last = None
        for _ in range(100):
            await RisingEdge(self.dut.PCLK)
            await ReadOnly()
            v = _int(sreq)
            if last == 1 and v == 0:
                caps.append(get_sim_time(unit="ps"))
            last = v
        gaps = [b - a for a, b in zip(caps, caps[1:])]
        bound = 6 * self.tp + 6 * self.t8
        self.check(len(gaps) >= 3 and max(gaps) <= bound,
                   "snapshot round (between two copies into the PCLK domain) within 6 PCLK + 6 CLK8",
                   f"({len(gaps)} rounds, longest {max(gaps) / 1000 if gaps else 0:.2f} ns, bound {bound / 1000:.2f} ns)")

        # 7. Normal calibration through the registers.
        self.entered = [0]
        await self.wr("CONTROL", self.bits("CONTROL", enable=1))
        states, last = await self.states_until_lock()
        pos = await self.rd("POS")
        pe, po = self.get("POS", "POS_E", pos), self.get("POS", "POS_O", pos)
        ok = (self.get("STATUS", "LOCK", last) == 1 and states[-1] == 5 and subseq(states, self.entered)
              and self.entered[:6] == [0, 1, 2, 3, 4, 5] and abs(pe - (TE - 0.5)) <= 1.5
              and abs(po - pe - (DT - 0.5)) <= 1.5)
        self.check(ok, "ENABLE: the normal calibration, lock read in STATUS, STATE read in the order entered, "
                   "POS at the model's targets",
                   f"(states read {states}, entered {self.entered[:8]}; POS_E {pe}, POS_O {po}, targets {TE}, +{DT})")
        stk, er = await self.rd("STICKY"), await self.rd("ERROR")
        self.check(stk == 0 and er == 0, "after a clean lock: STICKY and ERROR read 0",
                   f"(STICKY 0x{stk:08X}, ERROR 0x{er:08X})")

        # 8. Force path through the registers.
        await self.disable()
        fpe, fpo = TE + 3, TE + DT - 3
        await self.wr("FORCE_POS", self.bits("FORCE_POS", force_pos_e=fpe, force_pos_o=fpo))
        self.entered = [0]
        await self.wr("CONTROL", self.bits("CONTROL", enable=1, force=1))
        await self.poll("STATUS", lambda v: self.get("STATUS", "STATE", v) not in (0, 1), 100, "leaving DIV")
        cp = (_int(self.dut.force_en), _int(self.dut.force_pos_e), _int(self.dut.force_pos_o))
        # While enabled: FORCE_POS and a change of FORCE are refused.
        _, e1 = await self.xfer(self.addr("FORCE_POS"), True, 0)
        _, e2 = await self.xfer(self.addr("CONTROL"), True, self.bits("CONTROL", enable=1, force=0))
        fp_now, c_now = await self.rd("FORCE_POS"), await self.rd("CONTROL")
        states, last = await self.states_until_lock()
        pos = await self.rd("POS")
        pe, po = self.get("POS", "POS_E", pos), self.get("POS", "POS_O", pos)
        ok = (cp == (1, fpe, fpo) and self.get("STATUS", "LOCK", last) == 1 and subseq(states, self.entered)
              and self.entered[:4] == [0, 1, 7, 5] and abs(pe - (TE - 0.5)) <= 1.5 and abs(po - pe - (DT - 0.5)) <= 1.5)
        self.check(ok, "FORCE with FORCE_POS: the controller's copy, the force path (RESET, DIV, FORCE, TRACK), "
                   "lock at the targets", f"(copy force_en {cp[0]}, {cp[1]}, {cp[2]} for {fpe}, {fpo}; states read "
                   f"{states}, entered {self.entered[:6]}; POS_E {pe}, POS_O {po})")
        ok = (e1 == 1 and e2 == 1 and self.get("FORCE_POS", "FORCE_POS_E", fp_now) == fpe
              and self.get("CONTROL", "FORCE", c_now) == 1)
        self.check(ok, "while enabled: a write to FORCE_POS and a change of FORCE refused, both unchanged",
                   f"(PSLVERR {e1}, {e2}; FORCE_POS 0x{fp_now:08X}, CONTROL 0x{c_now:08X})")

        # 9. Loss of lock on both loops; each W1C bit clears only itself.
        self.model["pd"] = 0
        await self.poll("STICKY", lambda v: self.get("STICKY", "LOL_E", v), 1500, "LOL_E after the phase detector held low")
        self.model["pd"] = None
        self.model["dd"] = 1
        await self.poll("STICKY", lambda v: self.get("STICKY", "LOL_O", v), 1500, "LOL_O after the duty detector held high")
        self.model["dd"] = None
        await self.poll("STATUS", lambda v: self.get("STATUS", "LOCK", v), 2000, "lock again after the release")
        s0 = await self.rd("STICKY")
        await self.wr("STICKY", self.bits("STICKY", lol_e=1))
        await self.settle_clear()
        s1 = await self.rd("STICKY")
        await self.wr("STICKY", 0)
        await self.settle_clear()
        s2 = await self.rd("STICKY")
        await self.wr("STICKY", self.bits("STICKY", lol_o=1))
        await self.settle_clear()
        s3 = await self.rd("STICKY")
        g = lambda v, n: self.get("STICKY", n, v)
        ok = (g(s0, "LOL_E") and g(s0, "LOL_O") and not g(s1, "LOL_E") and g(s1, "LOL_O")
              and g(s2, "LOL_O") and not g(s3, "LOL_O") and not g(s3, "LOL_E"))
        self.check(ok, "loss of lock: LOL_E and LOL_O set; a 1 written to LOL_E clears it alone, 0 clears nothing, "
                   "then LOL_O", f"(STICKY 0x{s0:02X}, 0x{s1:02X}, 0x{s2:02X}, 0x{s3:02X})")

        # 10. The error: the force path at 430, 2 below the top end, with the phase detector low
        # (the even search climbs to the top end, escapes from it, walks down the span and asks
        # beyond the bottom end, about 1360 CLK8 after DIV: cause 1, SAT_E_STICKY).
        await self.disable()
        await self.wr("FORCE_POS", self.bits("FORCE_POS", force_pos_e=430, force_pos_o=200))
        self.model["pd"] = 0
        self.model["dd"] = 1          # the odd loop walks down, away from its end
        await self.wr("CONTROL", self.bits("CONTROL", enable=1, force=1))
        await self.poll("ERROR", lambda v: self.get("ERROR", "ERR", v), 1800, "ERR after the force path at 430")
        await self.pclk(12)
        e0, s0, st0 = await self.rd("ERROR"), await self.rd("STICKY"), await self.rd("STATUS")
        await self.wr("ERROR", 0xFFFFFFFF)
        await self.settle_clear()
        e1 = await self.rd("ERROR")
        await self.wr("STICKY", self.bits("STICKY", sat_e_sticky=1))
        await self.settle_clear()
        s1 = await self.rd("STICKY")
        E = lambda v, n: self.get("ERROR", n, v)
        ok = (E(e0, "ERR") == 1 and E(e0, "ERR_CAUSE") == 1 and E(e0, "ERR_STICKY") == 1
              and E(e0, "ERR_STICKY_CAUSE") == 1 and self.get("STATUS", "STATE", st0) == 6
              and self.get("STICKY", "SAT_E_STICKY", s0) == 1)
        self.check(ok, "error through the registers: ERR, ERR_CAUSE 1, ERR_STICKY with its cause, STATE 6, SAT_E_STICKY",
                   f"(ERROR 0x{e0:08X}, STICKY 0x{s0:02X}, STATUS 0x{st0:08X})")
        ok = (E(e1, "ERR") == 1 and E(e1, "ERR_CAUSE") == 1 and E(e1, "ERR_STICKY") == 0
              and E(e1, "ERR_STICKY_CAUSE") == 0 and self.get("STICKY", "SAT_E_STICKY", s1) == 0)
        self.check(ok, "ERROR written with all ones: ERR_STICKY and its cause cleared, the live ERR and ERR_CAUSE stay; "
                   "SAT_E_STICKY cleared", f"(ERROR 0x{e1:08X}, STICKY 0x{s1:02X})")
        self.model["pd"] = None
        self.model["dd"] = None
        await self.disable()
        e2 = await self.rd("ERROR")
        self.check(e2 == 0, "ENABLE 0 clears the live error", f"(ERROR 0x{e2:08X})")

        # 11. LOW_ROOM: the only rising edge below the search's start (the restart from 0).
        self.model["te"] = 16
        await self.wr("CONTROL", self.bits("CONTROL", enable=1))
        states, last = await self.states_until_lock(1200)
        s0 = await self.rd("STICKY")
        await self.wr("STICKY", self.bits("STICKY", low_room=1))
        await self.settle_clear()
        s1 = await self.rd("STICKY")
        ok = (self.get("STATUS", "LOCK", last) == 1 and self.get("STICKY", "LOW_ROOM", s0) == 1
              and self.get("STICKY", "LOW_ROOM", s1) == 0)
        self.check(ok, "LOW_ROOM set by a lock below the search's start, cleared by its W1C bit",
                   f"(states read {states}; STICKY 0x{s0:02X} then 0x{s1:02X})")

        # 12. Soft reset: the controller reset (sticky bits included), the register block not.
        await self.disable()
        await self.wr("CONTROL", self.bits("CONTROL", enable=1))
        await self.states_until_lock(1200)
        s0 = await self.rd("STICKY")
        await self.wr("CONTROL", self.bits("CONTROL", enable=1, soft_reset=1))
        await self.pclk(30)
        st1, s1, c1 = await self.rd("STATUS"), await self.rd("STICKY"), await self.rd("CONTROL")
        fp1 = await self.rd("FORCE_POS")
        await self.wr("CONTROL", self.bits("CONTROL", enable=1))
        states, last = await self.states_until_lock(1200)
        ok = (self.get("STICKY", "LOW_ROOM", s0) == 1 and s1 == 0 and self.get("STATUS", "STATE", st1) == 0
              and self.get("STATUS", "LOCK", st1) == 0 and c1 == self.bits("CONTROL", enable=1, soft_reset=1)
              and self.get("FORCE_POS", "FORCE_POS_E", fp1) == 430 and self.get("STATUS", "LOCK", last) == 1)
        self.check(ok, "SOFT_RESET: the controller in reset (STATE 0, LOCK 0, LOW_ROOM cleared), the registers kept; "
                   "released: a new calibration locks", f"(STICKY 0x{s0:02X} -> 0x{s1:02X}, STATUS 0x{st1:08X}, "
                   f"CONTROL 0x{c1:08X}; after the release {states})")
        self.model["te"] = TE
        await self.disable()
        await self.wr("CONTROL", self.bits("CONTROL", enable=1))
        await self.states_until_lock()

        # 13. CLK8 stopped: CLK8_RUN low, every register read and written, the last status
        # held (the controller's ports as CLK8 left them).
        await self.clk8_stop()
        await self.pclk(80)
        n0, w0 = self.n_xfer, self.n_wait
        held = await self.read_all()
        # A snapshot round lasts at most 6 PCLK + 6 CLK8: the last one holds the controller's
        # ports at one of its last edges before the stop.
        n_last = 6 + 6 * self.tp // self.t8 + 2
        recent = self.hist[-n_last:]
        got = {"POS_E": self.get("POS", "POS_E", held["POS"]), "POS_O": self.get("POS", "POS_O", held["POS"]),
               "LOCK": self.get("STATUS", "LOCK", held["STATUS"]),
               "STATE": self.get("STATUS", "STATE", held["STATUS"])}
        await self.pclk(100)
        again = await self.read_all()
        keep = [r for r in regs if again[r] != held[r]]
        st = held["STATUS"]
        await self.wr("CONTROL", 0)
        await self.wr("FORCE_POS", self.bits("FORCE_POS", force_pos_e=fpe, force_pos_o=fpo))
        c2, f2 = await self.rd("CONTROL"), await self.rd("FORCE_POS")
        await self.wr("STICKY", self.bits("STICKY", lol_e=1))
        await self.pclk(100)
        s2 = await self.rd("STATUS")
        ok = (not self.get("STATUS", "CLK8_RUN", st) and got in recent and not keep and c2 == 0
              and f2 == self.bits("FORCE_POS", force_pos_e=fpe, force_pos_o=fpo)
              and self.get("STATUS", "CLR_BUSY", s2) and self.n_wait == w0)
        self.check(ok, "CLK8 stopped: CLK8_RUN 0, the controller's last status held, writes take, a clear stays "
                   "pending, no wait state", f"(STATUS 0x{st:08X}; read {got}, the controller at its last edge {recent[-1] if recent else None} "
                   f"(the read among its last {n_last}: {got in recent}); changed over "
                   f"100 PCLK {keep or 'none'}; CONTROL 0x{c2:08X}, FORCE_POS 0x{f2:08X}, STATUS 0x{s2:08X} 100 PCLK "
                   f"after the clear; {self.n_xfer - n0} transfers, {self.n_wait - w0} wait cycles)")

        # 14. CLK8 restarted: CLK8_RUN high, the clear done, the controller in RESET (ENABLE 0
        # written while stopped), then a new calibration.
        t0 = get_sim_time(unit="ps")
        self.clk8_start()
        await self.poll("STATUS", lambda v: self.get("STATUS", "CLK8_RUN", v), 60, "CLK8_RUN high after the restart")
        t_run = (get_sim_time(unit="ps") - t0) / self.t8
        await self.settle_clear(300)
        st = await self.poll("STATUS", lambda v: self.get("STATUS", "STATE", v) == 0, 100, "RESET after the restart")
        await self.wr("CONTROL", self.bits("CONTROL", enable=1))
        states, last = await self.states_until_lock()
        self.check(self.get("STATUS", "LOCK", last) == 1 and states[-1] == 5,
                   "CLK8 restarted: CLK8_RUN high, the pending clear done, RESET, then a new calibration locks",
                   f"(CLK8_RUN high {t_run:.0f} CLK8 periods after the restart; states read {states})")

        # 15 .. 18: the configuration's crossing and the clears' edge.
        await self.fresh_status()
        await self.back_to_back_force()
        await self.clear_then_set()
        await self.undone_while_stopped()

    # ---- the configuration's crossing and the clears' edge
    def edges_since(self, t):
        return [e for e in self.log8 if e[0] > t]

    async def fresh_status(self, offsets=(0, 1, 2, 3, 5)):
        """15. ENABLE 0 then 1 after lock, the second write 0 .. 5 PCLK after the first (the
        library's recalibration): every STATUS read with CTL_BUSY low that shows LOCK comes
        after the controller has passed RESET and locked again; the first read with CTL_BUSY
        low after a lone ENABLE 0 shows RESET."""
        bad, busy_seen, rows = [], 0, []
        for j in offsets:
            await self.poll("STATUS", lambda v: self.fresh(v) and self.get("STATUS", "LOCK", v), 1500,
                            "lock before the recalibration")
            t0 = get_sim_time(unit="ps")
            await self.wr("CONTROL", 0)
            await self.pclk(j)
            await self.wr("CONTROL", self.bits("CONTROL", enable=1))
            reads = []
            t_end = t0 + 1500 * self.t8
            while True:
                v = await self.rd("STATUS")
                reads.append((get_sim_time(unit="ps"), v))
                if self.fresh(v) and self.get("STATUS", "LOCK", v):
                    break
                if get_sim_time(unit="ps") > t_end:
                    bad.append(f"offset {j}: no fresh lock within 1500 CLK8")
                    break
            ed = self.edges_since(t0)
            k_rst = next((i for i, e in enumerate(ed) if e[1] == 0), None)
            k_relock = None if k_rst is None else next((i for i in range(k_rst, len(ed)) if ed[i][2] == 1), None)
            t_relock = None if k_relock is None else ed[k_relock][0]
            stale = [t for t, v in reads if self.fresh(v) and self.get("STATUS", "LOCK", v)
                     and (t_relock is None or t < t_relock)]
            busy_seen += sum(1 for _, v in reads if not self.fresh(v))
            rows.append(f"{j}: RESET {'seen' if k_rst is not None else 'never'}, {len(reads)} reads")
            if k_rst is None or stale:
                bad.append(f"offset {j}: RESET at edge {k_rst}, fresh lock read before the relock at {stale[:2]}")
        # a lone ENABLE 0: the first read with CTL_BUSY low shows RESET and no lock
        await self.wr("CONTROL", 0)
        seen = await self.poll("STATUS", self.fresh, 200, "CTL_BUSY low after ENABLE 0")
        first = seen[-1]
        if self.get("STATUS", "STATE", first) != 0 or self.get("STATUS", "LOCK", first):
            bad.append(f"ENABLE 0: the first fresh read 0x{first:08X} is not RESET without lock")
        self.check(not bad and busy_seen > 0,
                   "CTL_BUSY: after ENABLE 0 and 1 (0 to 5 PCLK apart) no read with CTL_BUSY low shows the old "
                   "lock; after ENABLE 0 the first such read shows RESET",
                   "; ".join(bad[:3]) or f"({'; '.join(rows)}; {busy_seen} reads with CTL_BUSY high)")

    async def back_to_back_force(self):
        """16. After lock on the normal calibration: ENABLE 0, FORCE_POS and ENABLE 1 with FORCE
        in three back-to-back writes. The controller passes RESET and takes the force path from
        the positions just written (its force inputs at DIV, P_E and P_O loaded there), never
        the normal search."""
        await self.wr("CONTROL", self.bits("CONTROL", enable=1))
        await self.states_until_lock()
        fpe, fpo = TE + 2, TE + DT - 2
        t0 = get_sim_time(unit="ps")
        await self.wr("CONTROL", 0)
        await self.wr("FORCE_POS", self.bits("FORCE_POS", force_pos_e=fpe, force_pos_o=fpo))
        await self.wr("CONTROL", self.bits("CONTROL", enable=1, force=1))
        states, last = await self.states_until_lock()
        ed = self.edges_since(t0)
        order = []
        for e in ed:
            if not order or order[-1] != e[1]:
                order.append(e[1])
        k_div = next((i for i, e in enumerate(ed) if e[1] == 1), None)
        at_div = None if k_div is None else (ed[k_div][4], ed[k_div][5], ed[k_div][8])
        ok = (order[:1] == [5] and 0 in order and order[order.index(0):][:4] == [0, 1, 7, 5]
              and 2 not in order and at_div == (fpe, fpo, 1) and self.get("STATUS", "LOCK", last) == 1)
        self.check(ok, "ENABLE 0, FORCE_POS and ENABLE with FORCE back to back after lock: RESET, then the force "
                   "path from the new positions", f"(states entered {order[:8]}; at DIV P_E, P_O, force_en {at_div}, "
                   f"written {fpe}, {fpo}; states read {states})")
        await self.disable()
        await self.wr("CONTROL", 0)

    async def clear_then_set(self):
        """17. A clear acts at one CLK8 edge: ERR_STICKY's W1C written so that the controller's
        clear acts (the clear round's ack, which rises at that edge) from a few edges after
        the error's edge to well before it. The error (cause 1: the phase detector held low,
        the searches from ESTART and from 0 pass the top end) is entered at a fixed delay
        after ENABLE; ERR_STICKY must read 1 after both when the error entered at or after
        the clear's edge, 0 when before."""
        tp, t8 = self.tp, self.t8
        errw = self.bits("ERROR", err_sticky=1)
        self.model["pd"] = 0

        async def trial(idle):
            await self.disable()
            await self.wr("ERROR", errw)
            await self.settle_clear()
            e0 = self.get("ERROR", "ERR_STICKY", await self.rd("ERROR"))
            t_en = get_sim_time(unit="ps")
            await self.wr("CONTROL", self.bits("CONTROL", enable=1))
            t_x = get_sim_time(unit="ps")
            t_c = None
            if idle is not None:
                await self.pclk(idle)
                t_c = get_sim_time(unit="ps")
                await self.wr("ERROR", errw)
            await self.poll("ERROR", lambda v: self.get("ERROR", "ERR", v), 3000, "ERR after the phase detector "
                            "held low")
            await self.settle_clear()
            await self.pclk(4)
            e1 = await self.rd("ERROR")
            k_err = next((e[0] for e in self.edges_since(t_en) if e[3] == 1), None)
            k_act = None if t_c is None else next((e[0] for e in self.edges_since(t_c) if e[6] == 1), None)
            return e0, e1, t_en, t_x, t_c, k_err, k_act

        # The error's delay after ENABLE, and the clear's from its write to its edge.
        _, _, t_en, t_x, _, k_err, _ = await trial(None)
        await self.disable()
        t_c = get_sim_time(unit="ps")
        await self.wr("ERROR", errw)
        await self.settle_clear()
        k_act = next((e[0] for e in self.edges_since(t_c) if e[6] == 1), None)
        if k_err is None or k_act is None:
            raise Fail("clear then set: the error or the clear's edge was not seen")
        d_err, d_act, d_x = k_err - t_en, k_act - t_c, t_x - t_en
        center = (d_err - d_act - d_x) / tp           # idle PCLK cycles that put the clear on the error
        n_after = int(-(-max(40000, 7 * t8) // tp)) + 1
        n_before = int(-(-4 * t8 // tp)) + 3
        idles = [j for j in range(int(center) - n_after, int(center) + n_before + 1) if j >= 0]
        rows, bad, after, before = [], [], 0, 0
        for j in idles:
            e0, e1, _, _, _, k_e, k_a = await trial(j)
            if k_e is None or k_a is None:
                bad.append(f"idle {j}: the error or the clear's edge not seen")
                continue
            dk = round((k_e - k_a) / t8)              # CLK8 edges from the clear's edge to the error's
            st = self.get("ERROR", "ERR_STICKY", e1)
            want = 1 if dk >= 0 else 0
            rows.append(f"{dk:+d}:{st}")
            after += dk > 0
            before += dk < 0
            if e0 != 0 or st != want or not self.get("ERROR", "ERR", e1):
                bad.append(f"error {dk:+d} CLK8 after the clear's edge: ERROR 0x{e1:08X} (ERR_STICKY want {want}; "
                           f"{e0} before the trial)")
        self.model["pd"] = None
        await self.disable()
        self.check(not bad and after >= 3 and before >= 1,
                   "a clear acts at one CLK8 edge: an error entering at or after the ERR_STICKY clear's edge keeps "
                   "ERR_STICKY, one before it is cleared", "; ".join(bad[:3]) or
                   f"({len(rows)} trials, CLK8 edges from the clear's edge to the error's : ERR_STICKY read "
                   f"{', '.join(rows)})")

    async def undone_while_stopped(self):
        """18. Writes undone while CLK8 is stopped: ENABLE 1 then 0 leaves the controller in
        RESET when CLK8 returns; ENABLE 1 (normal), 0, FORCE_POS and ENABLE 1 with FORCE
        runs only the force path from the last positions."""
        await self.disable()
        await self.wr("CONTROL", 0)
        await self.clk8_stop()
        await self.pclk(10)
        await self.wr("CONTROL", self.bits("CONTROL", enable=1))
        await self.wr("CONTROL", 0)
        c = await self.rd("CONTROL")
        t0 = get_sim_time(unit="ps")
        self.clk8_start()
        await Timer(200 * self.t8, unit="ps")
        seen = await self.poll("STATUS", self.fresh, 300, "CTL_BUSY low after the restart")
        ed = self.edges_since(t0)
        moved = [e for e in ed if e[1] != 0 or e[4] != 0 or e[5] != 0 or e[7] != 0]
        self.check(c == 0 and len(ed) >= 200 and not moved and self.get("STATUS", "STATE", seen[-1]) == 0,
                   "ENABLE written 1 then 0 while CLK8 is stopped: the controller stays in RESET when CLK8 returns "
                   "(en low, both lines at P = 0)",
                   f"(CONTROL 0x{c:08X}; {len(ed)} CLK8 edges after the restart, {len(moved)} with en high, a state "
                   f"other than RESET or a line moved{': first ' + str(moved[0]) if moved else ''})")
        fpe, fpo = TE + 4, TE + DT - 4
        await self.clk8_stop()
        await self.pclk(10)
        await self.wr("CONTROL", self.bits("CONTROL", enable=1))
        await self.wr("CONTROL", 0)
        await self.wr("FORCE_POS", self.bits("FORCE_POS", force_pos_e=fpe, force_pos_o=fpo))
        await self.wr("CONTROL", self.bits("CONTROL", enable=1, force=1))
        t0 = get_sim_time(unit="ps")
        self.clk8_start()
        states, last = await self.states_until_lock()
        ed = self.edges_since(t0)
        order = []
        for e in ed:
            if not order or order[-1] != e[1]:
                order.append(e[1])
        k_div = next((i for i, e in enumerate(ed) if e[1] == 1), None)
        at_div = None if k_div is None else (ed[k_div][4], ed[k_div][5], ed[k_div][8])
        ok = order[:4] == [0, 1, 7, 5] and at_div == (fpe, fpo, 1) and self.get("STATUS", "LOCK", last) == 1
        self.check(ok, "ENABLE 1, 0, FORCE_POS and ENABLE with FORCE while CLK8 is stopped: when it returns, only "
                   "the force path from the last positions", f"(states entered {order[:6]}; at DIV P_E, P_O, "
                   f"force_en {at_div}, written {fpe}, {fpo})")
        await self.disable()
        await self.wr("CONTROL", 0)


@cocotb.test()
async def regs(dut):
    cfg_path = os.environ.get("TADLO_REGS_CONFIG")
    if not cfg_path:
        raise RuntimeError("TADLO_REGS_CONFIG is not set (tadlo.regbench starts this module)")
    with open(cfg_path) as fh:
        cfg = json.load(fh)
    out = []
    for tp, t8 in cfg["clocks"]:
        b = Bench(dut, cfg["regs"], int(tp), int(t8), out)
        await b.run()
        await Timer(10 * int(tp), unit="ps")
    with open(cfg["results"], "w") as fh:
        json.dump({"checks": out}, fh, indent=1)
