"""cocotb bench of dryad_ctrl (RTL in Icarus) around a behavioural comparator on gain curves.

At each strobe the comparator answers cmp = 1 if the gain at the trim code is above the
threshold (ctrl_expect.gain_curves). Every search is checked cycle by cycle: det_en / det_en_b /
cmp_clk sequencing, the trim code at each strobe and its settling, sh = 111 for every g while
searching (design-review R4) and decode(g) in reset and after done, the override, the code and
sat, the done cycle from the rst_n pin, and after done no flop toggles and the gated clock
stays still (L10). Failed checks are counted, not raised; the totals go to the JSON file named by
DRYAD_LOGIC_RESULT after each test. An exception (a missing signal, a crash) fails the test,
which the runner reports as a bench that could not run.
"""
import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

import ctrl_expect as ex

PERIOD_PS = 5000
READ_PS = 300      # outputs read this long after a clock edge
SWEEP_PS = 50      # g and trim_in held this long before sh or trim is read
DECIDE_PS = 2000   # the comparator's answer this long after cmp_clk rises
DONE_EDGE = 34     # rising clk edges from the rst_n pin to done
DONE_LIMIT = 40    # the specification's limit
WARM_SETTLE = 9    # edges from det_en to the first strobe (3 warm-up + 6 settle)
SETTLE = 6         # edges from a code change to the next strobe
SPACING = 7        # edges between strobes
QUIET_EDGES = 24   # clock cycles watched after done
# flops on the gated clock (clk_en runs on clk's falling edge)
GATED_FLOPS = ["sync", "search", "wait_left", "index", "code", "cmp_clk", "done", "sat"]
OUTPUTS = ["trim", "sh", "det_en", "det_en_b", "cmp_clk", "done", "sat"]
MAX_PRINTED = 60
TIMEOUT_US = 100   # simulated time a test may take (the longest takes about 5 us)


class Tally:
    def __init__(self):
        self.checks = 0
        self.failures = 0
        self.cases = 0
        self.tests = {}

    def check(self, dut, case, what, got, want):
        self.checks += 1
        if got != want:
            self.failures += 1
            if self.failures <= MAX_PRINTED:
                dut._log.error("FAIL %s: %s: got %s, expected %s (t = %.3f ns)", case, what, got, want,
                               get_sim_time("ns"))
            return False
        return True

    def record(self, test):
        self.tests[test] = {"checks": self.checks, "failures": self.failures, "cases": self.cases}
        path = os.environ.get("DRYAD_LOGIC_RESULT")
        if not path:
            raise RuntimeError("DRYAD_LOGIC_RESULT is not set: nowhere to write the counts")
        with open(path, "w") as out:
            json.dump({"tests": self.tests}, out, indent=1)


TALLY = Tally()


def read(handle):
    """Integer value of a signal, or None if any bit is X or Z."""
    value = handle.value
    if not value.is_resolvable:
        return None
    return int(value)


def outputs(dut):
    return {name: read(dut[name]) for name in OUTPUTS}


class Watch:
    """Counts value changes (or rising edges) of signals until stopped."""

    def __init__(self, dut, names, rising=False):
        self.counts = {name: 0 for name in names}
        self.rising = rising
        self.tasks = [cocotb.start_soon(self._run(dut[name], name)) for name in names]

    async def _run(self, handle, name):
        while True:
            await handle.value_change
            if not self.rising or read(handle) == 1:
                self.counts[name] += 1

    def stop(self):
        for task in self.tasks:
            task.cancel()
        return dict(self.counts)


class Comparator:
    """StrongARM and latch as behaviour: at each cmp_clk rise it reads trim and answers
    decide(code) DECIDE_PS later. Outside that window it shows the opposite answer, so a logic
    that samples cmp anywhere but at the strobe's end reads it wrong. held = 0 or 1 instead
    holds cmp there throughout (no tone, stuck comparator)."""

    def __init__(self, dut, decide=None, held=None):
        self.dut, self.decide, self.held = dut, decide, held
        self.trials = []
        self.task = None
        if held is not None:
            dut.cmp.value = held
        else:
            dut.cmp.value = 0
            self.task = cocotb.start_soon(self._run())

    async def _run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cmp_clk)
            code = read(dut.trim)
            answer = self.decide(code) if code is not None else 0
            self.trials.append((code, answer))
            dut.cmp.value = 1 - answer
            await Timer(DECIDE_PS, unit="ps")
            dut.cmp.value = answer
            await FallingEdge(dut.cmp_clk)
            dut.cmp.value = 1 - answer

    def stop(self):
        if self.task is not None:
            self.task.cancel()


async def start(dut):
    """Inputs to their idle values and the clock running (a new clock for each test)."""
    dut.g.value = 0
    dut.trim_ovr.value = 0
    dut.trim_in.value = 0
    dut.cmp.value = 0
    clock = Clock(dut.clk, PERIOD_PS, unit="ps")
    clock.start(start_high=False)
    await Timer(1, unit="ps")
    return clock


async def check_static(dut, case, level, code):
    """sh = decode(g) for every g, and the override, between clock edges."""
    t = TALLY
    for g in range(4):
        dut.g.value = g
        await Timer(SWEEP_PS, unit="ps")
        t.check(dut, case, f"sh at g={g:02b}", read(dut.sh), ex.decode(g))
    dut.g.value = level
    dut.trim_ovr.value = 1
    for value in range(16):
        dut.trim_in.value = value
        await Timer(SWEEP_PS, unit="ps")
        t.check(dut, case, f"trim with override, trim_in={value:04b}", read(dut.trim), value)
    dut.trim_ovr.value = 0
    dut.trim_in.value = (~code) & 0xF if code is not None else 0
    await Timer(SWEEP_PS, unit="ps")
    t.check(dut, case, "trim without override", read(dut.trim), code)
    dut.trim_in.value = 0
    await Timer(SWEEP_PS, unit="ps")


def check_idle(dut, case, level):
    t = TALLY
    got = outputs(dut)
    want = {"trim": ex.RESET_CODE, "sh": ex.decode(level), "det_en": 0, "det_en_b": 1, "cmp_clk": 0,
            "done": 0, "sat": 0}
    for name in OUTPUTS:
        t.check(dut, case, name, got[name], want[name])
    t.check(dut, case, "clk_en", read(dut.clk_en), 1)


async def enter_reset(dut, case, level):
    """Assert rst_n away from any edge: idle at once, and the gated clock running in reset."""
    t = TALLY
    dut.g.value = level
    await FallingEdge(dut.clk)
    await Timer(700, unit="ps")
    dut.rst_n.value = 0
    await Timer(100, unit="ps")
    check_idle(dut, f"{case}, at assert", level)
    gclk = Watch(dut, ["gclk"], rising=True)
    for _ in range(3):
        await RisingEdge(dut.clk)
    await Timer(READ_PS, unit="ps")
    t.check(dut, case, "gated clock edges in 3 cycles of reset", gclk.stop()["gclk"], 3)
    check_idle(dut, f"{case}, in reset", level)
    await check_static(dut, f"{case}, in reset", level, ex.RESET_CODE)


async def search(dut, case, level, phase_ps, decide=None, held=None):
    """One power-up search from reset; every check of the bench on it. Returns (code, done edge)."""
    t = TALLY
    t.cases += 1
    answer = decide if decide is not None else (lambda code: held)
    path, want_code = ex.sar_path(answer)
    want_sat = ex.saturated(want_code)

    await enter_reset(dut, case, level)
    dut.g.value = level
    comparator = Comparator(dut, decide=decide, held=held)

    await RisingEdge(dut.clk)
    if phase_ps > 0:
        await Timer(phase_ps, unit="ps")
    dut.rst_n.value = 1
    gclk = Watch(dut, ["gclk"], rising=True)

    det_edge = done_edge = None
    strobes, strobe_trims, changes = [], [], []
    last = outputs(dut)
    for n in range(1, DONE_LIMIT + 5):
        await RisingEdge(dut.clk)
        await Timer(READ_PS, unit="ps")
        now = outputs(dut)
        unknown = [name for name, value in now.items() if value is None]
        t.check(dut, case, f"unknown outputs at edge {n}", unknown, [])
        t.check(dut, case, f"det_en_b at edge {n}", now["det_en_b"],
                None if now["det_en"] is None else 1 - now["det_en"])
        if now["trim"] != last["trim"]:
            changes.append(n)
        if now["det_en"] == 1 and det_edge is None:
            det_edge = n
        if det_edge is not None and now["done"] != 1:
            t.check(dut, case, f"det_en held through the search, edge {n}", now["det_en"], 1)
        if now["cmp_clk"] == 1:
            t.check(dut, case, f"det_en under the strobe at edge {n}", now["det_en"], 1)
            if last["cmp_clk"] == 1:
                t.check(dut, case, f"strobe one cycle wide, edge {n}", now["cmp_clk"], 0)
            else:
                strobes.append(n)
                strobe_trims.append(now["trim"])
        if now["done"] == 1:
            done_edge = n
            break
        # sh: 111 in every search state for every g; decode(g) before the search
        for g in range(4):
            dut.g.value = g
            await Timer(SWEEP_PS, unit="ps")
            want = 0b111 if now["det_en"] == 1 else ex.decode(g)
            t.check(dut, case, f"sh at g={g:02b}, det_en={now['det_en']}, edge {n}", read(dut.sh), want)
        dut.g.value = level
        last = now
    search_gclk = gclk.stop()["gclk"]
    comparator.stop()

    if not t.check(dut, case, "done by the limit", done_edge is not None and done_edge <= DONE_LIMIT, True):
        return read(dut.trim), done_edge
    if phase_ps == 0:
        # released on the edge: that edge may or may not count
        t.check(dut, case, "done edge (release on the edge)", done_edge in (DONE_EDGE - 1, DONE_EDGE), True)
    else:
        t.check(dut, case, "done edge", done_edge, DONE_EDGE)
    # on the edge, the release edge itself may reach the watch
    t.check(dut, case, "gated clock edges during the search",
            search_gclk in ((done_edge, done_edge + 1) if phase_ps == 0 else (done_edge,)), True)
    t.check(dut, case, "det_en edge", det_edge, done_edge - (WARM_SETTLE + 3 * SPACING + 1))
    first = (det_edge or 0) + WARM_SETTLE
    t.check(dut, case, "strobe edges", strobes, [first + SPACING * k for k in range(4)])
    t.check(dut, case, "trim at the strobes", strobe_trims, [code for code, _ in path])
    if decide is not None:
        t.check(dut, case, "codes the comparator saw", comparator.trials, path)
    for s in strobes:
        early = [c for c in changes if s - SETTLE < c <= s]
        t.check(dut, case, f"trim settled {SETTLE} edges before the strobe at edge {s}", early, [])

    # after done
    now = outputs(dut)
    t.check(dut, case, "code", now["trim"], want_code)
    t.check(dut, case, "sat", now["sat"], want_sat)
    t.check(dut, case, "det_en after done", now["det_en"], 0)
    t.check(dut, case, "det_en_b after done", now["det_en_b"], 1)
    t.check(dut, case, "cmp_clk after done", now["cmp_clk"], 0)
    found = now["trim"]

    # L10: after done no flop toggles and the gated clock stays still, whatever the inputs do
    flops = Watch(dut, GATED_FLOPS)
    gclk = Watch(dut, ["gclk"], rising=True)
    await FallingEdge(dut.clk)
    await Timer(READ_PS, unit="ps")
    t.check(dut, case, "clk_en after done", read(dut.clk_en), 0)
    enable = Watch(dut, ["clk_en"])
    rng = random.Random(done_edge * 16 + (found or 0))
    for _ in range(QUIET_EDGES):
        await FallingEdge(dut.clk)
        dut.cmp.value = rng.randrange(2)
        dut.trim_in.value = rng.randrange(16)
        dut.g.value = rng.randrange(4)
    await RisingEdge(dut.clk)
    await Timer(READ_PS, unit="ps")
    toggles = {**flops.stop(), **enable.stop()}
    t.check(dut, case, "flop toggles after done", {k: v for k, v in toggles.items() if v}, {})
    t.check(dut, case, "gated clock edges after done", gclk.stop()["gclk"], 0)
    dut.g.value = level
    dut.trim_in.value = 0
    await Timer(SWEEP_PS, unit="ps")
    now = outputs(dut)
    t.check(dut, case, "code held", now["trim"], want_code)
    t.check(dut, case, "done held", now["done"], 1)
    t.check(dut, case, "sat held", now["sat"], want_sat)
    await check_static(dut, f"{case}, after done", level, want_code)
    return found, done_edge


def curve_decide(gains, threshold):
    gains, threshold = ex.check_curve(gains, threshold)
    return lambda code: ex.comparator(gains, threshold, code)


async def search_curve(dut, case, gains, threshold, level=0, phase_ps=1250, want=None):
    """A search on a curve; want: the code the curve was built to give (checks the construction)."""
    code = ex.sar_code(gains, threshold)
    if want is not None and code != want:
        raise RuntimeError(f"{case}: the curve gives code {code}, built for {want}")
    found, done_edge = await search(dut, case, level, phase_ps, decide=curve_decide(gains, threshold))
    TALLY.check(dut, case, "code against the curve's SAR", found, code)
    return found, done_edge


def shifted(gains, threshold, code):
    """gains shifted so that the threshold falls midway between code and code + 1."""
    if code == 15:
        shift = threshold - gains[15] - 0.5
    else:
        shift = threshold - (gains[code] + gains[code + 1]) / 2
    return [x + shift for x in gains]


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def corner_curves(dut):
    """The search on each corner's curve, at each g, a threshold on a code, and uneven curves."""
    clock = await start(dut)
    dut.rst_n.value = 0
    curves = ex.gain_curves()
    if not curves:
        raise RuntimeError("no gain curves")
    for k, (corner, (gains, threshold)) in enumerate(sorted(curves.items())):
        await search_curve(dut, f"{corner} curve", gains, threshold, level=k % 4)
    gains, _ = curves["tt"]
    await search_curve(dut, "threshold on code 8's gain", gains, gains[8], level=3)
    rng = random.Random(11)
    for k in range(3):
        uneven = [20.0 + rng.uniform(-2.0, 2.0) for _ in range(16)]
        await search_curve(dut, f"uneven curve {k}", uneven, 20.0, level=(k + 1) % 4)
    clock.stop()
    TALLY.record("corner_curves")


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def every_code(dut):
    """Curves whose threshold falls after each code 0..15: every code is reachable."""
    clock = await start(dut)
    gains, threshold = ex.gain_curves()["tt"]
    for code in range(16):
        await search_curve(dut, f"curve for code {code}", shifted(gains, threshold, code), threshold,
                           level=code % 4, want=code)
    clock.stop()
    TALLY.record("every_code")


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def range_ends(dut):
    """A curve all above the threshold (0000, sat) and all below (1111, sat)."""
    clock = await start(dut)
    gains, threshold = ex.gain_curves()["ff_cold"]
    above = [x - min(gains) + threshold + 0.5 for x in gains]
    below = [x - max(gains) + threshold - 0.5 for x in gains]
    await search_curve(dut, "curve all above", above, threshold, level=2, want=0b0000)
    await search_curve(dut, "curve all below", below, threshold, level=1, want=0b1111)
    clock.stop()
    TALLY.record("range_ends")


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def no_tone_and_stuck(dut):
    """No tone (cmp never 1) ends at 1111, a stuck comparator (always 1) at 0000; both sat."""
    clock = await start(dut)
    found, _ = await search(dut, "no tone", 0, 1250, held=0)
    TALLY.check(dut, "no tone", "code", found, 0b1111)
    found, _ = await search(dut, "stuck comparator", 3, 3100, held=1)
    TALLY.check(dut, "stuck comparator", "code", found, 0b0000)
    clock.stop()
    TALLY.record("no_tone_and_stuck")


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def release_phases(dut):
    """rst_n released on the edge, just after it, mid-cycle, on the falling edge, just before the
    next: the same code, done at edge 34 (33 or 34 when released on the edge)."""
    clock = await start(dut)
    gains, threshold = ex.gain_curves()["tt"]
    codes = []
    for k, phase in enumerate((0, 1, 1250, PERIOD_PS // 2, PERIOD_PS - 1)):
        found, _ = await search_curve(dut, f"release {phase} ps after the edge", gains, threshold,
                                      level=k % 4, phase_ps=phase)
        codes.append(found)
    TALLY.check(dut, "release phases", "codes", codes, [ex.sar_code(gains, threshold)] * 5)
    clock.stop()
    TALLY.record("release_phases")


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def reset_during_search(dut):
    """rst_n asserted mid-search: idle at once, the clock running; the next search is whole."""
    clock = await start(dut)
    t = TALLY
    gains, threshold = ex.gain_curves()["tt"]
    await enter_reset(dut, "abort", 1)
    comparator = Comparator(dut, decide=curve_decide(gains, threshold))
    await RisingEdge(dut.clk)
    await Timer(1100, unit="ps")
    dut.rst_n.value = 1
    for _ in range(20):
        await RisingEdge(dut.clk)
    await Timer(1700, unit="ps")
    t.check(dut, "abort", "searching before the abort", read(dut.det_en), 1)
    dut.rst_n.value = 0
    await Timer(100, unit="ps")
    check_idle(dut, "abort, right after assert", 1)
    comparator.stop()
    gclk = Watch(dut, ["gclk"], rising=True)
    await RisingEdge(dut.clk)
    await Timer(READ_PS, unit="ps")
    check_idle(dut, "abort, one edge later", 1)
    t.check(dut, "abort", "gated clock edges in reset", gclk.stop()["gclk"], 1)
    await search_curve(dut, "search after the abort", gains, threshold, level=2)
    clock.stop()
    TALLY.record("reset_during_search")
