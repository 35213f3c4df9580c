"""Self-checking cocotb bench of ibrim_ctrl (Icarus).

The discrete-time model (ibrim.model.Loop) closes the loop around the RTL. At every falling edge
of clk_ref the bench reads the logic's outputs (band, ratio, icp, trim, ring_en, pump_en, cap_iso,
free_run, vc_preset), steps the model by one reference cycle, drives EARLY, and toggles DIV32 at
the times that the model's output edge rate gives (f_out / 32), at 1 ps resolution, until the
next falling edge. It records the time of every rising DIV32 edge, so the count of a band-search
window can be computed edge by edge. Every case has a bound in reference cycles and checks what
it claims; a case collects all its misses and fails with the list.

Plant of the bench (its own choices, not measured figures): ring band tables of the ring bench at
tt, -40 C and 125 C; a noiseless sampler unless a case states its noise (then from a fixed seed
per case); PFD and pump offsets e_pfd, and their drift, as each case states; VCTRL under
vc_preset moving to the preset with one time constant (PresetLoop: ibrim.plant.PRESET_TAU_S, the
lpf bench's slowest settling). A case that stops clk_ref drives DIV32 itself meanwhile (ref_stop).
"""
import math
import os
import sys
from bisect import bisect_right
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(os.environ.get("IBRIM_ROOT", Path(__file__).resolve().parents[1]))
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ibrim import model as m  # noqa: E402
from ibrim import plant as pl  # noqa: E402

PS = 1e-12
T_REF_PS = 10000
COLD = m.read_ring_table(ROOT / "tests/cases/ring_tt_temp_-40.txt")
HOT = m.read_ring_table(ROOT / "tests/cases/ring_tt_temp_125.txt")

# states of the sequencer (status register [7:4])
S_RESET, S_BAND, S_SETTLE, S_TRIM, S_LOCKDET, S_LOCKED, S_STANDBY, S_FAIL, S_PREP, S_PRESET = \
    range(10)
# register addresses
(A_CTRL, A_BAND, A_RATIO, A_ICP, A_TRIM, A_STATUS, A_BAND_FOUND, A_TRIM_FOUND, A_COUNT,
 A_TRIM_NOW, A_LOL_COUNT, A_FAIL_CAUSE, A_EVENTS) = range(13)
# causes of a failure (FAIL_CAUSE)
F_NONE, F_BAND, F_TRIM, F_TIMEOUT, F_LOL, F_STATE = range(6)
ICP_FOR_RATIO = {0: 2, 1: 3, 2: 2}     # the logic's table (ICP_TABLE, chosen with the model bench)
ICP_BAND0_FOR_RATIO = {0: 5, 1: 7, 2: 5}   # on band 0000 with the loop closed (ICP_BAND0)


def icp_expected(ratio_code, band):
    """The pump code that the logic should put on the icp pins with the loop closed on band."""
    return (ICP_BAND0_FOR_RATIO if band == 0 else ICP_FOR_RATIO)[ratio_code]
RATIO_CODE = {6: 0, 8: 1, 10: 2}

# the logic's timing, as its header states it (reference cycles); the rules' constants read from
# the RTL's localparams, so that a bound derived from them follows the design
_K = {name: int(v) for name, v in
      m._LOCALPARAM.findall((ROOT / "rtl" / "ibrim_ctrl.sv").read_text())}
BS_WAIT, BS_WIN = 8, 128
BS_DEC = 1                # the band decision reads the window's count a cycle later
WINDOW = BS_WAIT + BS_WIN + 1 + BS_DEC     # cycles of one band-search trial (138)
BG_PER = 32
PROBE_PER = _K["PROBE_PER"]   # the hold: updates voting s between probes (16)
WALK_LOL = _K["WALK_LOL"]     # codes walked in a row that are loss of lock (4)
RECAL_MAX = _K["RECAL_MAX"]   # lol recalibrations before FAIL (3)
LD_MAX = _K["LD_MAX"]         # the lock detector's time-out (512)
PROBE_CYC = (PROBE_PER + 1) * BG_PER   # a probe's period in the hold, noiseless (544)
assert (BS_WAIT, BS_WIN, BS_DEC, BG_PER) == (_K["BS_WAIT"], _K["BS_WIN"], _K["BS_DEC"],
                                             _K["BG_PER"]), "the RTL's timing moved"
PREP_CYC = 24             # PUMP_PREP: cycles of pump_en before ring_en rises
PREP = PREP_CYC + 1       # cycles of PUMP_PREP in the state register
PRESET_CYC = _K["PRESET_CYC"]   # PRESET_WAIT: the ring parked, VCTRL settling on its preset
REFWD_DIV = _K["REFWD_DIV"]     # the lost-reference watchdog's toggle: every REFWD_DIV cycles
REFWD_MAX = _K["REFWD_MAX"]     # div32 edges with no toggle that are a lost reference
assert PREP_CYC == _K["PREP_CYC"], "the RTL's prep moved"


def sequence_expected():
    """The cold lock's sequence in cycles from rst_n's release: ibrim.model.sequence_cycles and,
    where that does not count it yet, PRESET_WAIT's PRESET_CYC cycles."""
    k = m.read_rtl_constants(ROOT / "rtl" / "ibrim_ctrl.sv")
    extra = 0 if "PRESET_CYC" in m.RTL_CONSTANTS else PRESET_CYC
    return m.sequence_cycles(k) + extra

COLD_LOCK_BOUND = 1500    # cycles: 15 us, the cold-lock limit of the specification
RELOCK_BOUND = 100        # cycles: 1 us after wake
FAIL_BOUND = 900          # cycles from the start of a calibration to cal_fail (band search)
CASE_TIMEOUT_US = 400     # simulated time (= 40000 reference cycles) per case


_running = []   # clock and plant tasks of the present run of a case


def signed5(x):
    return x - 32 if x & 0x10 else x


class PresetLoop(m.Loop):
    """ibrim.model.Loop with the preset's time constant: while vc_preset is high VCTRL moves
    toward the preset by 1 - exp(-T_ref / tau) of its distance a reference cycle (tau
    ibrim.plant.PRESET_TAU_S, the lpf bench's slowest settling), in place of reaching it at once;
    the ring of that cycle runs at the VCTRL of the cycle's start."""

    def __init__(self, *args, preset_tau=pl.PRESET_TAU_S, **kw):
        super().__init__(*args, **kw)
        self.k_pre = 1.0 - math.exp(-self.t_ref / preset_tau)

    def step(self, ctl):
        if not ctl.vc_preset:
            return super().step(ctl)
        v0 = self.v
        cy = super().step(replace(ctl, vc_preset=0, pump_en=0, cap_iso=0))
        self.v = self.table.clamp(v0 + (self.v_preset - v0) * self.k_pre)
        return cy


class Bench:
    def __init__(self, dut, table, *, e_pfd=0.0, s_off=0.0, noise=0.0, seed=1,
                 droop=m.DROOP, drift=0.0, early_force=None, v0=m.V_PRESET):
        self.dut = dut
        self.loop = PresetLoop(table, e_pfd=e_pfd, sampler_offset=s_off, noise_rms=noise,
                               seed=seed, droop=droop, drift=drift, v0=v0)
        # None, or cycle -> EARLY driven in place of the model's (None from it: the model's)
        self.early_force = early_force
        self.cycle = 0
        self.trace = []
        self.div_x = 0.0          # share of the present DIV32 half period gone
        self.div_level = 0
        self.rise_ps = []         # times (ps) of the rising DIV32 edges
        self.fall_ps = {}         # cycle -> time (ps) of its falling clk_ref edge
        self.errors = []

    # ---- checks
    def check(self, cond, what):
        if not cond:
            self.errors.append(f"cycle {self.cycle}: {what}")
            self.dut._log.error("MISS at cycle %d: %s", self.cycle, what)
        return cond

    def done(self):
        assert not self.errors, "; ".join(self.errors)

    # ---- start, reset, plant
    async def start(self, standby=0):
        """A fresh run: stops the clock and plant of the case's previous run, resets the logic
        for three cycles and releases rst_n; registers are written from the fourth cycle on
        (the logic's reset release takes two cycles). ``standby``: the standby pin through the
        reset."""
        d = self.dut
        while _running:
            _running.pop().cancel()
        d.rst_n.value = 0
        self.reset_clk_en = []    # clk_en at the falling edges while rst_n is low (after the first)
        d.div32.value = 0
        d.early.value = 0
        d.standby.value = standby
        d.reg_we.value = 0
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        self.clock = Clock(d.clk_ref, T_REF_PS, unit="ps").start()
        _running.append(self.clock)
        for i in range(3):
            await FallingEdge(d.clk_ref)
            if i > 0:
                self.reset_clk_en.append(str(d.clk_en.value))
        d.rst_n.value = 1
        _running.append(cocotb.start_soon(self._plant()))
        for _ in range(3):
            await FallingEdge(d.clk_ref)

    def outputs(self):
        d = self.dut
        return m.Controls(band=int(d.band.value), ratio=int(d.ratio.value),
                          icp=int(d.icp.value), trim=signed5(int(d.trim.value)),
                          ring_en=int(d.ring_en.value), pump_en=int(d.pump_en.value),
                          cap_iso=int(d.cap_iso.value), free_run=int(d.free_run.value),
                          vc_preset=int(d.vc_preset.value))

    async def _plant(self):
        d = self.dut
        while True:
            await FallingEdge(d.clk_ref)
            self.cycle += 1
            t_fall = int(get_sim_time(unit="ps"))
            self.fall_ps[self.cycle] = t_fall
            c = self.outputs()
            cy = self.loop.step(c)
            forced = None if self.early_force is None else self.early_force(self.cycle)
            early = cy.early if forced is None else forced
            d.early.value = early
            self.trace.append(dict(cycle=self.cycle, e=cy.e, early=early, v=cy.v, c=c,
                                   state=int(d.state.value), lock=int(d.lock.value),
                                   clk_en=int(d.clk_en.value),
                                   lol=int(d.lol.value), cal_fail=int(d.cal_fail.value),
                                   e_pfd=self.loop.e_pfd))
            # DIV32 toggles until the next falling edge
            rate = 2.0 * self.loop.div32_rate(cy.f_out) * PS      # half periods per ps
            if rate <= 0:
                continue
            times = []
            j = 1
            while True:
                t = (j - self.div_x) / rate
                if t >= T_REF_PS:
                    break
                times.append(t)
                j += 1
            self.div_x = (self.div_x + rate * T_REF_PS) % 1.0
            now = 0
            for t in times:
                tp = min(max(int(round(t)), now + 1, 1), T_REF_PS - 1)
                if tp == T_REF_PS // 2:      # not on the rising edge of clk_ref
                    tp += 1
                if tp <= now or tp >= T_REF_PS:
                    continue
                await Timer(tp - now, unit="ps")
                now = tp
                self.div_level ^= 1
                d.div32.value = self.div_level
                if self.div_level:
                    self.rise_ps.append(t_fall + tp)

    # ---- bus
    async def write(self, addr, data):
        d = self.dut
        await FallingEdge(d.clk_ref)
        d.reg_addr.value = addr
        d.reg_wdata.value = data
        d.reg_we.value = 1
        await FallingEdge(d.clk_ref)
        d.reg_we.value = 0
        d.reg_wdata.value = 0

    async def read(self, addr):
        d = self.dut
        await FallingEdge(d.clk_ref)
        d.reg_addr.value = addr
        await Timer(1, unit="ps")
        return int(d.reg_rdata.value)

    async def cycles(self, n):
        for _ in range(n):
            await FallingEdge(self.dut.clk_ref)

    async def wait_for(self, pred, bound):
        """Cycles until pred() holds (checked at falling edges), or None after ``bound``."""
        for i in range(bound + 1):
            if pred():
                return i
            await FallingEdge(self.dut.clk_ref)
        return None

    # ---- what the model expects
    def expected_bands(self, n):
        """Bands whose preset-point count lies within one edge of the nearest to the target."""
        tgt = m.count_target(n)
        c = [m.preset_count(self.loop.table, b, scale=self.loop.ring_scale) for b in range(16)]
        best = min(abs(x - tgt) for x in c)
        return {b for b in range(16) if abs(c[b] - tgt) <= best + 1.0}, c

    def expected_trim(self):
        return m.trim_for(self.loop.e_pfd, self.loop.sampler_offset)

    def errors_before(self, cycle, count):
        es = [t["e"] for t in self.trace if t["cycle"] <= cycle and t["e"] is not None]
        return es[-count:]

    def seen_since(self, cycle, key):
        return [t for t in self.trace if t["cycle"] >= cycle and key(t)]

    def since(self, cycle):
        return [t for t in self.trace if t["cycle"] >= cycle]

    # ---- the band search's windows, edge by edge
    def trial_start(self, band, after):
        """First cycle (at or after ``after``) of the band search's trial of ``band``: the first
        cycle whose pins show that band with the ring running free."""
        prev = None
        for x in self.trace:
            if x["cycle"] < after:
                prev = x
                continue
            c = x["c"]
            if c.free_run and c.ring_en and c.band == band and not (
                    prev is not None and prev["c"].free_run and prev["c"].ring_en
                    and prev["c"].band == band):
                return x["cycle"]
            prev = x
        return None

    def window_count(self, c1, length=BS_WIN):
        """Rising DIV32 edges in the window of a trial whose band reached the pins at cycle c1.

        By the logic's header: the trial's band is set at a rising clk_ref edge R0 and reaches the
        pins at R0 + 1 (the bench reads them at the falling edge after it, cycle c1); the counter
        is sampled when the trial's timer reads BS_WAIT and BS_WAIT + BS_WIN, at the rising edges
        R0 + BS_WAIT + 1 and R0 + BS_WAIT + BS_WIN + 1, and each sample is the edge count that
        the two synchroniser flops passed two rising edges before. So the window holds the rising
        DIV32 edges in (t(R0) + (BS_WAIT - 1) T, t(R0) + (BS_WAIT - 1 + length) T], with
        t(R0) = t(c1) - 1.5 T."""
        t_r0 = self.fall_ps[c1] - 3 * T_REF_PS // 2
        lo = t_r0 + (BS_WAIT - 1) * T_REF_PS
        hi = lo + length * T_REF_PS
        return bisect_right(self.rise_ps, hi) - bisect_right(self.rise_ps, lo)


def lock_now(b):
    return int(b.dut.lock.value) == 1


def first_cycle(b, after, key):
    """The first recorded cycle at or after ``after`` whose record satisfies ``key``."""
    for x in b.trace:
        if x["cycle"] >= after and key(x):
            return x["cycle"]
    return None


def check_prep(b, label, after, preset):
    """The pump's prep, the first from cycle ``after`` on, as the logic's header gives it. The
    bench reads the state and the pins at each falling edge, and the pins are flops of the state
    a rising edge before: at the first cycle c_prep that reads PUMP_PREP the pins still hold the
    state before it; from c_prep + 1 ring_en and cap_iso are low (the ring parked, the capacitor
    joined), pump_en rises at c_prep + 2, and ring_en at c_prep + 2 + PREP_CYC, with vc_preset
    and free_run high through the prep after a band search (``preset`` True) and low on a wake
    and with the band override;
    the state reads PUMP_PREP for PREP_CYC + 1 cycles. Returns (c_prep, the cycle where ring_en
    rose), or None."""
    c_prep = first_cycle(b, after, lambda x: x["state"] == S_PREP)
    if not b.check(c_prep is not None, f"{label}: no PUMP_PREP state recorded"):
        return None
    c_pen = first_cycle(b, c_prep + 1, lambda x: x["c"].pump_en)
    c_en = first_cycle(b, c_prep + 1, lambda x: x["c"].ring_en)
    if not b.check(None not in (c_pen, c_en),
                   f"{label}: pump_en high {c_pen}, ring_en high {c_en} after the prep's "
                   f"first cycle {c_prep}: an edge of the prep is missing"):
        return None
    b.check(c_pen == c_prep + 2, f"{label}: pump_en rose at cycle {c_pen}, the prep began at "
            f"{c_prep}: not two cycles after it")
    b.check(c_en == c_pen + PREP_CYC, f"{label}: ring_en rose {c_en - c_pen} cycles after "
            f"pump_en, not {PREP_CYC}")
    prep = [x for x in b.trace if c_prep + 1 <= x["cycle"] < c_en]
    b.check(all(not x["c"].ring_en and not x["c"].cap_iso for x in prep),
            f"{label}: ring_en high or cap_iso high inside the prep")
    b.check(all(x["c"].pump_en for x in prep if x["cycle"] >= c_pen),
            f"{label}: pump_en fell inside the prep")
    want = 1 if preset else 0
    b.check(all(x["c"].vc_preset == want and x["c"].free_run == want for x in prep),
            f"{label}: vc_preset and free_run not {want} through the prep")
    at_en = [x for x in b.trace if x["cycle"] == c_en]
    b.check(bool(at_en) and not at_en[0]["c"].vc_preset and not at_en[0]["c"].free_run
            and at_en[0]["c"].pump_en and not at_en[0]["c"].cap_iso,
            f"{label}: vc_preset, free_run or cap_iso high, or pump_en low, when ring_en rose")
    states = [x["state"] for x in b.trace if c_prep <= x["cycle"] <= c_prep + PREP_CYC + 1]
    b.check(states == [S_PREP] * (PREP_CYC + 1) + [states[-1]] and states[-1] != S_PREP,
            f"{label}: the state read PUMP_PREP ({S_PREP}) for "
            f"{sum(1 for x in states if x == S_PREP)} cycles, not {PREP_CYC + 1}")
    return c_prep, c_en


def check_clk_en_lock(b, label, t0, t_end):
    """clk_en over a calibration from cycle t0 to t_end: low in every state before lock (reset,
    band search, prep, settle, trim, lock detection) and high from the cycle after lock rose on,
    while lock holds. Returns the cycle at which lock rose (None if it did not)."""
    c_lock = first_cycle(b, t0, lambda x: x["lock"] == 1)
    if not b.check(c_lock is not None and c_lock <= t_end, f"{label}: no lock for clk_en"):
        return None
    early_on = [x["cycle"] for x in b.trace if t0 <= x["cycle"] <= c_lock and x["clk_en"]]
    b.check(not early_on, f"{label}: clk_en high before lock (cycles {early_on[:3]}, lock at "
            f"{c_lock}), states {sorted({x['state'] for x in b.trace if x['cycle'] in early_on})}")
    held = [x for x in b.trace if c_lock + 1 <= x["cycle"] <= t_end]
    off = [x["cycle"] for x in held if x["lock"] and not x["clk_en"]]
    b.check(bool(held) and not off, f"{label}: clk_en low while locked from the cycle after "
            f"lock rose at {c_lock} (cycles {off[:3]})")
    on_unlocked = [x["cycle"] for x in held if x["clk_en"] and not x["lock"]]
    b.check(not on_unlocked, f"{label}: clk_en high with lock low (cycles {on_unlocked[:3]})")
    return c_lock


def state_entries(b, t0):
    return [(x["cycle"] - t0, x["state"]) for i, x in enumerate(b.trace)
            if x["cycle"] > t0 and i > 0 and x["state"] != b.trace[i - 1]["state"]]


async def check_count(b, label, band, t0):
    """COUNT against the chosen band's window, edge by edge; returns (COUNT, 128-cycle count,
    127-cycle count)."""
    cnt = await b.read(A_COUNT)
    c1 = b.trial_start(band, t0)
    if not b.check(c1 is not None, f"{label}: no trial of band {band} found in the band search"):
        return cnt, None, None
    exact = b.window_count(c1)
    short = b.window_count(c1, BS_WIN - 1)
    b.check(cnt == exact, f"{label}: COUNT {cnt}, the window of band {band} (trial from cycle "
            f"{c1}) held {exact} rising DIV32 edges ({short} in its first 127 cycles)")
    return cnt, exact, short


async def check_cold_lock(b, n, label, t0=None, lol_set=False, icp_ovr=None):
    """From a calibration's start (cycle t0, default now): lock within the bound, band and trim
    as the model expects, the realignment error at lock within one trim step of the sampler's
    offset, COUNT equal to the chosen band's window count edge by edge, the registers as the
    pins. ``lol_set``: lol is expected set (sticky, from a loss of lock before); ``icp_ovr``: the
    ICP register's code in effect in place of the table's."""
    t0 = b.cycle if t0 is None else t0
    k = await b.wait_for(lambda: lock_now(b), COLD_LOCK_BOUND - (b.cycle - t0))
    if not b.check(k is not None, f"{label}: no lock within {COLD_LOCK_BOUND} cycles"):
        return None
    t_lock = b.cycle - t0
    band = int(b.dut.band.value)
    trim = signed5(int(b.dut.trim.value))
    ok_bands, counts = b.expected_bands(n)
    t_exp = b.expected_trim()
    b.dut._log.info("%s: lock after %d cycles; band %d (model: %s), trim %d (model: %d); "
                    "state entries (cycle, state) %s", label, t_lock, band,
                    sorted(ok_bands), trim, t_exp, state_entries(b, t0))
    b.check(band in ok_bands, f"{label}: band {band}, model expects one of {sorted(ok_bands)} "
            f"(preset counts {[round(x, 2) for x in counts]}, target {m.count_target(n)})")
    b.check(abs(trim - t_exp) <= 1, f"{label}: trim {trim}, model expects {t_exp} +- 1")
    es = b.errors_before(b.cycle, 16)
    if b.check(len(es) == 16, f"{label}: fewer than 16 realigned cycles before lock"):
        mean_e = sum(es) / len(es)
        b.dut._log.info("%s: mean realignment error over the 16 cycles before lock %.2f ps",
                        label, mean_e / PS)
        b.check(abs(mean_e - b.loop.sampler_offset) <= m.TRIM_STEP,
                f"{label}: mean error at lock {mean_e / PS:.2f} ps, more than one trim step "
                f"from the sampler offset {b.loop.sampler_offset / PS:.1f} ps")
    found_b = await b.read(A_BAND_FOUND)
    found_t = signed5(await b.read(A_TRIM_FOUND))
    b.check(found_b == band, f"{label}: BAND_FOUND {found_b} != band pins {band}")
    b.check(abs(found_t - t_exp) <= 1, f"{label}: TRIM_FOUND {found_t}, model expects "
            f"{t_exp} +- 1")
    now_t = signed5(await b.read(A_TRIM_NOW))
    b.check(now_t == signed5(int(b.dut.trim.value)),
            f"{label}: TRIM_NOW {now_t} != trim pins {signed5(int(b.dut.trim.value))}")
    cnt, exact, short = await check_count(b, label, band, t0)
    b.check(abs(cnt - counts[band]) <= 1.0,
            f"{label}: COUNT {cnt}, model's preset count of band {band} is {counts[band]:.2f}")
    b.dut._log.info("%s: COUNT %d, window count %s (127 cycles: %s)", label, cnt, exact, short)
    st = await b.read(A_STATUS)
    want = (S_LOCKED << 4) | 0b1001 | (0b0010 if lol_set else 0)
    b.check(st == want, f"{label}: STATUS {st:#04x}, expected locked {want:#04x}")
    b.check(int(b.dut.ratio.value) == RATIO_CODE[n], f"{label}: ratio pins")
    icp_want = icp_expected(RATIO_CODE[n], band) if icp_ovr is None else icp_ovr
    b.check(int(b.dut.icp.value) == icp_want, f"{label}: icp pins {int(b.dut.icp.value)}, "
            f"expected {icp_want}")
    return t_lock


async def cold_lock_case(dut, n, runs):
    times = []
    for table, e_pfd, s_off, seed, temp in runs:
        b = Bench(dut, table, e_pfd=e_pfd, s_off=s_off, seed=seed)
        await b.start()
        if n != 10:
            await b.write(A_RATIO, RATIO_CODE[n])
        t = await check_cold_lock(b, n, f"N = {n}, {temp} C", t0=0)   # from rst_n's release
        # lock holds for a while: no lol, no spurious recalibration
        if t is not None:
            t1 = b.cycle
            await b.cycles(600)
            b.check(not b.seen_since(t1, lambda x: x["lock"] == 0 or x["lol"] == 1),
                    f"N = {n}, {temp} C: lock fell or lol rose within 600 cycles of lock")
            check_clk_en_lock(b, f"N = {n}, {temp} C", 1, b.cycle - 1)
        times.append(t)
        dut._log.info("N = %d, %s C: cold lock in %s reference cycles", n, temp, t)
        b.done()
    return times


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def cold_lock_n6(dut):
    """Cold lock at N = 6 (-40 C and 125 C tables), noiseless sampler."""
    await cold_lock_case(dut, 6, [(COLD, 36 * PS, 0.0, 61, -40), (HOT, -21 * PS, 0.0, 62, 125)])


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def cold_lock_n8(dut):
    """Cold lock at N = 8 (-40 C and 125 C tables), noiseless sampler."""
    await cold_lock_case(dut, 8, [(COLD, -22 * PS, 0.0, 81, -40), (HOT, 51 * PS, 2 * PS, 82, 125)])


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def cold_lock_n10(dut):
    """Cold lock at N = 10 (-40 C and 125 C tables), noiseless sampler."""
    await cold_lock_case(dut, 10, [(COLD, 12 * PS, 3 * PS, 101, -40),
                                   (HOT, -64 * PS, 0.0, 102, 125)])


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def standby_wake(dut):
    """100 us of standby at N = 10, then wake: relock within 100 cycles with no band search,
    band and trim held, the background trim dithering again; standby during a band search wakes
    to a full calibration."""
    b = Bench(dut, COLD, e_pfd=36 * PS, seed=201)
    await b.start()
    if await check_cold_lock(b, 10, "before standby", t0=0) is None:
        b.done()
    await b.cycles(200)
    band0, trim0 = int(dut.band.value), int(dut.trim.value)
    dut.standby.value = 1
    t_sb = b.cycle
    v_sb = b.loop.v
    await b.cycles(5)
    b.check(int(dut.ring_en.value) == 0 and int(dut.pump_en.value) == 0
            and int(dut.cap_iso.value) == 1, "standby: ring_en 0, pump_en 0, cap_iso 1")
    b.check(int(dut.lock.value) == 0, "standby: lock low")
    b.check((await b.read(A_STATUS)) >> 4 == S_STANDBY, "standby: state STANDBY")
    await b.cycles(10000 - 7)       # 100 us in all
    v_before = b.loop.v
    b.check(not b.seen_since(t_sb + 6, lambda x: x["c"].ring_en or x["c"].pump_en
                             or not x["c"].cap_iso), "standby: gates held for 100 us")
    b.check(not b.seen_since(t_sb, lambda x: x["c"].band != band0 or
                             (x["c"].trim & 0x1F) != trim0), "standby: band and trim held")
    # clk_en falls first, the ring parks one cycle later
    c_clk = first_cycle(b, t_sb, lambda x: not x["clk_en"])
    c_park = first_cycle(b, t_sb, lambda x: not x["c"].ring_en)
    b.check(None not in (c_clk, c_park) and c_park == c_clk + 1,
            f"standby: clk_en fell at cycle {c_clk}, ring_en at {c_park}: not one cycle before")
    c_pump = first_cycle(b, t_sb, lambda x: not x["c"].pump_en)
    c_iso = first_cycle(b, t_sb, lambda x: x["c"].cap_iso)
    b.check(None not in (c_park, c_pump, c_iso) and c_pump == c_iso == c_park + 1,
            f"standby: ring_en fell at cycle {c_park}, pump_en at {c_pump}, cap_iso rose at "
            f"{c_iso}: not a cycle after ring_en")
    b.check(not b.seen_since(c_clk, lambda x: x["clk_en"]), "standby: clk_en high in standby")
    dut.standby.value = 0
    t_wake = b.cycle
    k = await b.wait_for(lambda: lock_now(b), RELOCK_BOUND)
    # the pump's prep: the state reads PUMP_PREP three cycles after standby falls (two
    # synchroniser flops, then the state), cap_iso falls a cycle later, pump_en one after it,
    # ring_en PREP_CYC after that
    prep = check_prep(b, "wake", t_wake, preset=False)
    if prep is not None:
        b.check(prep[0] == t_wake + 3, f"wake: the prep began {prep[0] - t_wake} cycles after "
                "standby fell, not 3")
        b.check(first_cycle(b, t_wake, lambda x: not x["c"].cap_iso) == prep[0] + 1,
                "wake: cap_iso did not fall in the prep's first cycle")
    b.check(k is not None, f"wake: no lock within {RELOCK_BOUND} cycles")
    if k is not None:
        dut._log.info("wake: lock %d cycles after standby fell (VCTRL %.4f V at standby, "
                      "%.4f V at the wake)", b.cycle - t_wake, v_sb, v_before)
        # the rule after a wake from LOCKED: one update that reverses the held direction
        b.check(b.cycle - t_wake <= PREP_CYC + 1 + BG_PER + 8,
                f"wake: lock {b.cycle - t_wake} cycles after the wake, later than the prep "
                "and the first update")
        es = b.errors_before(b.cycle, 8)
        b.check(all(abs(e - b.loop.sampler_offset) <= 2 * m.TRIM_STEP for e in es),
                f"wake: error at relock {[round(e / PS, 1) for e in es]} ps")
    b.check(not b.seen_since(t_wake, lambda x: x["c"].free_run or x["c"].vc_preset
                             or x["state"] in (S_BAND, S_TRIM)), "wake: a band search or trim ran")
    b.check(int(dut.band.value) == band0, "wake: band changed")
    # the hold resumes on the held code, and its first probe comes at the update after the
    # relock: one code off for one update, then back (from the cycle after the one that showed
    # lock: the plant's record of that cycle may come after it)
    t_l = b.cycle + 1
    await b.cycles(300)
    trims = [signed5(x["c"].trim & 0x1F) for x in b.since(t_l)]
    off = [i for i, t in enumerate(trims) if t != signed5(trim0)]
    b.check(max(abs(t - signed5(trim0)) for t in trims) <= 1 and len(set(trims)) == 2
            and len(off) == BG_PER and off[-1] - off[0] == BG_PER - 1
            and BG_PER - 2 <= off[0] <= BG_PER + 2,
            f"wake: trim {sorted(set(trims))} after relock, held code {signed5(trim0)}; "
            f"{len(off)} cycles off it, from {off[:1]} cycles after the relock (the probe: "
            f"{BG_PER} cycles from the next update)")
    check_clk_en_lock(b, "wake", t_wake, b.cycle - 1)
    b.check(not b.seen_since(t_l, lambda x: x["lock"] == 0 or x["lol"] == 1),
            "wake: lock fell or lol rose within 300 cycles of relock")
    if prep is not None:
        b.check(not b.seen_since(prep[1], lambda x: not x["c"].ring_en or not x["c"].pump_en
                                 or x["c"].cap_iso), "wake: ring_en 1, pump_en 1, cap_iso 0")
    # standby during a band search: the wake runs a full calibration
    await b.write(A_CTRL, 0x01)
    await b.cycles(200)
    b.check(int(dut.free_run.value) == 1, "restart: band search running")
    dut.standby.value = 1
    await b.cycles(500)
    b.check((await b.read(A_STATUS)) >> 4 == S_STANDBY, "standby during band search")
    dut.standby.value = 0
    t_w2 = b.cycle
    k = await b.wait_for(lambda: lock_now(b), COLD_LOCK_BOUND)
    b.check(k is not None, "wake after standby in band search: no lock")
    b.check(bool(b.seen_since(t_w2, lambda x: x["state"] == S_BAND)),
            "wake after standby in band search: no full calibration")
    if k is not None:
        dut._log.info("wake after standby in a band search: lock %d cycles after the wake",
                      b.cycle - t_w2)
    b.done()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def pump_prep(dut):
    """The pump's prep before the loop closes: after the band search of a cold lock (the ring
    parked, VCTRL on its preset, pump_en a cycle later, ring_en PREP_CYC after pump_en, then
    SETTLE) and with the band override (from RESET); the pump is off through the band search;
    the cold lock's sequence then holds the prep's cycles (ibrim.model.sequence_cycles)."""
    b = Bench(dut, COLD, e_pfd=12 * PS, seed=501)
    await b.start()
    t = await check_cold_lock(b, 10, "cold lock", t0=0)
    band_end = max((x["cycle"] for x in b.trace if x["state"] == S_BAND), default=None)
    if b.check(band_end is not None, "cold lock: no band search recorded"):
        b.check(not any(x["c"].pump_en for x in b.trace if x["cycle"] <= band_end),
                "cold lock: pump_en high during reset or the band search")
        # the band search's last cycle, then the prep with the ring parked
        prep = check_prep(b, "cold lock", band_end, preset=True)
        if prep is not None:
            b.check(prep[0] == band_end + 1, f"cold lock: the prep began at cycle {prep[0]}, the "
                    f"band search's last at {band_end}")
            c_park = first_cycle(b, band_end, lambda x: not x["c"].ring_en)
            b.check(c_park == prep[0] + 1, f"cold lock: ring parked at cycle {c_park}, the "
                    f"prep began at {prep[0]}")
            st = [x["state"] for x in b.trace if x["cycle"] == prep[0] + PREP_CYC + 1]
            b.check(st == [S_SETTLE], f"cold lock: state {st} after the prep, not SETTLE")
    if t is not None:
        b.check(t == sequence_expected(),
                f"cold lock: {t} cycles, the sequence (ibrim.model.sequence_cycles with "
                f"PRESET_WAIT) reads {sequence_expected()}")
    # the band override: RESET, then the prep, then SETTLE, with no band search
    band_lock = int(dut.band.value) if t is not None else 5
    b2 = Bench(dut, COLD, e_pfd=12 * PS, seed=502)
    await b2.start()
    await b2.write(A_BAND, band_lock)
    await b2.write(A_CTRL, 0x03)            # BAND_OVR and a restart
    t_r = b2.cycle
    k = await b2.wait_for(lambda: lock_now(b2), COLD_LOCK_BOUND)
    b2.check(k is not None, "band override: no lock")
    check_prep(b2, "band override", t_r, preset=False)
    b2.check(not b2.seen_since(t_r + 2, lambda x: x["state"] == S_BAND),
             "band override: a band search ran")
    b.done()
    b2.done()


async def first_probe(b, label, bound):
    """After lock: waits for the hold's probe (the trim pins one code off the held code) and its
    return; returns (held code, probe direction s as +1 or -1, the cycle of the return), or
    None."""
    d = b.dut
    h = signed5(int(d.trim.value))
    k = await b.wait_for(lambda: signed5(int(d.trim.value)) != h, bound)
    if not b.check(k is not None, f"{label}: no probe within {bound} cycles of lock"):
        return None
    p = signed5(int(d.trim.value))
    k = await b.wait_for(lambda: signed5(int(d.trim.value)) != p, 2 * BG_PER)
    if not b.check(k is not None and abs(p - h) == 1 and signed5(int(d.trim.value)) == h,
                   f"{label}: the probe from {h} to {p} did not return to {h} within "
                   f"{2 * BG_PER} cycles"):
        return None
    return h, p - h, b.cycle


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def loss_of_lock(dut):
    """N = 8, 125 C: the ring jumps 40 % faster, and in a second run 40 % slower (each beyond
    what VCTRL can take back), just after a probe of the hold returned (its counter at 0). The
    vote then goes one way: against the hold's s, it probes at once and walks, lol at the
    (1 + WALK_LOL)th update; with s, it probes at the PROBE_PER-th and walks, lol at the
    (PROBE_PER + WALK_LOL)th (the hold's loss-of-lock latency). lol with the trim WALK_LOL codes
    from the held code, lock and clk_en low at once, a new band search, lock again on a slower
    (faster) band; lol stays high (sticky) until written 1 to clear, and LOL_COUNT counts it.
    The two runs must cover both directions against s."""
    seen = set()
    for scale, seed, slower_band in ((1.4, 301, True), (0.6, 302, False)):
        label = f"ring x {scale}"
        b = Bench(dut, HOT, e_pfd=-12 * PS, seed=seed)
        await b.start()
        await b.write(A_RATIO, RATIO_CODE[8])
        if await check_cold_lock(b, 8, f"{label}: before the jump", t0=0) is None:
            b.done()
        band0 = int(dut.band.value)
        pr = await first_probe(b, label, PROBE_CYC + BG_PER)
        if pr is None:
            b.done()
        h, s_dir, t_ret = pr
        b.loop.ring_scale = scale
        t_jump = b.cycle
        bound = (PROBE_PER + WALK_LOL) * BG_PER + 8      # the slower side (with s)
        k = await b.wait_for(lambda: int(dut.lol.value) == 1, bound + 8)
        if b.check(k is not None, f"{label}: lol did not rise within {bound + 8} cycles of "
                   "the jump"):
            t_lol = b.cycle
            await b.cycles(2)                 # the trim pins show the last update a cycle later
            trim_l = signed5(int(dut.trim.value))
            w_dir = 1 if trim_l > h else -1
            with_s = (w_dir == s_dir)
            seen.add(with_s)
            # against s: the probe at once, then its onward vote is a gross loss (lol at the
            # second update); with s: the probe at the PROBE_PER-th vote, then the walk
            n_upd = 2 if not with_s else (PROBE_PER + WALK_LOL)
            n_codes = 1 if not with_s else WALK_LOL
            dut._log.info("%s: held code %d, s %+d; the vote went %+d (%s s): lol %d cycles "
                          "after the jump (%d updates by the rule), trim %d at lol", label, h,
                          s_dir, w_dir, "with" if with_s else "against", t_lol - t_jump,
                          n_upd, trim_l)
            b.check((n_upd - 1) * BG_PER <= t_lol - t_jump <= n_upd * BG_PER + 8,
                    f"{label}: lol {t_lol - t_jump} cycles after the jump, the hold's rule "
                    f"({'with' if with_s else 'against'} s) gives {n_upd} updates")
            b.check(trim_l - h == n_codes * w_dir,
                    f"{label}: lol with the trim at {trim_l}, held code {h}: not {n_codes} "
                    "codes from it")
            by = {x["cycle"]: x for x in b.trace}
            c1 = first_cycle(b, t_jump, lambda x: x["lol"] == 1)
            b.check(c1 is not None and by[c1]["lock"] == 0 and by[c1]["clk_en"] == 0
                    and by[c1 - 1]["clk_en"] == 1 and by[c1 - 1]["lock"] == 1,
                    f"{label}: lock and clk_en did not fall with lol's rise")
            b.check(not b.seen_since(t_jump, lambda x: x["lol"] == 1 and x["lock"] == 1),
                    f"{label}: lock and lol high together before the new lock")
            await b.cycles(1)
            b.check(int(dut.free_run.value) == 1, f"{label}: no band search after lol")
            t = await check_cold_lock(b, 8, f"{label}: after the jump", t0=t_lol, lol_set=True)
            if t is not None:
                dut._log.info("%s: lock again %d cycles after lol", label, t)
                band1 = int(dut.band.value)
                b.check(band1 > band0 if slower_band else band1 < band0,
                        f"{label}: new band {band1}, before {band0}")
                # sticky lol: held through the new lock, a write of 0 leaves it, of 1 clears it
                b.check(int(dut.lol.value) == 1, f"{label}: lol fell at the new lock")
                b.check((await b.read(A_LOL_COUNT)) == 1, f"{label}: LOL_COUNT not 1")
                await b.write(A_STATUS, 0x00)
                b.check(int(dut.lol.value) == 1, f"{label}: a write of 0 cleared lol")
                await b.write(A_STATUS, 0x02)
                b.check(int(dut.lol.value) == 0 and (await b.read(A_STATUS)) & 0x02 == 0,
                        f"{label}: a write of 1 to STATUS bit 1 did not clear lol")
                b.check(int(dut.lock.value) == 1, f"{label}: clearing lol dropped lock")
                await b.write(A_LOL_COUNT, 0x5A)
                b.check((await b.read(A_LOL_COUNT)) == 0, f"{label}: LOL_COUNT not cleared")
        b.done()
    assert seen == {True, False}, f"the jumps covered with s: {seen}, not both directions"


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def registers(dut):
    """Every register written and read; the overrides act on the pins and on calibration."""
    b = Bench(dut, COLD, e_pfd=36 * PS, seed=401)
    await b.start()
    await b.cycles(1)
    reset_vals = {A_CTRL: 0, A_BAND: 0, A_RATIO: 2, A_ICP: 2, A_TRIM: 0, A_BAND_FOUND: 0,
                  A_TRIM_FOUND: 0, A_COUNT: 0, A_TRIM_NOW: 0, A_LOL_COUNT: 0, A_FAIL_CAUSE: 0,
                  A_EVENTS: 0}
    for a, v in reset_vals.items():
        r = await b.read(a)
        b.check(r == v, f"reset value of register {a}: {r:#04x}, expected {v:#04x}")
    for a in range(13, 16):
        b.check((await b.read(a)) == 0, f"unused address {a} reads non-zero")
    b.check(int(dut.ratio.value) == 2 and int(dut.icp.value) == 2, "reset ratio 10 and icp 2")
    # read-write registers
    for a, w, v in [(A_BAND, 0xA5, 0x05), (A_ICP, 0xFF, 0x07), (A_TRIM, 0xFB, 0x1B)]:
        await b.write(a, w)
        r = await b.read(a)
        b.check(r == v, f"register {a}: wrote {w:#04x}, read {r:#04x}, expected {v:#04x}")
    for code in (1, 0, 2):
        await b.write(A_RATIO, code)
        b.check((await b.read(A_RATIO)) == code, f"RATIO reads back {code}")
        await b.cycles(4)
        b.check(int(dut.ratio.value) == code, f"ratio pins follow RATIO = {code}")
        b.check(int(dut.icp.value) == ICP_FOR_RATIO[code], f"icp pins from the table, ratio {code}")
    await b.write(A_RATIO, 3)
    b.check((await b.read(A_RATIO)) == 2, "a write of ratio 11 is not ignored")
    # the overrides take effect at a restart: written during the band search, nothing changes
    band_b, icp_b = int(dut.band.value), int(dut.icp.value)
    await b.write(A_CTRL, 0x0E)
    b.check((await b.read(A_CTRL)) == 0x0E, "CTRL overrides read back")
    await b.cycles(20)
    b.check(int(dut.state.value) in (S_PRESET, S_BAND) and int(dut.icp.value) == icp_b
            and int(dut.band.value) != 5,
            f"overrides without a restart: state {int(dut.state.value)}, band "
            f"{int(dut.band.value)} (was {band_b}), icp {int(dut.icp.value)} (was {icp_b})")
    await b.write(A_CTRL, 0x0F)
    t_ovr = b.cycle
    await b.cycles(2)
    b.check(int(dut.band.value) == 5, "BAND_OVR: band pins not the BAND register at the restart")
    b.check(int(dut.icp.value) == 7, "ICP_OVR: icp pins not the ICP register at the restart")
    # BAND_OVR: no band search (the pump's prep, then SETTLE); TRIM_OVR: no trim search, the
    # trim starts at the TRIM register's code
    k = await b.wait_for(lambda: int(dut.state.value) == S_LOCKDET, PREP + 64 + 8)
    if b.check(k is not None, f"overrides: no LOCK_DETECT within {PREP + 72} cycles of BAND_OVR, "
               "TRIM_OVR"):
        await b.cycles(2)
        b.check(int(dut.trim.value) == 0x1B, "TRIM_OVR: trim does not start at the TRIM register")
        b.check(signed5(await b.read(A_TRIM_FOUND)) == signed5(0x1B),
                "TRIM_OVR: TRIM_FOUND is not the start code")
        b.check(not b.seen_since(t_ovr, lambda x: x["state"] == S_TRIM),
                "TRIM_OVR: the trim search ran")
    for a in (A_STATUS, A_BAND_FOUND, A_TRIM_FOUND, A_COUNT, A_TRIM_NOW, A_FAIL_CAUSE, A_EVENTS,
              13, 15):
        before = await b.read(a)
        await b.write(a, 0x5A)
        after = await b.read(a)
        b.check(after == before or a in (A_STATUS, A_TRIM_NOW),
                f"read-only register {a} changed by a write")
        b.check(a not in (13, 15) or after == 0, f"unused address {a} reads {after:#04x}")
    # restart with the overrides set to the model's band and trim: no search, lock, the trim
    # starts at the register and dithers within one code of it
    bands, _ = b.expected_bands(10)
    band_m = min(bands)
    trim_m = b.expected_trim()
    await b.write(A_BAND, band_m)
    await b.write(A_TRIM, trim_m & 0x1F)
    await b.write(A_CTRL, 0x06 | 0x01)       # BAND_OVR, TRIM_OVR, restart; ICP from the table
    t0 = b.cycle
    k = await b.wait_for(lambda: lock_now(b), PREP + 64 + 512 + 8)
    b.check(k is not None, "overrides: no lock with the model's band and trim")
    bad = b.seen_since(t0 + 3, lambda x: x["c"].free_run or x["c"].vc_preset
                       or x["state"] == S_TRIM)
    b.check(not bad, "overrides: band search or trim ran" +
            (f" (cycle {bad[0]['cycle']}, state {bad[0]['state']}, t0 {t0})" if bad else ""))
    b.check(not b.seen_since(t0 + 3, lambda x: x["c"].band != band_m),
            "overrides: band pins left the BAND register")
    settle = [x for i, x in enumerate(b.trace) if x["cycle"] >= t0 and i >= 2
              and all(y["state"] == S_SETTLE for y in b.trace[i - 2:i + 1])]
    b.check(bool(settle) and all(x["c"].trim == trim_m for x in settle),
            "overrides: trim pins not the TRIM register in SETTLE (from its third cycle)")
    b.check(not b.seen_since(t0 + 2, lambda x: x["state"] in (S_LOCKDET, S_LOCKED)
                             and abs(x["c"].trim - trim_m) > 1),
            "overrides: trim more than one code from the TRIM register in lock detection")
    b.check(signed5(await b.read(A_TRIM_FOUND)) == trim_m, "overrides: TRIM_FOUND")
    b.check(int(dut.icp.value) == icp_expected(2, band_m), "ICP_OVR off: icp back to the table")
    st = await b.read(A_STATUS)
    b.check(st == (S_LOCKED << 4) | 0b1001, f"STATUS {st:#04x} when locked")
    # overrides off and restart: a full calibration
    await b.write(A_CTRL, 0x01)
    await b.cycles(3)
    b.check((await b.read(A_STATUS)) >> 4 == S_PRESET, "RESTART: state not PRESET_WAIT")
    b.check((await b.read(A_CTRL)) == 0x00, "CTRL bit 0 does not read 0")
    await check_cold_lock(b, 10, "after restart")
    b.done()


async def fail_run(b, n, label, bound, cause, expect_band=None, expect_trim=None, t0=None):
    t0 = b.cycle if t0 is None else t0
    k = await b.wait_for(lambda: int(b.dut.cal_fail.value) == 1, bound - (b.cycle - t0))
    if not b.check(k is not None, f"{label}: no cal_fail within {bound} cycles"):
        return
    b.dut._log.info("%s: cal_fail after %d cycles", label, b.cycle - t0)
    await b.cycles(2)
    st = await b.read(A_STATUS)
    b.check(st >> 4 == S_FAIL and st & 0b0101 == 0b0100,
            f"{label}: STATUS {st:#04x}, expected FAIL with cal_fail, no lock")
    fc = await b.read(A_FAIL_CAUSE)
    b.check(fc == cause, f"{label}: FAIL_CAUSE {fc}, expected {cause}")
    b.check(int(b.dut.clk_en.value) == 0, f"{label}: clk_en high in FAIL")
    if expect_band is not None:
        b.check(int(b.dut.band.value) == expect_band, f"{label}: band {int(b.dut.band.value)}")
    if expect_trim is not None:
        tr = signed5(int(b.dut.trim.value))
        b.check(tr == expect_trim, f"{label}: trim {tr}, expected {expect_trim}")
    # not hung: it stays in FAIL with defined outputs, and a restart runs a new calibration
    t_f = b.cycle
    await b.cycles(300)
    b.check((await b.read(A_STATUS)) >> 4 == S_FAIL, f"{label}: left FAIL by itself")
    b.check(len({x["c"].trim for x in b.since(t_f)}) == 1, f"{label}: trim moved in FAIL")
    # FAIL parks the loop: the ring parked first, then the pump off and VCTRL on its preset a
    # cycle later; at rest VCTRL lies on the preset
    c_fail = first_cycle(b, t0, lambda x: x["state"] == S_FAIL)
    by = {x["cycle"]: x for x in b.trace}
    if b.check(c_fail is not None and c_fail + 2 in by, f"{label}: no FAIL state recorded"):
        b.check(not any(x["c"].ring_en for x in b.since(c_fail + 1)),
                f"{label}: ring_en high in FAIL")
        b.check(all(not x["c"].pump_en and x["c"].vc_preset and not x["c"].cap_iso
                    for x in b.since(c_fail + 2)),
                f"{label}: pump_en high, vc_preset low or cap_iso high in FAIL after its first "
                "cycle")
        b.check(by[c_fail + 1]["c"].pump_en == by[c_fail]["c"].pump_en,
                f"{label}: pump_en changed with ring_en at FAIL's entry")
    v_rest = b.trace[-1]["v"]
    b.check(abs(v_rest - b.loop.v_preset) < 1e-3,
            f"{label}: VCTRL {v_rest:.4f} V at rest in FAIL, the preset {b.loop.v_preset:.4f} V")
    b.dut._log.info("%s: VCTRL at rest in FAIL %.4f V (preset %.4f V)", label, v_rest,
                    b.loop.v_preset)
    await b.write(A_CTRL, 0x01)
    await b.cycles(3)
    b.check((await b.read(A_STATUS)) >> 4 == S_PRESET,
            f"{label}: restart did not start a new calibration")
    # cal_fail is sticky: a restart and a write of 0 leave it, a write of 1 to bit 2 clears it
    b.check(int(b.dut.cal_fail.value) == 1, f"{label}: the restart cleared cal_fail")
    await b.write(A_STATUS, 0x00)
    b.check(int(b.dut.cal_fail.value) == 1, f"{label}: a write of 0 cleared cal_fail")
    b.check((await b.read(A_FAIL_CAUSE)) == cause, f"{label}: FAIL_CAUSE cleared before cal_fail")
    await b.write(A_STATUS, 0x04)
    b.check(int(b.dut.cal_fail.value) == 0 and (await b.read(A_STATUS)) & 0x04 == 0,
            f"{label}: a write of 1 to STATUS bit 2 did not clear cal_fail")
    b.check((await b.read(A_FAIL_CAUSE)) == F_NONE,
            f"{label}: FAIL_CAUSE not cleared with cal_fail")
    k = await b.wait_for(lambda: int(b.dut.cal_fail.value) == 1, bound)
    b.check(k is not None, f"{label}: no cal_fail again after the restart")


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def cal_fail_band(dut):
    """No band holds the target: a ring at half speed (N = 10) and one at twice (N = 6). Then
    the two sides of the count's tolerance (target / 8 = 5 edges at N = 10), on a ring slowed so
    that band 0, the fastest, counts 33 edges at the preset (7 short): cal_fail, COUNT equal to
    band 0's window count; and 36 edges (4 short, VCTRL can still reach 1 GHz in band 0): the
    calibration passes and the loop locks on band 0."""
    b = Bench(dut, COLD, seed=501)
    b.loop.ring_scale = 0.5
    await b.start()
    await fail_run(b, 10, "ring too slow", FAIL_BOUND, F_BAND, expect_band=0, t0=0)
    b.done()
    b = Bench(dut, COLD, seed=503)
    b.loop.ring_scale = 33 / m.preset_count(COLD, 0)
    await b.start()
    k = await b.wait_for(lambda: int(dut.cal_fail.value) == 1, FAIL_BOUND)
    if b.check(k is not None, f"7 edges short: no cal_fail within {FAIL_BOUND} cycles"):
        cnt, exact, _ = await check_count(b, "7 edges short", 0, 0)
        b.check(abs(cnt - 40) > 5, f"7 edges short: COUNT {cnt} within the tolerance")
        b.check(int(dut.band.value) == 0, "7 edges short: band not 0")
        dut._log.info("7 edges short: cal_fail after %d cycles, COUNT %d", b.cycle, cnt)
    b.done()
    b = Bench(dut, COLD, e_pfd=36 * PS, seed=504)
    b.loop.ring_scale = 36 / m.preset_count(COLD, 0)
    await b.start()
    t = await check_cold_lock(b, 10, "4 edges short", t0=0)
    if t is not None:
        b.check(int(dut.band.value) == 0, "4 edges short: band not 0")
    b.done()
    b = Bench(dut, HOT, seed=502)
    b.loop.ring_scale = 2.0
    await b.start()
    await b.write(A_RATIO, RATIO_CODE[6])
    await fail_run(b, 6, "ring too fast", FAIL_BOUND, F_BAND, expect_band=15, t0=0)
    b.done()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def cal_fail_trim(dut):
    """A static offset beyond the trim's range (+120 ps and -110 ps, N = 10): the trim ends at
    -16 or +15 still pushing, cal_fail."""
    for e_pfd, t_end, seed in ((120 * PS, -16, 601), (-110 * PS, 15, 602)):
        b = Bench(dut, COLD, e_pfd=e_pfd, seed=seed)
        await b.start()
        await fail_run(b, 10, f"offset {e_pfd / PS:+.0f} ps", COLD_LOCK_BOUND, F_TRIM,
                       expect_trim=t_end, t0=0)
        b.done()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def lock_detect_bounded(dut):
    """A sampler whose EARLY toggles every cycle whatever the error (no relation to the loop):
    every vote ties, so the calibration trim ends at +15 without pushing and the background trim
    never steps. A detector that counts EARLY's toggles would call that lock; the dither rule
    does not. The lock detector times out, recalibrates once and ends in cal_fail."""
    b = Bench(dut, COLD, e_pfd=36 * PS, seed=701, early_force=lambda k: k & 1)
    await b.start()
    bound = 2 * (6 + PRESET_CYC + 4 * WINDOW + PREP + 64 + 240 + LD_MAX) + 16
    k = await b.wait_for(lambda: int(dut.cal_fail.value) == 1, bound - b.cycle)
    b.check(k is not None, f"no cal_fail within {bound} cycles")
    b.check(not b.seen_since(0, lambda x: x["lock"] == 1), "lock rose with EARLY toggling")
    n_search = sum(1 for i in range(1, len(b.trace)) if b.trace[i]["state"] == S_BAND
                   and b.trace[i - 1]["state"] != S_BAND)
    b.check(n_search == 2, f"{n_search} band searches, expected 2 (one retry)")
    ld = [x for x in b.trace if x["state"] == S_LOCKDET]
    b.check(bool(ld) and all(x["c"].trim == 15 for x in ld),
            "lock detection: the trim was not held at +15 (ties must not step)")
    if k is not None:
        dut._log.info("EARLY toggling every cycle: cal_fail after %d cycles", b.cycle)
        fc = await b.read(A_FAIL_CAUSE)
        b.check(fc == F_TIMEOUT, f"FAIL_CAUSE {fc}, expected {F_TIMEOUT} (time-out)")
    b.done()


def off_runs(trims, h):
    """Runs of the trim off the held code h: [(index of the first cycle, length, code)]."""
    runs, i = [], 0
    while i < len(trims):
        if trims[i] != h:
            j = i
            while j < len(trims) and trims[j] == trims[i]:
                j += 1
            runs.append((i, j - i, trims[i]))
            i = j
        else:
            i += 1
    return runs


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def trim_hold(dut):
    """The hold at lock (it replaced the background trim's dither in LOCKED; the case was
    trim_dither). N = 8, 125 C, noiseless: after lock the trim stays on one code, TRIM_FOUND's
    (the calibration's code, one of the two codes of the dither that made lock), except one-update
    probes to the other code of the straddle: each BG_PER cycles long and returning, the first
    PROBE_PER updates after lock, then exactly every PROBE_PER + 1 updates (PROBE_CYC cycles);
    EARLY holds one value at the held code and takes the other in each probe (two toggles a
    probe, inside it and the settling after it); the error stays between the two codes' offsets;
    lock and clk_en held, no lol."""
    b = Bench(dut, HOT, e_pfd=-12 * PS, seed=801)
    await b.start()
    await b.write(A_RATIO, RATIO_CODE[8])
    if await check_cold_lock(b, 8, "hold", t0=0) is None:
        b.done()
    found = signed5(await b.read(A_TRIM_FOUND))
    c_lock = first_cycle(b, 0, lambda x: x["lock"] == 1)
    t_l = b.cycle
    n_probe = 5
    # to the middle of the hold after the n_probe-th probe
    await b.cycles(PROBE_PER * BG_PER + (n_probe - 1) * PROBE_CYC + BG_PER + PROBE_CYC // 2
                   - (t_l - c_lock))
    tr = b.since(c_lock + 2)           # the pins show the lock update's code a cycle after it
    trims = [x["c"].trim for x in tr]
    h = max(set(trims), key=trims.count)
    b.check(h == found, f"hold: held code {h}, TRIM_FOUND {found}")
    runs = off_runs(trims, h)
    codes = sorted({c for _, _, c in runs})
    b.check(len(codes) == 1 and abs(codes[0] - h) == 1,
            f"hold: probes to {codes}, held code {h}: not one adjacent code")
    b.check(len(runs) == n_probe, f"hold: {len(runs)} probes, expected {n_probe}")
    b.check(all(n == BG_PER for _, n, _ in runs),
            f"hold: probe lengths {[n for _, n, _ in runs]}, not {BG_PER} cycles each")
    starts = [tr[i]["cycle"] for i, _, _ in runs]
    gaps = [starts[k] - starts[k - 1] for k in range(1, len(starts))]
    b.check(bool(gaps) and all(g == PROBE_CYC for g in gaps),
            f"hold: probes {gaps} cycles apart, not every {PROBE_CYC} (PROBE_PER + 1 updates)")
    b.check(bool(starts) and abs(starts[0] - c_lock - PROBE_PER * BG_PER) <= 2,
            f"hold: the first probe {starts[:1]} cycles, lock at {c_lock}: not PROBE_PER "
            "updates after it")
    # EARLY: one value on the held code, the other in each probe
    early = [x["early"] for x in tr]
    tog = [k for k in range(1, len(early)) if early[k] != early[k - 1]]
    in_probe = all(any(i <= k < i + BG_PER + 16 for i, _, _ in runs) for k in tog)
    b.check(len(tog) == 2 * len(runs) and in_probe,
            f"hold: EARLY toggled {len(tog)} times (at {tog[:6]}), probes from {starts[:3]}: "
            "not twice a probe, inside it and its settling")
    b.check(not any(x["lock"] == 0 or x["lol"] == 1 or x["clk_en"] == 0 for x in tr),
            "hold: lock or clk_en fell or lol rose")
    lo = m.e_offset(b.loop.e_pfd, min(h, *codes))
    hi = m.e_offset(b.loop.e_pfd, max(h, *codes))
    es = [x["e"] for x in tr]
    b.check(all(lo - 0.5 * PS <= e <= hi + 0.5 * PS for e in es),
            f"hold: error {min(es) / PS:.2f} .. {max(es) / PS:.2f} ps, offsets of the codes "
            f"{lo / PS:.2f} and {hi / PS:.2f} ps")
    dut._log.info("hold: held code %d (TRIM_FOUND %d), probes to %s at %s cycles after lock "
                  "(gaps %s), EARLY toggled %d times, error %.2f .. %.2f ps", h, found, codes,
                  [c - c_lock for c in starts], gaps, len(tog), min(es) / PS, max(es) / PS)
    b.done()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def trim_drift(dut):
    """N = 10, -40 C, noiseless, the PFD and pump offset drifting at +1 ps per 100 cycles: the
    hold follows it down for 2500 cycles after lock with lock held and no lol. By the hold's
    rule the held code lags the sampler's zero by at most one code plus the drift over a probe's
    period ((PROBE_PER + 1) BG_PER cycles): the error stays within that lag (and 0.5 ps of
    settling) of the sampler offset, and the trim's move within it (and the probe's code) of the
    offset's. Then the offset runs past the trim's range: a probe past -16, lol rises and a new
    calibration starts; its trim ends at -16 still pushing, cal_fail."""
    b = Bench(dut, COLD, e_pfd=42 * PS, seed=901, drift=0.01 * PS)
    await b.start()
    if await check_cold_lock(b, 10, "drift", t0=0) is None:
        b.done()
    t_l = b.cycle
    trim_l = signed5(int(dut.trim.value))
    await b.cycles(2500)
    tr = b.since(t_l)
    b.check(not any(x["lock"] == 0 or x["lol"] == 1 for x in tr),
            "drift: lock fell or lol rose while the trim could follow")
    trim_e = signed5(int(dut.trim.value))
    want = 2500 * 0.01 * PS / m.TRIM_STEP                    # codes the offset moved
    lag = m.TRIM_STEP + b.loop.drift * (PROBE_CYC + 2 * BG_PER)   # the hold's lag (s)
    b.check(abs((trim_l - trim_e) - want) <= lag / m.TRIM_STEP + 1,
            f"drift: trim went from {trim_l} to {trim_e}, the offset moved {want:.1f} codes "
            f"(bound: the lag {lag / m.TRIM_STEP:.2f} codes and the probe's code)")
    trims = [x["c"].trim for x in tr]
    b.check(all(abs(trims[i] - trims[i - 1]) <= 1 for i in range(1, len(trims))),
            "drift: the trim jumped")
    es = [x["e"] for x in tr]
    b.check(all(abs(e - b.loop.sampler_offset) <= lag + 0.5 * PS for e in es),
            f"drift: error {min(es) / PS:.2f} .. {max(es) / PS:.2f} ps while following, the "
            f"hold's lag {lag / PS:.2f} ps")
    early = [x["early"] for x in tr]
    toggles = sum(1 for i in range(1, len(early)) if early[i] != early[i - 1])
    b.check(toggles >= 2 * (2500 // PROBE_CYC), f"drift: EARLY toggled {toggles} times, fewer "
            f"than twice a probe's period")
    dut._log.info("drift: trim %d -> %d over 2500 cycles (offset %.1f codes), EARLY toggled %d "
                  "times, error %.2f .. %.2f ps", trim_l, trim_e, want, toggles,
                  min(es) / PS, max(es) / PS)
    # past the end of the trim's range
    t_p = b.cycle
    k = await b.wait_for(lambda: int(dut.lol.value) == 1, 1500)
    if b.check(k is not None, "drift: no lol within 1500 cycles with the offset past the trim"):
        pushed = b.since(t_p)
        b.check(pushed[-2]["c"].trim == -16, f"drift: lol with the trim at {pushed[-2]['c'].trim}"
                ", not at the end -16")
        # the offset at -16 passes the sampler's threshold at cycle t_x; from a few cycles on
        # (the loop's lag is drift / beta, about 0.05 ps) EARLY is high at -16: held on -16
        # (s up), the next vote is against s and probes past the end at once; held on -15
        # (s down), the probe to -16 comes within PROBE_PER updates of the last return, and the
        # vote onward there probes past the end; an update just before t_x may act too, when
        # the error, settling, is still above the threshold in its votes
        t_x = next((x["cycle"] for x in b.trace if x["cycle"] > t_l and x["e_pfd"]
                    + m.TRIM_MIN * m.TRIM_STEP > b.loop.sampler_offset), None)
        t_lolc = pushed[-1]["cycle"]
        b.check(t_x is not None and t_x - BG_PER <= t_lolc <= t_x + PROBE_CYC + 2 * BG_PER + 16,
                f"drift: lol at cycle {t_lolc}, the offset passed the end of the trim's reach at "
                f"cycle {t_x}")
        dut._log.info("drift: lol at cycle %d, the offset passed the trim's reach at cycle %s",
                      t_lolc, t_x)
        dut._log.info("drift: lol %d cycles after lock, offset %.1f ps", b.cycle - t_l,
                      b.loop.e_pfd / PS)
        t_lol = b.cycle
        k = await b.wait_for(lambda: int(dut.cal_fail.value) == 1, COLD_LOCK_BOUND)
        b.check(k is not None, "drift: no cal_fail after lol with the offset out of range")
        if k is not None:
            b.check(signed5(int(dut.trim.value)) == -16, "drift: cal_fail with the trim not -16")
            fc = await b.read(A_FAIL_CAUSE)
            b.check(fc == F_TRIM, f"drift: FAIL_CAUSE {fc}, expected {F_TRIM} (trim)")
            dut._log.info("drift: cal_fail %d cycles after lol", b.cycle - t_lol)
    b.done()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def cold_lock_noise(dut):
    """N = 10, -40 C with 3 ps rms of sampler noise (fixed seed): cold lock as in the noiseless
    cases, then 3000 cycles with lock held, no lol, the trim within one code of the model's."""
    b = Bench(dut, COLD, e_pfd=12 * PS, s_off=3 * PS, noise=3 * PS, seed=1001)
    await b.start()
    t = await check_cold_lock(b, 10, "noise 3 ps", t0=0)
    if t is not None:
        t_l = b.cycle
        await b.cycles(3000)
        tr = b.since(t_l)
        b.check(not any(x["lock"] == 0 or x["lol"] == 1 for x in tr),
                "noise: lock fell or lol rose within 3000 cycles")
        t_exp = b.expected_trim()
        codes = sorted({x["c"].trim for x in tr})
        b.check(all(abs(c - t_exp) <= 1 for c in codes),
                f"noise: trim took {codes}, model's nearest {t_exp}")
        dut._log.info("noise: cold lock in %d cycles; trim took %s over 3000 cycles", t, codes)
    b.done()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def trim_nearest(dut):
    """The calibration trim's choice between u and u + 1 (N = 10, -40 C, 1.5 ps rms of sampler
    noise, fixed seeds): TRIM_FOUND is the model's nearest code exactly, once where u + 1 is
    nearer (offset 36 ps: codes -8 and -7 settle at -4 and +1 ps) and once where u is nearer
    (39 ps: -1 and +4 ps). With no noise the two votes are 0 and 16 of 16, a tie, and the
    choice can't act; the noise makes the nearer code's vote lie nearer half."""
    for e_pfd, seed in ((36 * PS, 1101), (39 * PS, 1102)):
        b = Bench(dut, COLD, e_pfd=e_pfd, noise=1.5 * PS, seed=seed)
        await b.start()
        k = await b.wait_for(lambda: int(dut.state.value) == S_LOCKDET, COLD_LOCK_BOUND)
        label = f"offset {e_pfd / PS:.0f} ps"
        if b.check(k is not None, f"{label}: calibration trim did not end"):
            found = signed5(await b.read(A_TRIM_FOUND))
            t_exp = b.expected_trim()
            b.check(found == t_exp, f"{label}: TRIM_FOUND {found}, model's nearest {t_exp}")
            dut._log.info("%s: TRIM_FOUND %d, model's nearest %d", label, found, t_exp)
            k = await b.wait_for(lambda: lock_now(b), 512)
            b.check(k is not None, f"{label}: no lock")
        b.done()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def count_window(dut):
    """COUNT edge by edge on a plant chosen so that the chosen band's window holds a DIV32
    edge in its 128th cycle (N = 8, the 125 C table, the ring 0.1 % slow): 128 and 127 cycles
    give different counts there, and COUNT must be the 128-cycle one. The case checks that its
    plant has that property; without it, it fails."""
    b = Bench(dut, HOT, e_pfd=-12 * PS, seed=1201)
    # the ring 0.1 % slow: with trials of 138 cycles the unscaled table's window no longer holds
    # an edge in its 128th cycle (31 edges in both); at x 0.998 it did (31 and 30) until the
    # enable retimer started the ring a cycle after ring_en (ibrim.model.RETIME_CYCLES), which
    # moves DIV32's phase in the window: there x 0.998 reads 30 and 30, x 0.999 31 and 30
    # (x 0.996, 0.997, 0.9975, 0.998 and 0.9985 read equal counts, 22 Dec)
    b.loop.ring_scale = 0.999
    await b.start()
    await b.write(A_RATIO, RATIO_CODE[8])
    k = await b.wait_for(lambda: int(dut.state.value) == S_SETTLE, FAIL_BOUND)
    if b.check(k is not None, "count: band search did not end"):
        band = await b.read(A_BAND_FOUND)
        cnt, exact, short = await check_count(b, "count", band, 0)
        b.check(exact is not None and short is not None and exact != short,
                f"count: the plant does not tell 128 from 127 cycles ({exact}, {short})")
        dut._log.info("count: band %d, COUNT %d, 128 cycles %s, 127 cycles %s", band, cnt,
                      exact, short)
    b.done()


class Script:
    """A scripted sampler for the background trim's rules: from the first cycle of LOCK_DETECT
    on, EARLY is held at one value over each update's vote window, as the script says: 'U' EARLY
    low (the vote pushes the trim up), 'D' EARLY high (down), 'T' EARLY toggling every cycle (a
    tie). Update j's votes are taken from EARLY as driven in cycles c_e + 14 + 32 j ..
    c_e + 29 + 32 j (two synchroniser flops and the update period of the logic's header, c_e the
    first cycle that shows LOCK_DETECT); the script changes EARLY at c_e + 8 + 32 j, in the
    settling part. Before LOCK_DETECT and after the script ends, EARLY is low."""

    def __init__(self, dut, votes):
        self.dut = dut
        self.votes = votes
        self.c_e = None

    def __call__(self, cycle):
        if self.c_e is None:
            if int(self.dut.state.value) != S_LOCKDET:
                return 0
            self.c_e = cycle
        j = max(0, (cycle - self.c_e - 8) // BG_PER)
        if j >= len(self.votes):
            return 0
        v = self.votes[j]
        return {"U": 0, "D": 1, "T": cycle & 1}[v]


async def script_run(dut, label, start, votes, extra=0):
    """Band and trim from the registers (BAND_OVR, TRIM_OVR: no search, no trim search, the trim
    starts at ``start``), then the scripted sampler. Returns the bench, the first LOCK_DETECT
    cycle, the trim after each update, and the updates (0 = the first) at which lock rose and
    lol rose (None if not)."""
    sc = Script(dut, votes)
    b = Bench(dut, COLD, e_pfd=36 * PS, seed=1301, early_force=sc)
    await b.start()
    await b.write(A_BAND, 2)
    await b.write(A_TRIM, start & 0x1F)
    await b.write(A_CTRL, 0x07)
    k = await b.wait_for(lambda: sc.c_e is not None, PREP + 64 + 16)
    if not b.check(k is not None, f"{label}: no LOCK_DETECT"):
        return b, None, [], None, None
    n_upd = len(votes) + extra
    await b.cycles(BG_PER * (n_upd + 1) + 4)
    c_e = sc.c_e
    by = {x["cycle"]: x for x in b.trace}
    # update j is made at the rising edge that the trace shows from cycle c_e + 32 (j + 1) on;
    # the trim pins follow one cycle later
    trims, lock_at, lol_at = [], None, None
    for j in range(n_upd):
        c = c_e + BG_PER * (j + 1)
        if c + 1 not in by:
            break
        trims.append(by[c + 1]["c"].trim)
        if lock_at is None and by[c]["lock"] == 1 and by[c - 1]["lock"] == 0:
            lock_at = j
        if lol_at is None and by[c]["lol"] == 1 and by[c - 1]["lol"] == 0:
            lol_at = j
    rises = [x["cycle"] for x in b.since(c_e)
             if x["lock"] == 1 and by.get(x["cycle"] - 1, x)["lock"] == 0]
    lols = [x["cycle"] for x in b.since(c_e)
            if x["lol"] == 1 and by.get(x["cycle"] - 1, x)["lol"] == 0]
    b.check(all((c - c_e) % BG_PER == 0 for c in rises + lols),
            f"{label}: lock or lol changed off an update (cycles {rises}, {lols}, c_e {c_e})")
    dut._log.info("%s: votes %s, trim after each update %s, lock at update %s, lol at update %s",
                  label, votes, trims, lock_at, lol_at)
    return b, c_e, trims, lock_at, lol_at


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def lock_rules(dut):
    """The lock detector's rules and the hold's, update by update, with a scripted sampler
    (N = 10, band and trim start from the registers, trim start 0 unless stated). Lock detection
    as the first cut's; at lock the hold takes the calibration's code (the start code here) when
    it is one of the two codes of the reversal that made lock, else the anchor, with s toward
    the other code; then a vote against s probes at once, the PROBE_PER-th vote equal to s
    probes, a vote back at the probe code returns, a vote onward moves the held code and probes
    the next one (WALK_LOL moves in a row: lol), a tie at the probe code holds it with s = 0, a
    probe past an end of the range is lol."""
    b, c_e, tr, lk, ll = await script_run(dut, "dither", 0, "UDU")
    b.check(tr == [1, 0, 0] and lk == 2 and ll is None,
            f"dither U D U: trim {tr}, lock at update {lk}, expected [1, 0, 0] and lock at 2 "
            "(held on the start code 0)")
    b.done()
    b, c_e, tr, lk, ll = await script_run(dut, "three codes", 0, "UUDDUUDD")
    b.check(tr[:7] == [1, 2, 1, 0, 0, 0, -1] and lk == 4 and ll == 7,
            f"three codes: trim {tr}, lock at update {lk}, lol {ll}; expected lock at 4 "
            "(anchor 1 from the second update), held on 0 with s up, then a vote against s "
            "probing -1 at once and the vote onward there: a gross loss, lol at 7")
    b.done()
    b, c_e, tr, lk, ll = await script_run(dut, "wide", 0, "UDDDUD")
    b.check(tr == [1, 0, -1, -2, -1, -1] and lk == 5,
            f"wide: trim {tr}, lock at update {lk}; expected lock at 5 (the reversal at update 1 "
            "is lost when the trim leaves the anchor 0; anchor -1 from update 3), held on the "
            "anchor -1")
    b.done()
    b, c_e, tr, lk, ll = await script_run(dut, "ties", 0, "UTDTU")
    b.check(tr == [1, 1, 0, 0, 0] and lk == 4,
            f"ties: trim {tr}, lock at update {lk}, expected [1, 1, 0, 0, 0] and lock at 4")
    b.done()
    b, c_e, tr, lk, ll = await script_run(dut, "walk", 0, "U" * 14, extra=2)
    b.check(tr[:14] == list(range(1, 15)) and lk is None,
            f"walk: trim {tr}, lock at update {lk}; expected 1 .. 14 and no lock")
    if c_e is not None:
        left = [x["cycle"] for x in b.since(c_e) if x["state"] != S_LOCKDET]
        b.check(bool(left) and left[0] == c_e + LD_MAX,
                f"walk: lock detection left at cycle {left[:1]}, expected {c_e + LD_MAX} "
                "(its time-out)")
    b.done()
    votes = "UDU" + "U" * PROBE_PER + "D" + "UUU"
    want = [1, 0, 0] + [0] * (PROBE_PER - 1) + [1, 0] + [0, 0, 0]
    b, c_e, tr, lk, ll = await script_run(dut, "probe", 0, votes)
    b.check(tr == want and lk == 2 and ll is None,
            f"probe: trim {tr}, lock at {lk}, lol at {ll}; expected {want}: the probe at the "
            f"PROBE_PER-th vote equal to s, back at the next")
    b.done()
    votes = ("UDU" + "U" * PROBE_PER + "D" + "D" + "U" + "U" + "U" * (PROBE_PER - 2) + "U"
             + "D")
    want = ([1, 0, 0] + [0] * (PROBE_PER - 1) + [1, 0] + [-1, 0] + [0] + [0] * (PROBE_PER - 2)
            + [1, 0])
    b, c_e, tr, lk, ll = await script_run(dut, "both sides", 0, votes)
    b.check(tr == want and lk == 2 and ll is None,
            f"both sides: trim {tr}, lock at {lk}, lol at {ll}; expected {want}: after the probes "
            "on both sides came back, a vote against s sets s and counts (no probe at once), the "
            "probe after PROBE_PER votes")
    b.done()
    b, c_e, tr, lk, ll = await script_run(dut, "walk away", 0, "UDU" + "D" + "DDDD")
    b.check(lk == 2 and ll == 4 and tr[:5] == [1, 0, 0, -1, -1],
            f"walk away: trim {tr}, lock at {lk}, lol at {ll}; expected lock at 2, the probe "
            "at once against s, then its onward vote a gross loss: lol at 4, the trim on the "
            "probe code -1")
    if ll is not None:
        b.check(bool(b.seen_since(c_e + BG_PER * 5 + 1,
                                  lambda x: x["state"] in (S_PRESET, S_BAND, S_SETTLE))),
                "walk away: no new calibration after lol")
    b.done()
    # the drift's walk (after a probe due by the count, not one made at once): WALK_LOL moves
    votes = "UDU" + "U" * PROBE_PER + "U" * WALK_LOL
    b, c_e, tr, lk, ll = await script_run(dut, "walk on", 0, votes)
    want = [1, 0, 0] + [0] * (PROBE_PER - 1) + [1, 2, 3, 4]
    b.check(lk == 2 and ll == len(votes) - 1 and tr[:len(want)] == want,
            f"walk on: trim {tr}, lock at {lk}, lol at {ll}; expected {want} and lol at "
            f"{len(votes) - 1} (the {WALK_LOL}th move onward in a row after a probe due by "
            "the count)")
    b.done()
    b, c_e, tr, lk, ll = await script_run(dut, "tie at the probe", 0, "UDU" + "DTTTUD")
    b.check(lk == 2 and ll is None and tr == [1, 0, 0, -1, -1, -1, -1, -1, -2],
            f"tie at the probe: trim {tr}, lock at {lk}, lol at {ll}; expected the probe code "
            "-1 held after the tie, s taken from the next vote, a probe at once against it")
    b.done()
    votes = "UDU" + "U" * PROBE_PER + "U"
    want = [15, 14, 14] + [14] * (PROBE_PER - 1) + [15]
    b, c_e, tr, lk, ll = await script_run(dut, "end", 14, votes)
    b.check(lk == 2 and ll == len(votes) - 1 and tr[:len(want)] == want,
            f"end: trim {tr}, lock at {lk}, lol at {ll}; expected lock at 2, held on 14, the "
            f"probe to 15 at update {len(want) - 1} and lol at {len(votes) - 1} (the next probe "
            "past +15)")
    b.done()


class LoseLock:
    """EARLY forced high (the vote pushes the trim down) from ``holds[i]`` cycles after the
    (i + 1)-th rise of lock (the last entry for every later one) until lock falls; the model's
    EARLY otherwise."""

    def __init__(self, dut, holds):
        self.dut = dut
        self.holds = holds
        self.locks = 0
        self.since = None

    def __call__(self, cycle):
        if int(self.dut.lock.value):
            if self.since is None:
                self.since = cycle
                self.locks += 1
            if cycle - self.since >= self.holds[min(self.locks, len(self.holds)) - 1]:
                return 1
            return None
        self.since = None
        return None


@cocotb.test(timeout_time=2000, timeout_unit="us")
async def recal_bounded(dut):
    """Bounded recalibration (N = 10, -40 C): EARLY forced high 100 cycles after every lock, so
    every lock is lost (lol) within LOCK_CLR cycles: after RECAL_MAX recalibrations the next loss
    of lock ends in FAIL with cal_fail, FAIL_CAUSE 4, LOL_COUNT RECAL_MAX + 1 and exactly
    RECAL_MAX band searches after the first. Then the two sides of LOCK_CLR: with the last lock
    held LOCK_CLR / 2 cycles before it is lost, FAIL as well; held LOCK_CLR + 4 updates, the
    count was cleared and the loss of lock recalibrates (no cal_fail)."""
    lock_clr = _K["LOCK_CLR"]
    for holds, fails, label in (([100], True, "every lock lost after 100 cycles"),
                                ([100] * RECAL_MAX + [lock_clr // 2], True,
                                 f"the last lock held {lock_clr // 2} cycles"),
                                ([100] * RECAL_MAX + [lock_clr + 4 * BG_PER], False,
                                 f"the last lock held {lock_clr + 4 * BG_PER} cycles")):
        force = LoseLock(dut, holds)
        b = Bench(dut, COLD, e_pfd=36 * PS, seed=1501, early_force=force)
        await b.start()
        bound = (RECAL_MAX + 1) * (COLD_LOCK_BOUND + 100 + (PROBE_PER + WALK_LOL + 1) * BG_PER) \
            + holds[-1]
        if fails:
            k = await b.wait_for(lambda: int(dut.cal_fail.value) == 1, bound)
            if b.check(k is not None, f"{label}: no cal_fail within {bound} cycles"):
                await b.cycles(2)
                st = await b.read(A_STATUS)
                fc = await b.read(A_FAIL_CAUSE)
                n_lol = await b.read(A_LOL_COUNT)
                searches = sum(1 for i in range(1, len(b.trace)) if b.trace[i]["state"] == S_BAND
                               and b.trace[i - 1]["state"] != S_BAND)
                locks = sum(1 for i in range(1, len(b.trace)) if b.trace[i]["lock"]
                            and not b.trace[i - 1]["lock"])
                b.check(st >> 4 == S_FAIL and st & 0b0111 == 0b0110,
                        f"{label}: STATUS {st:#04x}, expected FAIL with lol and cal_fail")
                b.check(fc == F_LOL, f"{label}: FAIL_CAUSE {fc}, expected {F_LOL}")
                b.check(n_lol == RECAL_MAX + 1, f"{label}: LOL_COUNT {n_lol}")
                b.check(searches == 1 + RECAL_MAX and locks == RECAL_MAX + 1,
                        f"{label}: {searches} band searches and {locks} locks, expected "
                        f"{1 + RECAL_MAX} and {RECAL_MAX + 1}")
                dut._log.info("%s: cal_fail at cycle %d after %d locks and %d recalibrations",
                              label, b.cycle, locks, searches - 1)
        else:
            k = await b.wait_for(lambda: force.locks == RECAL_MAX + 2, bound + COLD_LOCK_BOUND)
            if b.check(k is not None, f"{label}: no lock after the {RECAL_MAX + 1}th loss"):
                n_lol = await b.read(A_LOL_COUNT)
                b.check(int(dut.cal_fail.value) == 0 and n_lol == RECAL_MAX + 1,
                        f"{label}: cal_fail {int(dut.cal_fail.value)}, LOL_COUNT {n_lol}")
                b.check(not b.seen_since(0, lambda x: x["state"] == S_FAIL),
                        f"{label}: FAIL entered")
                dut._log.info("%s: the %dth loss of lock recalibrated; lock again at cycle %d",
                              label, RECAL_MAX + 1, b.cycle)
        b.done()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def overrides_restart(dut):
    """The overrides take effect at a restart (N = 10, -40 C): BAND_OVR and ICP_OVR written while
    locked change nothing (band and icp pins, state, lock) until a restart; the restart then
    uses them (no band search, the BAND and ICP registers on the pins); clearing BAND_OVR while
    it is in effect restarts with a band search; clearing ICP_OVR waits for the next restart."""
    b = Bench(dut, COLD, e_pfd=36 * PS, seed=1401)
    await b.start()
    if await check_cold_lock(b, 10, "before the overrides", t0=0) is None:
        b.done()
    band0, icp0 = int(dut.band.value), int(dut.icp.value)
    icp_o = 3 if icp0 != 3 else 4
    await b.write(A_BAND, (band0 + 3) % 16)
    await b.write(A_ICP, icp_o)
    t_w = b.cycle
    await b.write(A_CTRL, 0x0A)              # BAND_OVR and ICP_OVR, no restart
    await b.cycles(300)
    b.check(not b.seen_since(t_w, lambda x: x["c"].band != band0 or x["c"].icp != icp0
                             or x["state"] != S_LOCKED or not x["lock"]),
            "overrides written while locked changed the pins, the state or lock")
    # a restart takes them: the BAND register's band, no band search
    await b.write(A_BAND, band0)
    await b.write(A_CTRL, 0x0B)
    t_r = b.cycle
    await b.cycles(2)                        # lock falls at the restart, a cycle after the write
    b.check(int(dut.lock.value) == 0, "restart with the overrides: lock still high")
    k = await b.wait_for(lambda: lock_now(b), PREP + 64 + 240 + LD_MAX)
    b.check(k is not None, "restart with BAND_OVR: no lock")
    b.check(not b.seen_since(t_r + 2, lambda x: x["state"] in (S_BAND, S_PRESET)
                             or x["c"].free_run),
            "restart with BAND_OVR: a band search ran")
    b.check(bool(b.seen_since(t_r, lambda x: x["state"] == S_PREP)), "restart: no prep")
    b.check(not b.seen_since(t_r + 3, lambda x: x["c"].icp != icp_o),
            f"restart with ICP_OVR: icp pins not the ICP register {icp_o}")
    # clearing BAND_OVR while it is in effect: a restart with a band search
    await b.cycles(50)
    t_c = b.cycle
    await b.write(A_CTRL, 0x08)              # ICP_OVR stays, BAND_OVR cleared, no restart bit
    await b.cycles(4)
    b.check(int(dut.state.value) == S_PRESET and int(dut.lock.value) == 0
            and int(dut.free_run.value) == 1 and int(dut.vc_preset.value) == 1,
            f"clearing BAND_OVR in effect: state {int(dut.state.value)}, not a band search's "
            "PRESET_WAIT")
    t = await check_cold_lock(b, 10, "after clearing BAND_OVR", t0=t_c + 1, icp_ovr=icp_o)
    b.check(int(dut.icp.value) == icp_o, "ICP_OVR held through the new calibration")
    if t is not None:
        # clearing ICP_OVR (BAND_OVR not in effect): nothing until the next restart
        t_i = b.cycle
        await b.write(A_CTRL, 0x00)
        await b.cycles(100)
        b.check(not b.seen_since(t_i, lambda x: x["c"].icp != icp_o or x["state"] != S_LOCKED),
                "clearing ICP_OVR changed the icp pins or the state before a restart")
        await b.write(A_CTRL, 0x01)
        await b.cycles(4)
        b.check(int(dut.icp.value) == icp_expected(2, int(dut.band.value)) or
                int(dut.state.value) in (S_BAND, S_PRESET)
                and int(dut.icp.value) == icp_expected(2, 1),
                f"restart: icp {int(dut.icp.value)}, not the table's")
    b.done()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def clk_en_gate(dut):
    """clk_en (N = 10, -40 C): low while rst_n is low and through the cold lock's band search,
    prep, settle, trim and lock detection, high from the cycle after lock rises; at a restart it
    falls with lock; at a ratio write it falls at the write, a cycle before the ratio pins change
    and lock falls; rst_n low drops it at once (asynchronous), with ring_en. (Loss of lock:
    loss_of_lock; standby, one cycle before ring_en: standby_wake.)"""
    b = Bench(dut, COLD, e_pfd=36 * PS, seed=1601)
    await b.start()
    b.check(b.reset_clk_en == ["0", "0"], f"clk_en {b.reset_clk_en} while rst_n was low")
    if await check_cold_lock(b, 10, "clk_en", t0=0) is None:
        b.done()
    await b.cycles(40)
    check_clk_en_lock(b, "cold lock", 1, b.cycle - 1)
    # a restart
    t_r = b.cycle
    await b.write(A_CTRL, 0x01)
    await b.cycles(4)
    c_off = first_cycle(b, t_r, lambda x: not x["clk_en"])
    c_unl = first_cycle(b, t_r, lambda x: not x["lock"])
    b.check(c_off is not None and c_off == c_unl,
            f"restart: clk_en fell at cycle {c_off}, lock at {c_unl}: not together")
    t = await check_cold_lock(b, 10, "after the restart", t0=t_r)
    if t is not None:
        await b.cycles(40)
        check_clk_en_lock(b, "after the restart", t_r + 4, b.cycle - 1)
    # a ratio write: clk_en falls first
    t_q = b.cycle
    await b.write(A_RATIO, RATIO_CODE[8])
    await b.cycles(4)
    c_off = first_cycle(b, t_q, lambda x: not x["clk_en"])
    c_rat = first_cycle(b, t_q, lambda x: x["c"].ratio == RATIO_CODE[8])
    c_unl = first_cycle(b, t_q, lambda x: not x["lock"])
    c_park = first_cycle(b, t_q, lambda x: not x["c"].ring_en)
    b.check(None not in (c_off, c_rat, c_unl, c_park) and c_unl == c_off + 1
            and c_park == c_off + 2 and c_rat == c_park + 1,
            f"ratio write: clk_en fell at cycle {c_off}, lock at {c_unl}, ring_en at {c_park}, "
            f"ratio pins at {c_rat}: not clk_en, lock, the park, then N a cycle apart")
    t = await check_cold_lock(b, 8, "after the ratio write", t0=t_q)
    if t is not None:
        # rst_n low: everything at once
        await Timer(2000, unit="ps")
        dut.rst_n.value = 0
        await Timer(1, unit="ps")
        b.check(int(dut.clk_en.value) == 0 and int(dut.ring_en.value) == 0
                and int(dut.lock.value) == 0,
                "rst_n low: clk_en, ring_en or lock not low at once")
        dut.rst_n.value = 1
    b.done()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def standby_droop(dut):
    """The lpf bench's worst standby droop, 57 mV in 100 us at 125 C (N = 10, the 125 C table):
    100 us of standby from LOCKED with that droop, then the wake. The logic's response: VCTRL
    wakes 57 mV low, the loop closes with no band search and relocks by the wake's rule within
    RELOCK_BOUND cycles; lock holds for 300 cycles and a probe's period more, the trim within
    one code of the model's nearest, and in the last probe period on one code but for one
    probe. (Were the droop out of the loop's reach, loss of lock would follow and a band
    search; this case fails then and says so.)"""
    droop = 0.057 / 100e-6                    # V/s
    b = Bench(dut, HOT, e_pfd=-20 * PS, seed=1701, droop=droop)
    await b.start()
    if await check_cold_lock(b, 10, "droop: before standby", t0=0) is None:
        b.done()
    await b.cycles(100)
    band0, trim0 = int(dut.band.value), signed5(int(dut.trim.value))
    v_sb = b.loop.v
    dut.standby.value = 1
    await b.cycles(10000)
    v_w = b.loop.v
    dut.standby.value = 0
    t_wake = b.cycle
    k = await b.wait_for(lambda: lock_now(b), RELOCK_BOUND)
    searched = bool(b.seen_since(t_wake, lambda x: x["state"] == S_BAND or x["lol"]))
    dut._log.info("droop: VCTRL %.4f V at standby, %.4f V at the wake (%.1f mV); relock %s "
                  "cycles after the wake; band search %s", v_sb, v_w, (v_sb - v_w) * 1e3,
                  None if k is None else b.cycle - t_wake, searched)
    b.check(abs((v_sb - v_w) - 0.057) < 0.002, f"droop: VCTRL fell {(v_sb - v_w) * 1e3:.1f} mV")
    b.check(k is not None and not searched,
            f"droop: no relock within {RELOCK_BOUND} cycles of the wake, or a band search")
    if k is not None:
        t_l = b.cycle + 1
        await b.cycles(300 + PROBE_CYC)
        tr = b.since(t_l)
        b.check(not any(x["lock"] == 0 for x in tr) and int(dut.band.value) == band0,
                "droop: lock fell or the band changed after the relock")
        # settled: in the last probe period one code, but for one probe of BG_PER cycles
        last = [x["c"].trim for x in tr[-PROBE_CYC:]]
        h = max(set(last), key=last.count)
        b.check(sum(1 for t in last if t != h) <= BG_PER,
                f"droop: {sum(1 for t in last if t != h)} of the last {PROBE_CYC} cycles off the "
                f"held code {h} (codes {sorted(set(last))}): the hold did not settle")
        t_m = b.expected_trim()
        b.check(all(abs(x["c"].trim - t_m) <= 1 for x in tr),
                f"droop: trim {sorted({x['c'].trim for x in tr})}, held code {trim0} before "
                f"standby, the model's nearest {t_m}")
    b.done()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def standby_update(dut):
    """A standby request whose state change lands on the hold's update cycle at which a probe is
    due, one cycle before it and one after (N = 10, -40 C). On and before the update: the update
    is not made, the trim stays on the held code through standby; after it: the probe was made
    and the trim stays on the probe code through standby. Band held in every case; at the wake
    the trim is back on the held code by the time the pump starts in the prep, lock again at the
    first update after the prep with no band search or trim search, and the hold goes on
    (probes within one code of the held code, returning) for 300 cycles."""
    for off in (-1, 0, 1):
        label = f"standby at the update {off:+d}"
        b = Bench(dut, COLD, e_pfd=36 * PS, seed=1801 + off)
        await b.start()
        if await check_cold_lock(b, 10, label, t0=0) is None:
            b.done()
        # the request at a falling edge reaches the state three rising edges later, when the
        # update counter has moved two more: the update (bg_tmr = BG_PER - 1) is at the entry
        # when the request comes at bg_tmr = BG_PER - 3
        v = BG_PER - 3 + off
        k = await b.wait_for(lambda: int(dut.probing.value) == 0
                             and int(dut.pcnt.value) == PROBE_PER - 1
                             and int(dut.bg_tmr.value) == v, PROBE_CYC + BG_PER)
        if not b.check(k is not None, f"{label}: no probe due within {PROBE_CYC + BG_PER} cycles"):
            b.done()
            continue
        h = int(dut.hold_h.value)
        h = h - 32 if h & 0x10 else h
        p = h + (1 if int(dut.s_up.value) else -1)
        band0 = int(dut.band.value)
        dut.standby.value = 1
        t_sb = b.cycle
        await b.cycles(200)
        want = p if off > 0 else h
        sb = [x for x in b.trace if x["state"] == S_STANDBY and x["cycle"] > t_sb]
        b.check(bool(sb) and all(x["c"].trim == want and x["c"].band == band0 for x in sb),
                f"{label}: trim {sorted({x['c'].trim for x in sb})} in standby, expected {want} "
                f"(held {h}, probe {p}); band {sorted({x['c'].band for x in sb})}, was {band0}")
        b.check(int(dut.hold_h.value) & 0x1F == h & 0x1F, f"{label}: the held code moved")
        dut.standby.value = 0
        t_wake = b.cycle
        k = await b.wait_for(lambda: lock_now(b), RELOCK_BOUND)
        c_pen = first_cycle(b, t_wake, lambda x: x["c"].pump_en)
        b.check(c_pen is not None and all(x["c"].trim == h for x in b.trace
                                          if c_pen <= x["cycle"] <= b.cycle),
                f"{label}: trim not on the held code {h} from the pump's start in the prep to "
                "the relock")
        b.check(k is not None and b.cycle - t_wake <= PREP_CYC + 1 + BG_PER + 8,
                f"{label}: relock {None if k is None else b.cycle - t_wake} cycles after the "
                "wake, not at the first update after the prep")
        b.check(not b.seen_since(t_wake, lambda x: x["state"] in (S_BAND, S_TRIM)),
                f"{label}: a band search or trim search at the wake")
        if k is not None:
            t_l = b.cycle + 1
            await b.cycles(300)
            tr = b.since(t_l)
            b.check(not any(x["lock"] == 0 or x["c"].band != band0 for x in tr),
                    f"{label}: lock fell or the band changed after the relock")
            b.check({x["c"].trim for x in tr} == {h, p},
                    f"{label}: trim {sorted({x['c'].trim for x in tr})} after the relock, "
                    f"expected the held code {h} and the probe {p}")
            dut._log.info("%s: trim %d in standby (held %d, probe %d), relock %d cycles after "
                          "the wake", label, want, h, p, t_l - 1 - t_wake)
        b.done()


# ---- the third cut's cases: reset and a lost reference; standby, restart and FAIL

def check_standby_entry(b, label, c_sb):
    """Standby's entry from the first cycle c_sb that reads STANDBY: clk_en low from c_sb on,
    ring_en low from c_sb + 1; pump_en and cap_iso keep their values at c_sb + 1 and are low and
    high from c_sb + 2 (a reference cycle after the ring parked)."""
    by = {x["cycle"]: x for x in b.trace}
    if not b.check(all(c in by for c in (c_sb, c_sb + 1, c_sb + 2)),
                   f"{label}: standby's entry cycles not recorded"):
        return
    b.check(not any(x["clk_en"] for x in b.since(c_sb)), f"{label}: clk_en high in standby")
    b.check(not any(x["c"].ring_en for x in b.since(c_sb + 1) if x["state"] == S_STANDBY),
            f"{label}: ring_en high in standby")
    b.check(by[c_sb + 1]["c"].pump_en == by[c_sb]["c"].pump_en
            and by[c_sb + 1]["c"].cap_iso == by[c_sb]["c"].cap_iso,
            f"{label}: pump_en or cap_iso changed with ring_en at standby's entry")
    b.check(all(not x["c"].pump_en and x["c"].cap_iso for x in b.since(c_sb + 2)
                if x["state"] == S_STANDBY),
            f"{label}: pump_en high or cap_iso low in standby from its second cycle")


async def ref_stop(b, high, ns, div_hz):
    """Stops clk_ref at its high (``high``) or low level for ``ns`` nanoseconds, DIV32 toggling
    at ``div_hz`` meanwhile (None: DIV32 stopped too), then starts it again at the same phase.
    Returns (time of the last rising clk_ref edge, times at which lock and clk_en fell (None if
    they did not), EVENTS read with clk_ref stopped) in ps."""
    d = b.dut
    if high:
        await RisingEdge(d.clk_ref)
    else:
        await FallingEdge(d.clk_ref)
    t_edge = int(get_sim_time(unit="ps")) - (0 if high else T_REF_PS // 2)
    b.clock.cancel()
    d.clk_ref.value = 1 if high else 0
    await Timer(T_REF_PS, unit="ps")      # the plant's DIV32 edges of the cycle under way
    t_lock = t_clk = None
    half = None if div_hz is None else int(round(0.5e12 / div_hz))
    ev = None
    next_div = half
    t = 0
    step = 1000                           # polled every ns
    while t < ns * 1000:
        await Timer(step, unit="ps")
        t += step
        now = int(get_sim_time(unit="ps"))
        if half is not None and t >= next_div:
            b.div_level ^= 1
            d.div32.value = b.div_level
            if b.div_level:
                b.rise_ps.append(now)
            next_div += half
        if t_lock is None and int(d.lock.value) == 0:
            t_lock = now
        if t_clk is None and int(d.clk_en.value) == 0:
            t_clk = now
        if ev is None and t >= ns * 1000 - 5000:
            d.reg_we.value = 0
            d.reg_addr.value = A_EVENTS
            await Timer(1, unit="ps")
            ev = int(d.reg_rdata.value)
    b.clock = cocotb.start_soon(Clock(d.clk_ref, T_REF_PS, unit="ps").start(start_high=high))
    _running.append(b.clock)
    return t_edge, t_lock, t_clk, ev


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def ref_lost(dut):
    """A lost reference, N = 10 and N = 6 (-40 C): clk_ref stopped while locked (held high and
    held low), DIV32 running on at the ring's slowest (VCTRL at the bottom of its range, as the
    transistor loop with REF held showed): lock and clk_en fall with no clk_ref edge within the
    watchdog's bound ((REFWD_MAX + 3) DIV32 periods of the last clk_ref rise), EVENTS bit 0
    reads 1 with clk_ref stopped; clk_ref started again: the logic recalibrates (PRESET_WAIT,
    a band search, lock), EVENTS bit 0 stays set (sticky) until a write of 1 clears it. With
    DIV32 running at the lock rate the same; with no DIV32 edge (not seen on the transistors)
    the watchdog has no clock and lock is held: recorded as a figure, not a pass."""
    for n, high, seed in ((10, True, 2101), (10, False, 2102), (6, True, 2103)):
        label = f"N = {n}, clk_ref held {'high' if high else 'low'}"
        b = Bench(dut, COLD, e_pfd=36 * PS, seed=seed)
        await b.start()
        if n != 10:
            await b.write(A_RATIO, RATIO_CODE[n])
        if await check_cold_lock(b, n, f"{label}: before", t0=0) is None:
            b.done()
            continue
        await b.cycles(100)
        band = int(dut.band.value)
        f_slow = b.loop.ring_scale * b.loop.table.f(band, b.loop.table.v_min)
        div_hz = f_slow / m.PRESCALE
        t_edge, t_lock, t_clk, ev = await ref_stop(b, high, 3000, div_hz)
        t_div = 1e12 / div_hz
        bound = (REFWD_MAX + 3) * t_div
        if b.check(t_lock is not None and t_clk is not None,
                   f"{label}: lock {t_lock}, clk_en {t_clk}: not low with clk_ref stopped"):
            lat = t_lock - t_edge
            b.check(t_lock == t_clk, f"{label}: lock fell at {t_lock} ps, clk_en at {t_clk} ps")
            b.check((REFWD_MAX - 1) * t_div - REFWD_DIV * T_REF_PS <= lat <= bound,
                    f"{label}: lock fell {lat / 1e3:.1f} ns after the last clk_ref rise, the "
                    f"watchdog's bound {bound / 1e3:.1f} ns (DIV32 at {div_hz / 1e6:.2f} MHz)")
            dut._log.info("%s: lost-reference latency %.1f ns (DIV32 at %.2f MHz, the ring at "
                          "%.1f MHz)", label, lat / 1e3, div_hz / 1e6, f_slow / 1e6)
        b.check(ev == 1, f"{label}: EVENTS {ev} with clk_ref stopped, expected bit 0 set")
        t_back = b.cycle
        k = await b.wait_for(lambda: int(dut.state.value) == S_PRESET, 8)
        b.check(k is not None, f"{label}: no recalibration when clk_ref came back")
        t = await check_cold_lock(b, n, f"{label}: after", t0=t_back)
        if t is not None:
            dut._log.info("%s: lock again %d cycles after clk_ref came back", label, t)
            b.check((await b.read(A_EVENTS)) == 1, f"{label}: EVENTS bit 0 not sticky")
            await b.write(A_EVENTS, 0x00)
            b.check((await b.read(A_EVENTS)) == 1, f"{label}: a write of 0 cleared EVENTS")
            await b.write(A_EVENTS, 0x01)
            b.check((await b.read(A_EVENTS)) == 0, f"{label}: a write of 1 left EVENTS set")
            b.check(lock_now(b) and int(dut.clk_en.value) == 1,
                    f"{label}: lock or clk_en low after the relock")
        b.done()
    # no DIV32 edge while clk_ref is stopped: nothing in the logic has a clock
    b = Bench(dut, COLD, e_pfd=36 * PS, seed=2104)
    await b.start()
    if await check_cold_lock(b, 10, "DIV32 stopped too: before", t0=0) is not None:
        await b.cycles(100)
        _, t_lock, _, ev = await ref_stop(b, True, 2000, None)
        dut._log.info("clk_ref and DIV32 both stopped for 2 us: lock %s (the watchdog has no "
                      "clock), EVENTS %s", "held" if t_lock is None else "fell", ev)
    b.done()


def gross_scales(b, band):
    """Ring scales at which the lock band's ring is 5 % off N f_ref at the end of VCTRL's range
    that would correct it: (5 % fast at the bottom, 5 % slow at the top)."""
    t = b.loop.table
    f_target = 10 / m.T_REF
    return 1.05 * f_target / t.f(band, t.v_min), 0.95 * f_target / t.f(band, t.v_max)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def gross_lol(dut):
    """A gross loss of lock (N = 10, -40 C): just after a probe of the hold returned, the ring
    jumps to 5 % off beyond what VCTRL can take back (5 % fast at the bottom of its range, and
    in a second run 5 % slow at the top). Against s the hold probes at once and the vote there
    goes on: lol, lock and clk_en low within 100 cycles (1 us) of the jump; with s the hold's
    rule: lol at the (PROBE_PER + WALK_LOL)th update. Both directions must occur."""
    seen = {}
    for fast, seed in ((True, 2201), (False, 2202)):
        label = f"ring 5 % {'fast' if fast else 'slow'}"
        b = Bench(dut, COLD, e_pfd=36 * PS, seed=seed)
        await b.start()
        if await check_cold_lock(b, 10, f"{label}: before", t0=0) is None:
            b.done()
            continue
        pr = await first_probe(b, label, PROBE_CYC + BG_PER)
        if pr is None:
            b.done()
            continue
        h, s_dir, _ = pr
        sc_fast, sc_slow = gross_scales(b, int(dut.band.value))
        b.loop.ring_scale = sc_fast if fast else sc_slow
        t_jump = b.cycle
        bound = (PROBE_PER + WALK_LOL) * BG_PER + 8
        k = await b.wait_for(lambda: int(dut.lol.value) == 1, bound + 8)
        if b.check(k is not None, f"{label}: no lol within {bound + 8} cycles"):
            t_lol = b.cycle
            await b.cycles(2)                  # the plant's record of the lol cycle
            w_dir = -1 if fast else 1          # fast: EARLY high, the vote pushes the trim down
            with_s = (w_dir == s_dir)
            lat = t_lol - t_jump
            seen[with_s] = lat
            es = [x["e"] for x in b.since(t_jump + 2) if x["e"] is not None]
            b.check(bool(es) and min(abs(e) for e in es) > 0.045 * m.T_REF,
                    f"{label}: the error after the jump {min(abs(e) for e in es) / PS:.0f} ps "
                    "at least, not a ring 5 % off")
            if with_s:
                n_upd = PROBE_PER + WALK_LOL
                b.check((n_upd - 1) * BG_PER <= lat <= n_upd * BG_PER + 8,
                        f"{label}: lol {lat} cycles after the jump (with s), the hold's rule "
                        f"gives {n_upd} updates")
            else:
                b.check(lat <= 100, f"{label}: lol {lat} cycles after the jump (against s), "
                        "more than 100 (1 us)")
            by = {x["cycle"]: x for x in b.trace}
            c1 = first_cycle(b, t_jump, lambda x: x["lol"] == 1)
            b.check(c1 is not None and by[c1]["lock"] == 0 and by[c1]["clk_en"] == 0
                    and by[c1 - 1]["clk_en"] == 1,
                    f"{label}: lock and clk_en did not fall with lol (lol at cycle {c1})")
            dut._log.info("%s: held code %d, s %+d, the vote %+d (%s s): lol, lock and clk_en "
                          "low %d cycles after the jump", label, h, s_dir, w_dir,
                          "with" if with_s else "against", lat)
        b.done()
    assert set(seen) == {True, False}, f"the jumps covered with s: {sorted(seen)}, not both"


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def restart_at_standby(dut):
    """A restart that lands in the cycle standby is taken (N = 10 locked, -40 C): a RATIO write
    (N = 8) whose restart reaches the state machine at standby's entry, and one whose write
    itself lands there; and CTRL's restart bit at the entry. Each is kept: after 100 cycles of
    standby the wake runs a full calibration (PRESET_WAIT, a band search) and locks at the
    written ratio, with the ratio pins, the RATIO register and the band at the new N."""
    for what, off, seed in (("RATIO", 0, 2301), ("RATIO", 1, 2302), ("CTRL", 0, 2303)):
        label = f"{what} write, {'the write' if off else 'its restart'} at standby's entry"
        b = Bench(dut, COLD, e_pfd=36 * PS, seed=seed)
        await b.start()
        if await check_cold_lock(b, 10, f"{label}: before", t0=0) is None:
            b.done()
            continue
        await b.cycles(50)
        # standby set at a falling edge F reaches the state at the rising edge F + 2.5; a write
        # set up at F + 1 + off is taken at F + 1.5 + off, its restart at F + 2.5 + off
        dut.standby.value = 1
        if off:
            await b.cycles(1)
        await b.write(A_RATIO if what == "RATIO" else A_CTRL,
                      RATIO_CODE[8] if what == "RATIO" else 0x01)
        rq = []
        for _ in range(4):
            rq.append((int(dut.restart_req.value), int(dut.state.value)))
            await FallingEdge(dut.clk_ref)
        rq.append((int(dut.restart_req.value), int(dut.state.value)))
        # the entry: the first sample reading STANDBY; the restart was high one sample before it
        # (the rising edge between them took both) or (off) at the sample that reads STANDBY
        i_sb = next((i for i, (_, st) in enumerate(rq) if st == S_STANDBY), None)
        j_rq = next((i for i, (r, _) in enumerate(rq) if r), None)
        b.check(i_sb is not None and j_rq is not None and j_rq == i_sb - 1 + off,
                f"{label}: restart_req and state {rq}: the restart did not land where it "
                "should")
        await b.cycles(100)
        dut.standby.value = 0
        t_w = b.cycle
        n_new = 8 if what == "RATIO" else 10
        t = await check_cold_lock(b, n_new, f"{label}: after the wake", t0=t_w)
        b.check(bool(b.seen_since(t_w, lambda x: x["state"] == S_BAND)),
                f"{label}: no band search after the wake")
        if t is not None:
            b.check((await b.read(A_RATIO)) == RATIO_CODE[n_new], f"{label}: RATIO register")
            dut._log.info("%s: the wake ran a full calibration, lock at N = %d %d cycles after "
                          "it", label, n_new, t)
        b.done()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def standby_twice(dut):
    """A second standby inside the wake's PUMP_PREP (N = 10, -40 C; the offset drifted five
    codes first, and the hold followed it, so that the held code lies far from the lock
    detector's anchor): the first wake from the hold, standby again in its prep for 100 cycles,
    then the wake. The hold's history is kept:
    the trim on the held code from the pump's start, relock at the first update after the prep
    (within PREP + BG_PER + 8 cycles of the second wake) with no band or trim search, the hold
    for 300 cycles after; and the entry's order (ring_en, then pump_en and cap_iso) both times."""
    b = Bench(dut, COLD, e_pfd=42 * PS, seed=2401, drift=0.01 * PS)
    await b.start()
    if await check_cold_lock(b, 10, "before standby", t0=0) is None:
        b.done()
    # the offset drifts 25 ps (five codes) in 2500 cycles and the hold follows it, so that the
    # held code lies far from the lock detector's anchor; then it stops and the hold settles
    found = signed5(await b.read(A_TRIM_FOUND))
    await b.cycles(2500)
    b.loop.drift = 0.0
    await b.cycles(2 * PROBE_CYC)
    h = signed5(int(dut.hold_h.value))
    b.check(abs(h - found) >= 4, f"the held code {h} lies within 3 codes of TRIM_FOUND {found}: "
            "the drift did not move it")
    band0 = int(dut.band.value)
    dut.standby.value = 1
    t1 = b.cycle
    await b.cycles(100)
    check_standby_entry(b, "first standby", first_cycle(b, t1, lambda x: x["state"] == S_STANDBY))
    dut.standby.value = 0
    k = await b.wait_for(lambda: int(dut.state.value) == S_PREP, 8)
    b.check(k is not None, "first wake: no PUMP_PREP")
    await b.cycles(6)
    dut.standby.value = 1
    t2 = b.cycle
    await b.cycles(100)
    c2 = first_cycle(b, t2, lambda x: x["state"] == S_STANDBY)
    b.check(c2 is not None and b.trace[[x["cycle"] for x in b.trace].index(c2) - 1]["state"]
            == S_PREP, "second standby: not entered from the wake's prep")
    if c2 is not None:
        check_standby_entry(b, "second standby", c2)
    dut.standby.value = 0
    t_w = b.cycle
    k = await b.wait_for(lambda: lock_now(b), RELOCK_BOUND)
    b.check(k is not None and b.cycle - t_w <= PREP_CYC + 1 + BG_PER + 8,
            f"second wake: relock {None if k is None else b.cycle - t_w} cycles after it, not "
            "at the first update after the prep (the hold's history lost)")
    b.check(not b.seen_since(t1, lambda x: x["state"] in (S_BAND, S_TRIM, S_PRESET)),
            "a band search or trim search after the standbys")
    c_pen = first_cycle(b, t_w, lambda x: x["c"].pump_en)
    b.check(c_pen is not None and all(x["c"].trim == h for x in b.trace
                                      if c_pen <= x["cycle"] <= b.cycle),
            f"second wake: trim not on the held code {h} from the pump's start to the relock")
    if k is not None:
        dut._log.info("standby twice: relock %d cycles after the second wake", b.cycle - t_w)
        t_l = b.cycle + 1
        await b.cycles(300)
        b.check(not any(x["lock"] == 0 or x["c"].band != band0 for x in b.since(t_l)),
                "after the second wake: lock fell or the band changed")
    b.done()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def standby_states(dut):
    """Standby during PRESET_WAIT, PUMP_PREP (after the band search), SETTLE, TRIM, a cold
    LOCK_DETECT and FAIL (N = 10, -40 C), 200 cycles each, then the wake: the entry's order
    (clk_en low, ring_en low, pump_en and cap_iso a cycle later), band and trim held in standby;
    at the wake a full calibration (a band search) from every state before the calibration's
    trim had ended and from FAIL (which fails again on its plant, the ring at half speed), and
    from the cold LOCK_DETECT the wake's prep and lock detection with no band search."""
    for st, after, seed in ((S_PRESET, 20, 2501), (S_PREP, 5, 2502), (S_SETTLE, 20, 2503),
                            (S_TRIM, 100, 2504), (S_LOCKDET, 40, 2505), (S_FAIL, 20, 2506)):
        label = f"standby in state {st}"
        b = Bench(dut, COLD, e_pfd=36 * PS, seed=seed)
        if st == S_FAIL:
            b.loop.ring_scale = 0.5
        await b.start()
        k = await b.wait_for(lambda: int(dut.state.value) == st, COLD_LOCK_BOUND)
        if not b.check(k is not None, f"{label}: the state was not reached"):
            b.done()
            continue
        await b.cycles(after)
        b.check(int(dut.state.value) == st, f"{label}: left the state before standby")
        band0, trim0 = int(dut.band.value), int(dut.trim.value)
        dut.standby.value = 1
        t_sb = b.cycle
        await b.cycles(200)
        c_sb = first_cycle(b, t_sb, lambda x: x["state"] == S_STANDBY)
        if b.check(c_sb is not None, f"{label}: no standby"):
            check_standby_entry(b, label, c_sb)
            sb = [x for x in b.since(c_sb) if x["state"] == S_STANDBY]
            b.check(all(x["c"].band == band0 and (x["c"].trim & 0x1F) == trim0 for x in sb),
                    f"{label}: band or trim moved in standby")
        dut.standby.value = 0
        t_w = b.cycle
        if st == S_FAIL:
            k = await b.wait_for(lambda: int(dut.state.value) == S_FAIL, FAIL_BOUND)
            b.check(k is not None and bool(b.seen_since(t_w, lambda x: x["state"] == S_BAND)),
                    f"{label}: the wake did not run a band search to FAIL again")
        elif st == S_LOCKDET:
            k = await b.wait_for(lambda: lock_now(b), PREP + 8 + LD_MAX)
            b.check(k is not None, f"{label}: no lock after the wake")
            b.check(not b.seen_since(t_w, lambda x: x["state"] in (S_BAND, S_PRESET, S_TRIM)),
                    f"{label}: a band or trim search after the wake")
            b.check(bool(b.seen_since(t_w, lambda x: x["state"] == S_PREP)),
                    f"{label}: no prep at the wake")
        else:
            t = await check_cold_lock(b, 10, f"{label}: after the wake", t0=t_w)
            b.check(bool(b.seen_since(t_w, lambda x: x["state"] == S_BAND)),
                    f"{label}: the wake did not run a full calibration")
            if t is not None:
                dut._log.info("%s: lock %d cycles after the wake", label, t)
        b.done()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def standby_reset(dut):
    """Standby held through reset (N = 10, -40 C): RESET goes to STANDBY with ring_en low
    throughout (no pulse), cap_iso high a cycle after; the wake runs a full calibration and
    locks."""
    b = Bench(dut, COLD, e_pfd=36 * PS, seed=2601)
    await b.start(standby=1)
    await b.cycles(100)
    states = [x["state"] for x in b.trace]
    b.check(not any(x["c"].ring_en for x in b.trace),
            f"standby through reset: ring_en high (states {sorted(set(states))})")
    b.check(S_BAND not in states and S_PRESET not in states and states[-1] == S_STANDBY,
            f"standby through reset: states {sorted(set(states))}, not RESET then STANDBY")
    c_sb = first_cycle(b, 0, lambda x: x["state"] == S_STANDBY)
    if b.check(c_sb is not None, "standby through reset: no STANDBY"):
        check_standby_entry(b, "standby through reset", c_sb)
    dut.standby.value = 0
    t_w = b.cycle
    await check_cold_lock(b, 10, "wake after standby through reset", t0=t_w)
    b.done()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def ratio_band_ovr(dut):
    """A RATIO write with BAND_OVR in effect (-40 C, the ring 3 % fast so that band 4 reaches
    1 GHz and 800 MHz):
    locked at N = 10 on the BAND register's band, RATIO written to N = 8: clk_en and lock fall,
    the ring parks, and only then (a cycle later) the ratio pins change; no cycle runs the
    closed loop at the new N before the prep, VCTRL moves by less than 1 mV from the last closed
    cycle at N = 10 to the first at N = 8, and the loop locks at N = 8 with no band search."""
    b = Bench(dut, COLD, e_pfd=36 * PS, seed=2701)
    # the ring 3 % fast, so that one band of the -40 C table spans 800 MHz to 1 GHz
    b.loop.ring_scale = 1.03
    t = b.loop.table
    bands = [k for k in range(16) if t.vctrl_for(k, 1e9 / 1.03) is not None
             and t.vctrl_for(k, 0.8e9 / 1.03) is not None]
    if not b.check(bool(bands), "no band of the table reaches 800 MHz and 1 GHz"):
        b.done()
    band = bands[0]
    await b.start()
    await b.write(A_BAND, band)
    await b.write(A_CTRL, 0x03)
    k = await b.wait_for(lambda: lock_now(b), PRESET_CYC + PREP + 64 + 240 + LD_MAX)
    if not b.check(k is not None, f"BAND_OVR on band {band}: no lock at N = 10"):
        b.done()
    await b.cycles(200)
    t_q = b.cycle
    await b.write(A_RATIO, RATIO_CODE[8])
    await b.cycles(3)                   # lock falls at the restart, a cycle after the write
    k = await b.wait_for(lambda: lock_now(b), PREP + 64 + 240 + LD_MAX + 16)
    b.check(k is not None, "no lock at N = 8 after the ratio write")
    tr = b.since(t_q)
    c_rat = first_cycle(b, t_q, lambda x: x["c"].ratio == RATIO_CODE[8])
    c_park = first_cycle(b, t_q, lambda x: not x["c"].ring_en)
    b.check(None not in (c_rat, c_park) and c_rat == c_park + 1,
            f"ratio pins changed at cycle {c_rat}, the ring parked at {c_park}")
    closed_new = [x["cycle"] for x in tr if x["c"].ratio == RATIO_CODE[8] and x["c"].ring_en
                  and not x["c"].free_run and x["state"] not in (S_SETTLE, S_TRIM, S_LOCKDET,
                                                                 S_LOCKED)]
    b.check(not closed_new, f"the closed loop ran at the new N before the prep (cycles "
            f"{closed_new[:3]})")
    last10 = [x for x in tr if x["c"].ratio == RATIO_CODE[10] and x["e"] is not None]
    first8 = [x for x in tr if x["c"].ratio == RATIO_CODE[8] and x["e"] is not None
              and x["state"] in (S_SETTLE, S_TRIM, S_LOCKDET, S_LOCKED)]
    if b.check(bool(last10) and bool(first8), "no closed cycles on one side of the write"):
        dv = first8[0]["v"] - last10[-1]["v"]
        b.check(abs(dv) < 1e-3, f"VCTRL moved {dv * 1e3:.1f} mV between the last closed cycle "
                "at N = 10 and the first at N = 8")
        dut._log.info("ratio write with BAND_OVR: VCTRL moved %.3f mV from the last closed "
                      "cycle at N = 10 to the first after the prep at N = 8, whose error is "
                      "%.1f ps", dv * 1e3, first8[0]["e"] / PS)
    b.check(not b.seen_since(t_q, lambda x: x["state"] in (S_BAND, S_PRESET)),
            "a band search after the ratio write with BAND_OVR")
    b.done()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def reset_midrun(dut):
    """A reset asserted in mid-run (N = 8 locked, -40 C; rst_n low 3.3 cycles from mid-cycle):
    ring_en, clk_en, lock and pump_en low at once; the registers back to their reset values
    (RATIO N = 10); after the release the cold lock at N = 10 as from power-up."""
    b = Bench(dut, COLD, e_pfd=-22 * PS, seed=2801)
    await b.start()
    await b.write(A_RATIO, RATIO_CODE[8])
    if await check_cold_lock(b, 8, "before the reset", t0=0) is None:
        b.done()
    await b.cycles(50)
    await Timer(3300, unit="ps")
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    b.check(all(int(getattr(dut, p).value) == 0 for p in ("ring_en", "clk_en", "lock",
                                                          "pump_en", "cap_iso")),
            "mid-run reset: ring_en, clk_en, lock, pump_en or cap_iso not low at once")
    await Timer(3 * T_REF_PS, unit="ps")
    b.check((await b.read(A_RATIO)) == RATIO_CODE[10] and int(dut.ratio.value) == 2,
            "mid-run reset: RATIO not back to N = 10")
    dut.rst_n.value = 1
    t_r = b.cycle
    t = await check_cold_lock(b, 10, "after the mid-run reset", t0=t_r)
    if t is not None:
        dut._log.info("mid-run reset: lock %d cycles after the release", t)
    b.done()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def lol_count_sat(dut):
    """LOL_COUNT saturates at 255 (N = 10, -40 C): the count set to 253 after the first lock
    (a deposit into the register), then EARLY forced high 100 cycles after every lock: the
    four losses of lock to FAIL read 254, 255, 255, 255 (a wrapping count reads 0 and 1)."""
    force = LoseLock(dut, [100])
    b = Bench(dut, COLD, e_pfd=36 * PS, seed=2901, early_force=force)
    await b.start()
    k = await b.wait_for(lambda: lock_now(b), COLD_LOCK_BOUND)
    if not b.check(k is not None, "no first lock"):
        b.done()
    dut.lol_cnt.value = 253
    await b.cycles(2)
    b.check((await b.read(A_LOL_COUNT)) == 253, "LOL_COUNT does not read the deposit 253")
    seen = []
    bound = (RECAL_MAX + 1) * (COLD_LOCK_BOUND + 100 + (PROBE_PER + WALK_LOL + 1) * BG_PER)
    for _ in range(RECAL_MAX + 1):
        k = await b.wait_for(lambda: int(dut.lol_cnt.value) != (seen[-1] if seen else 253),
                             bound)
        if not b.check(k is not None, f"LOL_COUNT stayed at {seen[-1:] or [253]}"):
            break
        seen.append(int(dut.lol_cnt.value))
        if len(seen) >= 2 and seen[-1] == 255:
            break
    await b.wait_for(lambda: int(dut.cal_fail.value) == 1, bound)
    final = await b.read(A_LOL_COUNT)
    b.check(seen[:2] == [254, 255] and final == 255,
            f"LOL_COUNT read {seen} and {final} at FAIL: not 254, 255, then held at 255")
    b.check(int(dut.cal_fail.value) == 1, "no FAIL after RECAL_MAX + 1 losses")
    dut._log.info("LOL_COUNT from 253: %s, %d at FAIL", seen, final)
    b.done()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def fail_cause_state(dut):
    """An illegal state (a deposit of 12 into the state register, N = 10 locked): FAIL at the
    next edge with cal_fail, FAIL_CAUSE 5 (an illegal state) and the loop parked; a write of 1
    to STATUS bit 2 clears cal_fail and FAIL_CAUSE (0); a restart recalibrates and locks."""
    b = Bench(dut, COLD, e_pfd=36 * PS, seed=3001)
    await b.start()
    if await check_cold_lock(b, 10, "before", t0=0) is None:
        b.done()
    dut.state.value = 12
    await b.cycles(4)
    st = await b.read(A_STATUS)
    b.check(st >> 4 == S_FAIL and st & 0b0101 == 0b0100, f"illegal state: STATUS {st:#04x}")
    b.check((await b.read(A_FAIL_CAUSE)) == F_STATE, "illegal state: FAIL_CAUSE not 5")
    b.check(int(dut.ring_en.value) == 0 and int(dut.pump_en.value) == 0
            and int(dut.clk_en.value) == 0, "illegal state: the loop not parked in FAIL")
    await b.write(A_STATUS, 0x04)
    b.check((await b.read(A_FAIL_CAUSE)) == F_NONE and int(dut.cal_fail.value) == 0,
            "illegal state: cal_fail or FAIL_CAUSE not cleared by the write of 1")
    await b.write(A_CTRL, 0x01)
    t_r = b.cycle
    await check_cold_lock(b, 10, "restart after the illegal state", t0=t_r)
    b.done()


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def preset_wait(dut):
    """The band search's first window waits for the preset (N = 10, -40 C, the bench's VCTRL
    moving to its preset with the lpf bench's slowest time constant): from a capacitor at 0 V at
    power-up, and at a restart from lock (VCTRL at its lock value). VCTRL lies within 1 mV of the
    preset in every cycle of the band search with the ring running, and the first trial's window
    count is within one edge of its preset count."""
    b = Bench(dut, COLD, e_pfd=36 * PS, seed=3101, v0=0.0)
    await b.start()
    t = await check_cold_lock(b, 10, "from 0 V", t0=0)
    starts = [0]
    if t is not None:
        await b.cycles(50)
        v_l = b.loop.v
        t_r = b.cycle
        await b.write(A_CTRL, 0x01)
        await b.cycles(3)
        starts.append(t_r)
        t = await check_cold_lock(b, 10, "restart from lock", t0=t_r)
        dut._log.info("preset wait: VCTRL %.3f V at lock before the restart", v_l)
    for s0 in starts:
        label = "from 0 V" if s0 == 0 else "restart"
        c_end = first_cycle(b, s0 + 1, lambda x: x["state"] == S_PREP)
        run = [x for x in b.trace if s0 <= x["cycle"] <= (c_end or 0) and x["c"].free_run
               and x["c"].ring_en]
        off = max((abs(x["v"] - m.V_PRESET) for x in run), default=None)
        b.check(bool(run) and off < 1e-3, f"{label}: VCTRL {off} V off the preset while the "
                "band search ran the ring")
        c1 = b.trial_start(8, s0)
        if b.check(c1 is not None, f"{label}: no trial of band 8"):
            cnt = b.window_count(c1)
            want = m.preset_count(b.loop.table, 8)
            b.check(abs(cnt - want) <= 1.0, f"{label}: the first window counted {cnt}, band 8's "
                    f"preset count {want:.2f}")
            dut._log.info("%s: the first window counted %d (preset count %.2f); VCTRL at most "
                          "%.3f mV off the preset with the ring running", label, cnt, want,
                          (off or 0) * 1e3)
    b.done()
