"""Self-checking cocotb bench of pll_ctrl, closed around the loop model."""

import os
import re

import cocotb

from harness import CASES, ROOT, STATE_LOCKED, Checks, Harness, taps_at
from radphase.coldstart import START_PHASES, STATIC_LAG_S
from radphase.loopsim import BandTable, Drift, LoopParams, Taps, read_loop

NS = (8, 10, 12, 14, 16)
F_REF = 50e6
LOCK_LIMIT_US = 40.0
TARGET = 64

CTRL, STATUS, COUNT = 0x0, 0x4, 0x8
RELOCK = 1 << 3

# measured tables, written by make_cases.py from the osc bench
CORNERS = ("tt", "ss", "ff")
TEMPERATURE_ITEM = "case_band_over_temperature"


def table(name):
    return BandTable.read(os.path.join(CASES, name))


def measured():
    """(corner, table, supply) for every corner, the supply as the table's header gives it."""
    found = []
    for corner in CORNERS:
        path = os.path.join(CASES, f"bands_{corner}.txt")
        with open(path) as handle:
            supply = re.search(rf"^# .*osc bench at {corner}, ([0-9.]+) V", handle.read(), re.MULTILINE)
        if not supply:
            raise ValueError(f"{path} does not name the supply of its osc bench run")
        found.append((corner, BandTable.read(path), float(supply.group(1))))
    return found


def mid_count(table, band, n, taps):
    return TARGET * table.frequency(band, taps.mid) / (n * F_REF)


async def cold_start(dut, label, tab, n, vdd=1.8, limit_us=60.0, taps=None, params=None, **options):
    """Reset, start at divide ratio n and run until lock or no_band."""
    taps = taps or taps_at(vdd)
    h = Harness(dut, tab, taps, params or LoopParams(vdd=vdd), **options)
    await h.start()
    await h.apb_write(CTRL, (n // 2 - 4) | RELOCK)
    await h.run(limit_us * 1e-6, until=lambda v: v["lock"] or v["no_band"])
    h.taps = taps
    h.n = n
    h.label = label
    h.lock_us = h.time_us() if dut.lock.value == 1 else None
    return h


def check_lock(check, h, tab, open_item=None):
    """Lock in time, in a band that reaches N inside the taps, the nearer of two that do."""
    label, n, taps = h.label, h.n, h.taps
    check(f"{label} lock", h.lock_us is not None and h.lock_us <= LOCK_LIMIT_US,
          f"lock at {h.lock_us} us, limit {LOCK_LIMIT_US} us", open_item)
    check(f"{label} no_band low", int(h.dut.no_band.value) == 0, "no_band raised", open_item)
    if h.lock_us is None:
        return
    band = h.controls.band
    drop = tab.drop_for(band, n * F_REF)
    inside = drop is not None and taps.slow <= drop <= taps.fast
    check(f"{label} band reaches N", inside,
          f"band {band} needs vdd - vctrl = {drop} V, taps {taps.slow:.3f} to {taps.fast:.3f} V", open_item)
    here = mid_count(tab, band, n, taps)
    other = band + 1 if here >= TARGET else band - 1
    if 0 <= other <= 7:
        other_drop = tab.drop_for(other, n * F_REF)
        if other_drop is not None and taps.slow <= other_drop <= taps.fast:
            there = mid_count(tab, other, n, taps)
            check(f"{label} nearer band kept", abs(here - TARGET) <= abs(there - TARGET) + 1.0,
                  f"band {band} counts {here:.1f} at mid-window, band {other} {there:.1f}")


async def check_held(check, h, tab, duration_s=10e-6):
    """Lock stays high and fb runs at the reference."""
    start_rising = h.fb_rising
    start_us = h.time_us()
    dropped = await h.run(duration_s, until=lambda v: not v["lock"])
    cycles = (h.time_us() - start_us) * 1e-6 * F_REF
    rising = h.fb_rising - start_rising
    check(f"{h.label} lock held", not dropped, f"lock fell at {h.time_us():.2f} us")
    check(f"{h.label} fb at the reference", abs(rising - cycles) <= 2,
          f"{rising} fb edges in {cycles:.0f} reference cycles")


async def lock_cases(dut, case, tables, vdd=None, ns=NS):
    """tables holds (label, table, supply) triples; the label leads every check's name."""
    check = Checks(case)
    for prefix, tab, supply in tables:
        for n in ns:
            h = await cold_start(dut, f"{prefix}N = {n}", tab, n, vdd or supply)
            check_lock(check, h, tab)
            if h.lock_us is not None:
                await check_held(check, h, tab)
            dut._log.info("%s %sN = %d: band %d, lock at %s us", case, prefix, n, h.controls.band, h.lock_us)
    check.finish()


def corners():
    return [(f"{corner} ", tab, supply) for corner, tab, supply in measured()]


def synthetic(name):
    return [("", table(name), 1.8)]


def loop_case(corner, supply):
    """The loop that the model bench measured at the corner (loop_CORNER.txt, written by
    make_cases.py), with the corner's static phase error, and its taps."""
    return read_loop(os.path.join(CASES, f"loop_{corner}.txt"), supply, STATIC_LAG_S[corner])


@cocotb.test()
async def measured_table(dut):
    await lock_cases(dut, "measured_table", corners())


# nothing in the chip sets where fb lies against ref when the pumps are enabled
@cocotb.test()
async def start_phase(dut):
    check = Checks("start_phase")
    for corner, tab, supply in measured():
        params, taps = loop_case(corner, supply)
        for n in NS:
            times = []
            for k in range(START_PHASES):
                h = await cold_start(dut, f"{corner} N = {n} start phase {k}/{START_PHASES}", tab, n, supply,
                                     taps=taps, params=params, phase=k / START_PHASES)
                check_lock(check, h, tab)
                check(f"{h.label} no loss of lock flagged", (int(dut.status.value) >> 6) & 1 == 0,
                      f"status {dut.status.value}")
                if h.lock_us is not None:
                    await check_held(check, h, tab, 5e-6)
                times.append(h.lock_us)
            locked = [time for time in times if time is not None]
            dut._log.info("start_phase %s N = %d: %d of %d starts lock, in %s us", corner, n, len(locked),
                          len(times), f"{min(locked):.2f} to {max(locked):.2f}" if locked else "none")
    check.finish()


@cocotb.test()
async def minimum_overlap(dut):
    await lock_cases(dut, "minimum_overlap", synthetic("bands_min_overlap.txt"))


@cocotb.test()
async def fast_edge_only(dut):
    await lock_cases(dut, "fast_edge_only", synthetic("bands_fast_edge.txt"), ns=(16,))


@cocotb.test()
async def slow_edge_only(dut):
    await lock_cases(dut, "slow_edge_only", synthetic("bands_slow_edge.txt"), ns=(8,))


@cocotb.test()
async def supply_low(dut):
    await lock_cases(dut, "supply_low", corners(), vdd=1.71)


@cocotb.test()
async def supply_high(dut):
    await lock_cases(dut, "supply_high", corners(), vdd=1.89)


async def no_band_case(dut, check, label, name, n):
    tab = table(name)
    h = await cold_start(dut, label, tab, n)
    check(f"{label} no_band", int(dut.no_band.value) == 1, f"no_band low, lock {dut.lock.value}")
    locked = await h.run(20e-6, until=lambda v: v["lock"] or v["pump_en"])
    check(f"{label} never locks", not locked and int(dut.lock.value) == 0, "lock or pump_en rose after no_band")


@cocotb.test()
async def no_band_reaches(dut):
    check = Checks("no_band_reaches")
    await no_band_case(dut, check, "every band too slow", "bands_too_slow.txt", 16)
    await no_band_case(dut, check, "every band too fast", "bands_too_fast.txt", 8)
    await no_band_case(dut, check, "N between two bands", "bands_gap.txt", 12)
    check.finish()


async def drift_case(dut, case, start_name, end_name, taps=None, open_item=None, vdd=1.8, prefix="", check=None):
    own = check is None
    check = check or Checks(case)
    start, end = table(start_name), table(end_name)
    ramp_s = 50e-6
    for n in NS:
        h = await cold_start(dut, f"{prefix}N = {n}", start, n, vdd, taps=taps)
        check_lock(check, h, start, open_item)
        if h.lock_us is None:
            continue
        t0 = h.loop.t
        h.loop.drift = Drift(start, end, t0, t0 + ramp_s)
        lowest, highest = h.loop.drop, h.loop.drop
        dropped = False
        for _ in range(200):
            if await h.run((ramp_s + 2e-6) / 200, until=lambda v: not v["lock"]):
                dropped = True
                break
            lowest, highest = min(lowest, h.loop.drop), max(highest, h.loop.drop)
        check(f"{prefix}N = {n} lock held over temperature", not dropped,
              f"lock fell at {h.time_us():.1f} us in band {h.controls.band}", open_item)
        check(f"{prefix}N = {n} vctrl inside the window", start.drops[0] <= lowest and highest <= start.drops[-1],
              f"vdd - vctrl from {lowest:.3f} to {highest:.3f} V in band {h.controls.band}", open_item)
        dut._log.info("%s %sN = %d: band %d, vdd - vctrl %.3f to %.3f V", case, prefix, n, h.controls.band,
                      lowest, highest)
    if own:
        check.finish()


def window_guard_taps(vdd=1.8):
    """Mid tap as built, reach taps at the guard places of benches/window.inc."""
    with open(os.path.join(ROOT, "benches", "window.inc")) as handle:
        found = dict(re.findall(r"^\.param\s+(win_guard_\w+)\s*=\s*(\S+)", handle.read(), re.MULTILINE))
    return Taps(mid=taps_at(vdd).mid, fast=float(found["win_guard_fast"]), slow=float(found["win_guard_slow"]))


# tables at -40 and 125 C by corner, with the supply of the corner's own table
TEMPERATURE_TABLES = {
    "tt": ("bands_cold.txt", "bands_hot.txt"),
    "ss": ("bands_ss_cold.txt", "bands_ss_hot.txt"),
    "ff": ("bands_ff_cold.txt", "bands_ff_hot.txt"),
}


async def temperature_cases(dut, case, warming):
    check = Checks(case)
    supplies = {corner: supply for corner, _, supply in measured()}
    for corner in TEMPERATURE_TABLES:
        cold, hot = TEMPERATURE_TABLES[corner]
        start, end = (cold, hot) if warming else (hot, cold)
        await drift_case(dut, case, start, end, window_guard_taps(supplies[corner]), TEMPERATURE_ITEM, supplies[corner],
                         f"{corner} ", check)
    check.finish()


# the band grid leaves a hot search less span between the guard taps than one band step,
# so lock, no_band and reach checks here are listed as misses of the open item, not failures
@cocotb.test()
async def warming(dut):
    await temperature_cases(dut, "warming", True)


@cocotb.test()
async def cooling(dut):
    await temperature_cases(dut, "cooling", False)


# guard taps set in from the 0.6 and 1.2 V window edges by a 10 % drift of f = A (vdd - vctrl + 0.4 V)
DRIFT_TAPS = Taps(mid=0.9, fast=1.6 * 0.9 - 0.4, slow=1.0 / 0.9 - 0.4)


@cocotb.test()
async def warming_low_gain(dut):
    await drift_case(dut, "warming_low_gain", "bands_drift_cold.txt", "bands_drift_hot.txt", DRIFT_TAPS)


@cocotb.test()
async def cooling_low_gain(dut):
    await drift_case(dut, "cooling_low_gain", "bands_drift_hot.txt", "bands_drift_cold.txt", DRIFT_TAPS)


@cocotb.test()
async def reference_stops(dut):
    check = Checks("reference_stops")
    for corner, tab, supply in measured():
        h = await cold_start(dut, f"{corner} N = 16", tab, 16, supply)
        check_lock(check, h, tab)
        h.ref_stop_ps = (h.cycle + 1) * 20000
        edges = h.fb_rising
        await h.run(2e-6, until=lambda v: not v["lock"])
        seen = h.fb_rising - edges

        # four quiet edges, three to synchronise and compare the toggle, one for the bench's sampling
        check(f"{corner} lock cleared within eight fb edges", int(dut.lock.value) == 0 and seen <= 8,
              f"lock {dut.lock.value} after {seen} fb edges")
        check(f"{corner} loss of reference shown", (int(dut.status.value) >> 7) & 1 == 1, f"status {dut.status.value}")
        await h.run(1e-6)
        check(f"{corner} lock stays low while ref is stopped", int(dut.lock.value) == 0, "lock rose")

        h.ref_resume_ps = (h.cycle + 1) * 20000
        relocked = await h.run(60e-6, until=lambda v: v["lock"] and (v["status"] & 0xF) == STATE_LOCKED)
        check(f"{corner} relock after ref returns", relocked, f"no lock {h.time_us():.1f} us")
        status = await h.apb_read(STATUS)
        check(f"{corner} sticky loss of lock and reference", status is not None and (status >> 8) & 3 == 3,
              f"status {status}")
        await h.apb_write(STATUS, 3 << 8)
        status = await h.apb_read(STATUS)
        check(f"{corner} sticky bits clear on write", status is not None and (status >> 8) & 3 == 0, f"status {status}")
    check.finish()


@cocotb.test()
async def edge_skew(dut):
    check = Checks("edge_skew")
    for corner, tab, supply in measured():
        for n, skew, jitter in ((16, 0, 0.0), (16, 0, 5.0), (16, 30, 5.0), (16, -30, 5.0), (16, 5, 2.0), (16, -5, 2.0),
                                (14, 0, 0.0), (14, 30, 5.0), (14, -30, 5.0), (8, 0, 0.0), (8, 30, 5.0), (8, -30, 5.0)):
            label = f"{corner} N = {n} skew {skew} ps jitter {jitter} ps"
            h = await cold_start(dut, label, tab, n, supply, skew_ps=skew, ref_jitter_ps=jitter,
                                 fb_jitter_ps=jitter, seed=7)
            check_lock(check, h, tab)
            if h.lock_us is not None:
                await check_held(check, h, tab, 40e-6)
    check.finish()


@cocotb.test()
async def relock(dut):
    check = Checks("relock")
    for corner, tab, supply in measured():
        h = await cold_start(dut, f"{corner} N = 16", tab, 16, supply)
        check_lock(check, h, tab)
        await h.apb_write(CTRL, 0 | RELOCK)
        start = h.time_us()
        fell = await h.run(5e-6, until=lambda v: not v["lock"])
        check(f"{corner} lock falls when N changes", fell, "lock stayed high at N = 8")
        relocked = await h.run(60e-6, until=lambda v: v["lock"])
        h.n, h.label = 8, f"{corner} N = 8 after relock"
        h.lock_us = h.time_us() - start if relocked else None
        check_lock(check, h, tab)
        status = await h.apb_read(STATUS)
        check(f"{corner} no loss of lock flagged for a new N", status is not None and (status >> 8) & 1 == 0,
              f"status {status}")
    check.finish()


@cocotb.test()
async def band_override(dut):
    check = Checks("band_override")
    for corner, tab, supply in measured():
        h = Harness(dut, tab, taps_at(supply), LoopParams(vdd=supply))
        await h.start()
        await h.apb_write(CTRL, 4 | RELOCK | (1 << 4) | (3 << 5))
        locked = await h.run(40e-6, until=lambda v: v["lock"])
        check(f"{corner} override locks", locked, "no lock in band 3")
        check(f"{corner} override band used", h.controls.band == 3, f"band {h.controls.band}")
    check.finish()


@cocotb.test()
async def registers(dut):
    check = Checks("registers")
    for corner, tab, supply in measured():
        h = Harness(dut, tab, taps_at(supply), LoopParams(vdd=supply))
        await h.start()
        ctrl = await h.apb_read(CTRL)
        check(f"{corner} ctrl after reset", ctrl == (4 | RELOCK), f"ctrl {ctrl}")
        await h.apb_write(CTRL, 2 | RELOCK)
        ctrl = await h.apb_read(CTRL)
        check(f"{corner} ctrl written", ctrl == (2 | RELOCK) and int(dut.nsel.value) == 2,
              f"ctrl {ctrl}, nsel {dut.nsel.value}")
        locked = await h.run(45e-6, until=lambda v: v["lock"])
        status = await h.apb_read(STATUS)
        expect = STATE_LOCKED | (int(dut.band.value) << 4) | (1 << 7)
        check(f"{corner} status in lock", locked and status == expect, f"status {status}, expected {expect}")
        count = await h.apb_read(COUNT)
        check(f"{corner} count of the last window", count == 32, f"count {count}")
        check(f"{corner} no unknown output while running", h.unknown == 0, f"{h.unknown} unknown reads")
    check.finish()
