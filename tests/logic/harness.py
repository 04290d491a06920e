"""The loop model wrapped around pll_ctrl in the simulator."""

import json
import os
import random

from cocotb.triggers import Timer

from radphase.loopsim import Controls, Loop, LoopParams, TapTable

PERIOD_PS = 20000
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases")

TAPS = TapTable.read(os.path.join(CASES, "taps_tt.txt"))

STATE_LOCKED = 8


def taps_at(vdd):
    return TAPS.at(vdd)


class Checks:
    """Named checks of one case, appended to the file that the runner counts.

    A check made with open_item names an open item of the design: when it fails
    it is recorded and printed as a miss, and the case goes on without failing.
    """

    def __init__(self, case):
        self.case = case
        self.failed = []
        self.path = os.environ.get("LOGIC_CHECKS", "checks.jsonl")

    def __call__(self, name, passed, detail="", open_item=None):
        entry = {"case": self.case, "check": name, "passed": bool(passed), "detail": detail}
        if open_item:
            entry["open_item"] = open_item
        with open(self.path, "a") as handle:
            handle.write(json.dumps(entry) + "\n")
        if not passed and not open_item:
            self.failed.append(f"{name}: {detail}")

    def finish(self):
        assert not self.failed, "; ".join(self.failed)


class Harness:
    def __init__(self, dut, table, taps, params=None, drift=None, skew_ps=0, ref_jitter_ps=0.0,
                 fb_jitter_ps=0.0, seed=1, phase=0.0):
        self.dut = dut
        self.params = params or LoopParams()
        self.loop = Loop(table, taps, self.params, drop=0.0, drift=drift)
        # the ring's phase and the divider's state when the ring starts, in fb cycles
        self.loop.phase = phase
        self.skew_ps = skew_ps
        self.ref_jitter_ps = ref_jitter_ps
        self.fb_jitter_ps = fb_jitter_ps
        self.random = random.Random(seed)
        self.now_ps = 0
        self.cycle = 0
        self.ref_stop_ps = None
        self.ref_resume_ps = None
        self.unknown = 0
        self.controls = Controls()
        self.fb_rising = 0

    def _jitter(self, rms):
        return int(round(self.random.gauss(0.0, rms))) if rms else 0

    def _ref_running(self, t_ps):
        if self.ref_stop_ps is None or t_ps < self.ref_stop_ps:
            return True
        return self.ref_resume_ps is not None and t_ps >= self.ref_resume_ps

    def _read_controls(self):
        dut, c = self.dut, self.controls
        values = {}
        for name in ("band", "nsel", "bias_en", "preset_en", "preset_tap", "pump_en", "lock", "no_band", "status"):
            signal = getattr(dut, name).value
            if not signal.is_resolvable:
                self.unknown += 1
                values[name] = 0
            else:
                values[name] = int(signal)
        c.band, c.nsel = values["band"], values["nsel"]
        c.bias_en, c.preset_en = bool(values["bias_en"]), bool(values["preset_en"])
        c.preset_tap, c.pump_en = values["preset_tap"], bool(values["pump_en"])
        return values

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.ref_clk.value = 0
        dut.fb_clk.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        await Timer(3 * PERIOD_PS // 2, unit="ps")
        self.now_ps = 3 * PERIOD_PS // 2
        self.cycle = 1
        dut.rst_n.value = 1
        for _ in range(4):
            await self._cycle()

    async def run(self, duration_s, until=None):
        """Run the loop for duration_s, or until until(values) holds at a cycle's end."""
        stop = self.now_ps + int(round(duration_s * 1e12))
        while self.now_ps < stop:
            values = self._read_controls()
            if until is not None and until(values):
                return True
            await self._cycle()
        return until is None

    async def _cycle(self):
        rise = self.cycle * PERIOD_PS
        slice_end = rise + PERIOD_PS // 2 + 2000
        events = []
        pfd_edges = []
        if self._ref_running(rise):
            jitter = self._jitter(self.ref_jitter_ps)
            events.append((rise + jitter, 0, 1))
            events.append((rise + PERIOD_PS // 2 + self._jitter(self.ref_jitter_ps), 0, 0))
            pfd_edges.append((rise + jitter + self.skew_ps) * 1e-12)
        for t, level in self.loop.run(slice_end * 1e-12, pfd_edges, self.controls):
            events.append((int(round(t * 1e12)) + self._jitter(self.fb_jitter_ps), 1, level))
            self.fb_rising += level
        events.sort()
        for t_ps, which, level in events:
            t_ps = max(t_ps, self.now_ps)
            if t_ps > self.now_ps:
                await Timer(t_ps - self.now_ps, unit="ps")
                self.now_ps = t_ps
            if which == 0:
                self.dut.ref_clk.value = level
            else:
                self.dut.fb_clk.value = level
        if slice_end > self.now_ps:
            await Timer(slice_end - self.now_ps, unit="ps")
            self.now_ps = slice_end
        self.cycle += 1

    async def apb_write(self, address, data):
        dut = self.dut
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address >> 2
        dut.pwdata.value = data
        await self._cycle()
        dut.penable.value = 1
        await self._cycle()
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def apb_read(self, address):
        dut = self.dut
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address >> 2
        await self._cycle()
        dut.penable.value = 1
        await Timer(1, unit="ps")
        self.now_ps += 1
        value = dut.prdata.value
        await self._cycle()
        dut.psel.value = 0
        dut.penable.value = 0
        return int(value) if value.is_resolvable else None

    def time_us(self):
        return self.now_ps * 1e-6
