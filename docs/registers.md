# Tadlo's registers

The controller's configuration port is an APB3 slave (PCLK, PRESETn, PSEL, PENABLE, PWRITE,
PADDR, PWDATA, PRDATA, PREADY, PSLVERR) on its own clock, PCLK. This page is the register map,
the single source of it: bench logic reads the table below and checks the RTL against it, and
the C bring-up library takes its offsets and fields from it.

## The bus

- PCLK: 100 MHz (10 ns), the rate the flow constrains. The port is a PHY's configuration bus:
  its traffic is bring-up, configuration and the polling of lock and status, a few accesses a
  microsecond at most, so nothing gains from a faster bus; 100 MHz is a common rate of a
  system's peripheral (APB) bus, from which a PHY's configuration port is usually fed, and
  the block meets it with room on ASAP7 (the controller alone closes at 600 MHz). Nothing in
  the crossings depends on the ratio of PCLK to CLK8 (they are handshakes); only the CLK8
  activity detector's threshold is counted in PCLK cycles (below).
- Data width 32 bits; PADDR is 8 bits (the system decodes PSEL from its own upper address
  bits); registers sit at word addresses 0x00 to 0x18.
- PREADY is always 1: every transfer ends in its first access cycle (no wait state), whatever
  CLK8 does. No register access waits on CLK8, and every register stays readable while CLK8
  is absent.
- PSLVERR is 1 (in the access cycle) for
  - a read or write of an address that is not in the map (0x1C to 0xFC, and any address with
    PADDR[1:0] not 0);
  - a write to a read-only register (ID, POS, STATUS);
  - a write made while CONTROL.ENABLE reads 1 that would change the force configuration: a
    write to FORCE_POS, or a write to CONTROL whose FORCE bit differs from FORCE's value.
  A transfer with PSLVERR changes nothing, and a read with PSLVERR returns 0. Both cases are
  flagged, not only one: a write that does not take, or an address that is not there, is a
  bring-up software bug, and an error response tells the software at once instead of leaving
  it to poll a value that never comes.
- Reserved bits (every bit not in the table) read 0 and ignore writes.
- PRESETn resets the register block (both its PCLK side and its CLK8 side, each through its own
  reset synchroniser). The controller has its own reset, the pin rst_n, combined with
  CONTROL.SOFT_RESET; PRESETn alone clears CONTROL.ENABLE, which holds the controller in its
  RESET state (sticky status kept).

## Register map

Access: RW read and write; RO read only (a write to a register whose every field is RO is
refused with PSLVERR; an RO field in a writable register ignores the write); W1C read, and a 1
written clears the bit in the controller (0 written does nothing). Reset values are those after
PRESETn (with the controller in reset, or its status not yet sampled: every status field 0).

| Address | Register | Bits | Field | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x00 | ID | 31:0 | ID | RO | 0x54444C01 | Identifies the block: "TDL" in ASCII and the map's version, 1 |
| 0x04 | CONTROL | 0 | ENABLE | RW | 0 | 1 runs the controller (a calibration from its RESET state); 0 holds it in RESET: both lines at P = 0, live flags clear, sticky status kept |
| 0x04 | CONTROL | 1 | SOFT_RESET | RW | 0 | 1 holds the controller in reset as the pin rst_n low does (every flop, sticky status included); 0 releases it; the pin reset and this bit are combined |
| 0x04 | CONTROL | 2 | FORCE | RW | 0 | 1: the next calibration takes the force path from FORCE_POS's positions (linear searches from there, below: "What a force start does"); 0: the normal calibration. Changes only in a write made while ENABLE reads 0 (including the write that sets ENABLE) |
| 0x08 | FORCE_POS | 8:0 | FORCE_POS_E | RW | 0 | Even line's start position in the force path, 0 to 432 (the controller clamps a larger value to 432); any of them is a legal start but for the odd start excepted below ("What a force start does"). Writable only while ENABLE reads 0 |
| 0x08 | FORCE_POS | 24:16 | FORCE_POS_O | RW | 0 | Odd line's start position in the force path, 0 to 432, as FORCE_POS_E |
| 0x0C | POS | 8:0 | POS_E | RO | 0 | Even line's position P_E (its code: coarse taps and mixer units follow from it, architecture page "Line codes") |
| 0x0C | POS | 24:16 | POS_O | RO | 0 | Odd line's applied position (the position on its code registers) |
| 0x10 | STATUS | 0 | LOCK | RO | 0 | Both loops locked (LOCK_E and LOCK_O) |
| 0x10 | STATUS | 1 | LOCK_E | RO | 0 | Even loop locked (live) |
| 0x10 | STATUS | 2 | LOCK_O | RO | 0 | Odd loop locked (live) |
| 0x10 | STATUS | 3 | SAT_E | RO | 0 | Even loop's last request clipped at an end of the line (live) |
| 0x10 | STATUS | 4 | SAT_O | RO | 0 | Odd loop's last request clipped at an end of the line (live) |
| 0x10 | STATUS | 10:8 | STATE | RO | 0 | Sequencer state: 0 RESET, 1 DIV, 2 EVEN, 3 XFER, 4 ODD, 5 TRACK, 6 ERROR, 7 FORCE |
| 0x10 | STATUS | 16 | CLK8_RUN | RO | 0 | 1 while CLK8 runs: a change of CLK8's activity toggle seen within the last 64 PCLK cycles; 0 after reset until CLK8 has run, and 64 PCLK cycles after CLK8 stops. While it reads 0 every other status field holds its last sampled value |
| 0x10 | STATUS | 17 | CLR_BUSY | RO | 0 | 1 from a write of 1 to a W1C bit until that clear has acted in the controller and a status sample taken after it has arrived; a clear asked while CLK8 is stopped stays busy until CLK8 runs |
| 0x10 | STATUS | 18 | CTL_BUSY | RO | 0 | 1 from a write to CONTROL or FORCE_POS until the controller has acted on the configuration it leaves (ENABLE, FORCE, FORCE_POS) and a status sample taken after that has arrived; a write made while CLK8 is stopped stays busy until CLK8 runs. While it reads 1 the other status fields may come from a sample taken before the write |
| 0x14 | STICKY | 0 | LOL_E | W1C | 0 | Even loop lost lock (sticky; clears the controller's lol_e) |
| 0x14 | STICKY | 1 | LOL_O | W1C | 0 | Odd loop lost lock (sticky; clears lol_o) |
| 0x14 | STICKY | 2 | SAT_E_STICKY | W1C | 0 | An even request was clipped at an end since the last clear |
| 0x14 | STICKY | 3 | SAT_O_STICKY | W1C | 0 | An odd request was clipped at an end since the last clear |
| 0x14 | STICKY | 4 | LOW_ROOM | W1C | 0 | The even lock was made by the search restarted from P = 0 (no rising edge at or above the search's start): less room below the lock for drift |
| 0x18 | ERROR | 0 | ERR | RO | 0 | The controller is in ERROR (live; cleared by ENABLE low or a reset) |
| 0x18 | ERROR | 2:1 | ERR_CAUSE | RO | 0 | Live cause: 1 the even search beyond an end (no rising input edge in the span, or a stuck detector), 2 the odd search beyond an end (the duty's 50% point beyond the span), 3 no lock within the time-out |
| 0x18 | ERROR | 8 | ERR_STICKY | W1C | 0 | An error was entered since the last clear (sticky; a 1 written clears it with its cause) |
| 0x18 | ERROR | 10:9 | ERR_STICKY_CAUSE | RO | 0 | The cause of the last error entered, coded as ERR_CAUSE; cleared with ERR_STICKY |

## How the fields follow the controller

- The controller runs on CLK8 (the input clock / 8: 400 to 600 MHz). POS, STATUS (but
  CLK8_RUN, CLR_BUSY and CTL_BUSY), STICKY and ERROR are one snapshot of the controller's ports, all taken
  at the same CLK8 edge and passed to PCLK by a handshake; the register block asks for a new
  one as soon as the last has arrived (a four-phase handshake: at most 6 PCLK and 6 CLK8
  cycles a round), so a read returns the controller's state of at most about 9 PCLK and 6 CLK8
  cycles before (about 105 ns at 100 MHz and 400 MHz). A live
  flag that is set and cleared between two snapshots is not seen; its sticky copy is.
- A 1 written to a W1C bit asks the controller for that clear; the request is passed by a
  handshake and held in the CLK8 domain for at least four CLK8 periods (the controller's
  synchroniser needs two). A clear asked while another is in flight joins the next round. The
  controller acts on a clear at one CLK8 edge, the one where its synchronised copy rises,
  however long the request is held: a set at that edge wins over the clear (so a flag whose
  cause persists reads 1 again after the clear), a set at any later edge is kept, and only a
  set at an earlier edge is cleared.
- CONTROL (ENABLE, FORCE) and FORCE_POS reach the controller by rounds of a handshake (two
  flops each way): every accepted write to CONTROL or FORCE_POS asks a round, a write made
  while one is in flight asks the next, and each round copies FORCE and FORCE_POS as they are
  when it starts, so the last round carries the last values written. The controller's enable
  is a level passed by two flops: 1 only while ENABLE reads 1 and no change of ENABLE, FORCE
  or FORCE_POS has been written since the last round started. The controller therefore acts
  on the last values written, and never on one already undone: ENABLE written 1 and then 0
  while CLK8 is stopped leaves the controller in RESET when CLK8 returns, and a write of
  ENABLE 0 followed at once by ENABLE 1 holds the enable low for at least one CLK8 edge, so
  the controller passes through RESET and calibrates again with the configuration of the
  second write. FORCE and FORCE_POS are read by the controller when it leaves RESET, from the
  copy of the round that raised the enable, and cannot change while ENABLE reads 1 (the bus
  refuses it).
- CTL_BUSY reads 1 from an accepted write to CONTROL or FORCE_POS until the controller has
  acted on the last such write and a status sample taken after that has arrived (the same
  rule as CLR_BUSY's for a clear). A STATUS read with CTL_BUSY = 0 is therefore a sample of
  the controller after the last configuration write, and POS, STICKY and ERROR read after it
  are at least as recent; with CTL_BUSY = 1 every status field may come from before the
  write (LOCK from the calibration that a disable ended, for one). A write made while CLK8
  is stopped keeps CTL_BUSY at 1 until CLK8 runs.
- SOFT_RESET asserts the controller's reset at once (asynchronously, through its own reset
  synchroniser) and its release takes effect at the second CLK8 edge after it, as rst_n's.
- CLK8_RUN: the CLK8 domain toggles a bit every 16 CLK8 edges; the PCLK domain synchronises it
  and counts PCLK cycles since its last change. CLK8_RUN is 0 after 64 PCLK cycles (640 ns at
  100 MHz) without a change, so a CLK8 below 16 / 64 of PCLK (25 MHz at 100 MHz) reads as not
  running; at 400 to 600 MHz the toggle changes every 2.7 to 4 PCLK cycles.

## What a force start does

With CONTROL.FORCE = 1 the calibration loads FORCE_POS_E and FORCE_POS_O into the lines when it
leaves RESET (STATE 1, DIV) and both loops search linearly from there, one fine step a
decision (STATE 7, FORCE); then both track (STATE 5, TRACK, LOCK = 1). Any start from 0 to
432 is legal, except an odd start inside the duty detector's dead zone (the duty detector's
page, Limits), which is not handled: where CKOUT stands still (FORCE_POS_O = FORCE_POS_E, for
one) or its pulses are too narrow for the detector's latch stages, the duty decisions are
arbitrary, and the odd loop can take a reversal there for its lock:

- The even line searches for a rising input edge in the direction its phase detector first
  asks. Where it reaches an end of the line still asking beyond it, it turns once and searches
  the other way from its start; so it locks at the nearest rising edge on the first side, else
  the nearest on the other. A line with no rising edge in its span ends in ERROR with
  ERR_CAUSE 1 (after walking the span: up to about 2650 CLK8 cycles by the controller's
  bound; the longest in bench logic's force sweep was 1889).
- The odd line follows the 50% point of CKOUT's duty while the even line searches, and locks
  at it once the even line has locked; it turns at an end of the line as the even line does.
- Where the odd line finds no 50% point within its span from the even lock that the start led
  to, the calibration does not end in error: it starts again as the normal calibration (STATE
  reads 1, DIV, again, then 2, 3, 4, 5 as from ENABLE with FORCE = 0) and locks where the normal
  calibration does; ERR_CAUSE 2 stands only where that one has no lock either.
- A start a few fine steps from the lock positions (a preset from an earlier calibration)
  locks within a few dozen CLK8 cycles of the controller's reset release; a start far from them
  takes longer, up to a few thousand CLK8 cycles for a start at the far end of both lines (the
  controller's page, "The lock times", gives the figures and their runs). The
  controller's time-out in the force path is 7956 CLK8 cycles (13.3 us at 600 MHz) from the
  start of the calibration, sized from the longest linear search; the normal calibration it
  falls back to counts its own 216 afresh.

## Bring-up sequence

1. After PRESETn: read ID (0x54444C01). CLK8_RUN tells whether the input clock reaches the
   controller (CLK8 runs while the DLL's input clock runs).
2. Optionally write FORCE_POS and set CONTROL.FORCE (with ENABLE 0).
3. Write CONTROL.ENABLE = 1 (with FORCE as chosen).
4. Poll STATUS, taking a read only when CTL_BUSY = 0, until LOCK = 1 with CLK8_RUN = 1, or
   ERROR.ERR = 1 (ERR_CAUSE says why; read after that STATUS read), or a time-out of the
   software's own. The controller's own time-out is 216 CLK8 cycles from the start of the
   calibration (ERR_CAUSE 3); 7956 in the force path ("What a force start does"). LOCK read
   with CLK8_RUN = 0 is the last sample taken before the input clock stopped, not a lock.
5. Read POS for both lines' codes; read STICKY and ERROR, and write 1s to clear them.
6. To recalibrate: ENABLE = 0, then 1, then step 4 (the reads with CTL_BUSY = 1 that still
   show the old lock are passed over). To reset the controller: SOFT_RESET = 1, then 0.
