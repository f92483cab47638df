# ------------------------------------------------------------------
#  test_latch_bench.py  Tests of the latch delay and divider figures
# ------------------------------------------------------------------

import bisect
import contextlib
import importlib.util
import io
import math
import re
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "char"))
import latch_figures  # noqa: E402
import ngspice_files  # noqa: E402
from cases_run import Cases  # noqa: E402
from bench_cases import near  # noqa: E402

WORK = Path(tempfile.mkdtemp(prefix="uskel_latch_"))
case = Cases("latch_bench")

VDD  = 1.2
HALF = 0.35

# synthetic divider, in clock periods
STEPS       = 100
RAMP        = 0.04
CLOCK_EDGE  = 0.02
CLOCK_DELAY = 0.1
LAG         = 0.2

FIRST   = latch_figures.SETTLE_PERIODS
COUNTED = latch_figures.COUNTED_PERIODS
RUN     = latch_figures.RUN_PERIODS


# ---- waveforms ----------------------------------------------------
# A waveform is a list of corners (time, value), linear in between,
# so that every crossing and peak is known exactly.

def value_at(corners, time):
    times = [corner[0] for corner in corners]
    index = bisect.bisect_right(times, time) - 1
    if index < 0:
        return corners[0][1]
    if index == len(corners) - 1:
        return corners[-1][1]
    (t0, v0), (t1, v1) = corners[index], corners[index + 1]
    return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def ramps(start, flips, width):
    """From start, each (time, level) ramps linearly to level over width."""
    corners = [(0.0, start)]
    for time, level in sorted(flips):
        corners += [(time, value_at(corners, time)), (time + width, level)]
    return corners


def clock(period, stop=None):
    """Differential clock at the pins, rising at k + CLOCK_DELAY periods."""
    flips = []
    for k in range(RUN + 1):
        rise = (k + CLOCK_DELAY) * period
        if stop is not None and rise >= stop:
            break
        flips += [(rise, HALF), (rise + period / 2, -HALF)]
    return ramps(-HALF, flips, CLOCK_EDGE * period)


def latch_output(period, half=0.0, lags=None, levels=None, skip=(), extra=()):
    """A latch output that flips once a period after its clock edge.

    lags and levels map a period to its own lag and reached level; skip
    leaves out a period's flip, extra adds flips at (period, lag).
    """
    lags, levels = lags or {}, levels or {}
    flips = [((k + CLOCK_DELAY + half + lags.get(k, LAG)) * period, levels.get(k, HALF))
             for k in range(RUN) if k not in skip]
    flips += [((k + CLOCK_DELAY + half + lag) * period, HALF) for k, lag in extra]
    placed = [(time, (-1) ** index * level) for index, (time, level) in enumerate(sorted(flips))]
    return ramps(-HALF, placed, RAMP * period)


def sample_times(period, waves, stop=None):
    stop = RUN * period if stop is None else stop
    times = {k * period / STEPS for k in range(round(stop / period * STEPS) + 1)}
    times |= {time for wave in waves for time, _ in wave if time <= stop} | {stop}
    return sorted(time for time in times if time <= stop)


def divider_file(folder, period=1e-9, master=None, slave=None, ticks=None, stop=None, name="toggle.data"):
    ticks = ticks or clock(period)
    master = master or latch_output(period)
    slave = slave or latch_output(period, half=0.5)
    times = sample_times(period, [ticks, master, slave], stop)
    lines = [" time  v(ck)  v(ck_n)  v(mq)  v(mq_n)  v(sq)  v(sq_n)"]
    for time in times:
        words = [time]
        for wave in (ticks, master, slave):
            difference = value_at(wave, time)
            words += [VDD - HALF / 2 + difference / 2, VDD - HALF / 2 - difference / 2]
        lines.append(" " + "  ".join(f"{word:.10e}" for word in words))
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


def folder():
    return Path(tempfile.mkdtemp(prefix="case_", dir=WORK))


def verdict(period=1e-9, swing=HALF, **waves):
    path = divider_file(folder(), period, **waves)
    return latch_figures.divider_run(path, 1 / period, swing, 0.8)


def fails(function, words=""):
    try:
        function()
    except ngspice_files.FigureError as error:
        assert words in str(error), f"message {error} lacks {words!r}"
        return str(error)
    raise AssertionError("no FigureError")


# ---- divider verdict ----------------------------------------------

@case("a divider that keeps time passes on both latches")
def _():
    result = verdict()
    assert result.passed, result.reason
    near(result.share, 1.0, 1e-9)
    near(result.spread, 0.0, 1e-9)


@case("two crossings in one counted period fail the count")
def _():
    result = verdict(master=latch_output(1e-9, extra=[(FIRST + 5, 0.6)]))
    assert not result.passed
    assert "master: the output crosses zero 2 times in counted period 6" in result.reason, result.reason


@case("no crossing in one counted period (a missed edge) fails the count")
def _():
    result = verdict(master=latch_output(1e-9, skip={FIRST + 3}))
    assert not result.passed
    assert "crosses zero 0 times in counted period 4" in result.reason, result.reason


@case("a slave that misses an edge fails while the master keeps time")
def _():
    result = verdict(slave=latch_output(1e-9, half=0.5, skip={FIRST + 10}))
    assert not result.passed
    assert result.reason.startswith("slave: the output crosses zero 0 times"), result.reason


@case("a master that misses an edge fails while the slave keeps time")
def _():
    result = verdict(master=latch_output(1e-9, skip={FIRST + 10}))
    assert not result.passed
    assert result.reason.startswith("master: the output crosses zero 0 times"), result.reason


@case("extra crossings in the settling periods are not counted")
def _():
    result = verdict(master=latch_output(1e-9, extra=[(FIRST - 3, 0.6)]))
    assert result.passed, result.reason


@case("an extra crossing after the counted periods is not counted")
def _():
    result = verdict(master=latch_output(1e-9, extra=[(FIRST + COUNTED + 1, 0.6)]))
    assert result.passed, result.reason


def drifting(total):
    """Master lag growing evenly so that it spreads over total periods in the counted ones."""
    step = total / (COUNTED - 1)
    return latch_output(1e-9, lags={k: LAG + (k - FIRST) * step for k in range(RUN)})


@case("a lag drifting just past 10% of a period fails")
def _():
    result = verdict(master=drifting(0.1005))
    assert not result.passed
    assert "master: the lag spreads over" in result.reason, result.reason
    near(result.spread, 0.1005, 1e-6)


@case("a lag drifting just within 10% of a period passes")
def _():
    result = verdict(master=drifting(0.0995))
    assert result.passed, result.reason
    near(result.spread, 0.0995, 1e-6)


@case("the lag spread takes one late crossing, first or last counted")
def _():
    for k in (FIRST, FIRST + COUNTED - 1):
        result = verdict(master=latch_output(1e-9, lags={k: LAG + 0.11}))
        assert not result.passed, k
        near(result.spread, 0.11, 1e-6)


@case("the lag spread takes one early crossing, first or last counted")
def _():
    for k in (FIRST, FIRST + COUNTED - 1):
        result = verdict(slave=latch_output(1e-9, half=0.5, lags={k: LAG - 0.11}))
        assert not result.passed, k
        assert result.reason.startswith("slave:"), result.reason
        near(result.spread, 0.11, 1e-6)


def levelled(share):
    return {k: share * HALF for k in range(RUN)}


@case("half cycles just under 80% of the DC swing fail")
def _():
    result = verdict(master=latch_output(1e-9, levels=levelled(0.799)),
                     slave=latch_output(1e-9, half=0.5, levels=levelled(0.799)))
    assert not result.passed
    assert "half cycle peaks at 79.90%" in result.reason, result.reason
    near(result.share, 0.799, 1e-9)


@case("half cycles just over 80% of the DC swing pass")
def _():
    result = verdict(master=latch_output(1e-9, levels=levelled(0.801)),
                     slave=latch_output(1e-9, half=0.5, levels=levelled(0.801)))
    assert result.passed, result.reason
    near(result.share, 0.801, 1e-9)


@case("the share is taken against the DC swing given")
def _():
    result = verdict(swing=HALF * 0.801 / 0.799, master=latch_output(1e-9, levels=levelled(0.801)),
                     slave=latch_output(1e-9, half=0.5, levels=levelled(0.801)))
    assert not result.passed, result.reason


@case("one weak half cycle fails, first or last between counted crossings")
def _():
    # the flip of period k sets the level of the half cycle after it
    for k in (FIRST, FIRST + COUNTED - 2):
        result = verdict(master=latch_output(1e-9, levels={k: 0.79 * HALF}))
        assert not result.passed, k
        near(result.share, 0.79, 1e-9)


@case("a weak half cycle outside the counted crossings is not judged")
def _():
    result = verdict(master=latch_output(1e-9, levels={FIRST - 1: 0.5 * HALF, FIRST + COUNTED - 1: 0.5 * HALF}))
    assert result.passed, result.reason


@case("the least share of two passing latches is the one reported")
def _():
    for master, slave in ((0.9, 0.85), (0.85, 0.9)):
        result = verdict(master=latch_output(1e-9, levels=levelled(master)),
                         slave=latch_output(1e-9, half=0.5, levels=levelled(slave)))
        assert result.passed, result.reason
        near(result.share, 0.85, 1e-9)


@case("a clock that stops one edge short of the counted periods fails")
def _():
    result = verdict(ticks=clock(1e-9, stop=(FIRST + COUNTED + CLOCK_DELAY) * 1e-9))
    assert not result.passed
    assert "the clock rises 16 times" in result.reason, result.reason


@case("a clock that stops after the last counted edge passes")
def _():
    result = verdict(ticks=clock(1e-9, stop=(FIRST + COUNTED + CLOCK_DELAY + 0.05) * 1e-9))
    assert result.passed, result.reason


def shifted_clock(k, shift):
    corners = clock(1e-9)
    start = (k + CLOCK_DELAY) * 1e-9
    return [(time + shift * 1e-9 if start <= time < start + 0.5e-9 else time, value) for time, value in corners]


@case("a clock edge just over 10% of a period out of place fails")
def _():
    result = verdict(ticks=shifted_clock(FIRST + 4, 0.1005))
    assert not result.passed
    assert "periods apart" in result.reason, result.reason


@case("a clock edge just within 10% of a period out of place passes the edge test")
def _():
    result = verdict(ticks=shifted_clock(FIRST + 4, 0.0995), master=latch_output(1e-9, lags={FIRST + 4: LAG + 0.0995}))
    assert result.passed, result.reason


@case("the same divider at 2.5 GHz passes, times scaled")
def _():
    period = 0.4e-9
    result = verdict(period=period, ticks=clock(period), master=latch_output(period),
                     slave=latch_output(period, half=0.5))
    assert result.passed, result.reason


# ---- toggle files -------------------------------------------------

@case("a toggle run that ends just over a thousandth of a period early fails")
def _():
    path = divider_file(folder(), stop=26e-9 - 1.1e-12)
    fails(lambda: latch_figures.divider_run(path, 1e9, HALF, 0.8), "not 2.6e-08 s")


@case("a toggle run that ends just under a thousandth of a period early passes")
def _():
    path = divider_file(folder(), stop=26e-9 - 0.9e-12)
    assert latch_figures.divider_run(path, 1e9, HALF, 0.8).passed


@case("a missing toggle file fails")
def _():
    fails(lambda: latch_figures.divider_run(folder() / "toggle.data", 1e9, HALF, 0.8), "missing")


@case("a garbled toggle value fails, naming the line")
def _():
    path = divider_file(folder())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    fails(lambda: latch_figures.divider_run(path, 1e9, HALF, 0.8), "toggle.data:41:")


@case("a toggle file without the slave's outputs fails")
def _():
    path = divider_file(folder())
    path.write_text(path.read_text().replace("v(sq_n)", "v(sqn)", 1))
    fails(lambda: latch_figures.divider_run(path, 1e9, HALF, 0.8), "no column v(SQ_N)")


@case("a toggle file with a short row fails")
def _():
    path = divider_file(folder())
    lines = path.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    fails(lambda: latch_figures.divider_run(path, 1e9, HALF, 0.8), "toggle.data:8: 6 values for 7 columns")


# ---- delay files --------------------------------------------------

# input edges of bench/dlat_2_ac.sp, ns, 20 ps ramps
DATA_EDGES  = [(0.2, 1), (1.7, 0), (3.7, 1), (6.7, 0)]
CLOCK_EDGES = [(3.2, 0), (4.7, 1), (6.2, 0), (7.7, 1)]
STOP        = 9.2e-9
ARRIVALS    = {0: 100, 1: 110, 4: 140, 7: 130}
EVENT_TIMES = [0.2, 1.7, 3.2, 3.7, 4.7, 6.2, 6.7, 7.7]

# The drivers' inputs turn DRIVER_LEAD before the latch pins.
DRIVER_LEAD = 40e-12


def levels(start, edges, width=20e-12):
    flips = [(time * 1e-9, HALF if level else -HALF) for time, level in edges]
    return ramps(HALF if start else -HALF, flips, width)


def drivers(lead=DRIVER_LEAD, ramp=20e-12):
    """The drivers' inputs, their ramps centred lead before those of the pins."""
    shift = (lead + (ramp - 20e-12) / 2) * 1e9
    return (levels(0, [(time - shift, level) for time, level in DATA_EDGES], ramp),
            levels(1, [(time - shift, level) for time, level in CLOCK_EDGES], ramp))


def delay_file(directory, arrivals=None, extra=(), settle=40e-12, driven=None, samples=()):
    """Q crosses arrivals[event] ps after the crossing of that input edge."""
    arrivals = ARRIVALS if arrivals is None else arrivals
    data, ticks = levels(0, DATA_EDGES), levels(1, CLOCK_EDGES)
    drive_data, drive_clock = driven or drivers()
    flips = [((EVENT_TIMES[index] * 1e-9 + 10e-12 + delay * 1e-12 - settle / 2), None)
             for index, delay in arrivals.items()]
    flips += [(time, None) for time in extra]
    placed, sign = [], 1
    for time, _ in sorted(flips):
        placed.append((time, sign * HALF))
        sign = -sign
    output = ramps(-HALF, placed, settle)
    waves = (data, ticks, output, drive_data, drive_clock)
    times = sorted({k * 5e-12 for k in range(round(STOP / 5e-12) + 1)} |
                   {time for wave in waves for time, _ in wave if time <= STOP} | set(samples))
    return write_delay(directory, times, [lambda time, wave=wave: value_at(wave, time) for wave in waves])


def write_delay(directory, times, columns):
    """delay.data as the deck writes it, each column a differential value against time."""
    lines = [" time  v(d)  v(d_n)  v(clk)  v(clk_n)  v(q)  v(q_n)  v(dd)  v(ddn)  v(dc)  v(dcn)"]
    for time in times:
        words = [time]
        for column in columns:
            difference = column(time)
            words += [VDD - HALF / 2 + difference / 2, VDD - HALF / 2 - difference / 2]
        lines.append(" " + "  ".join(f"{word:.10e}" for word in words))
    path = Path(directory) / "delay.data"
    path.write_text("\n".join(lines) + "\n")
    return path


def swing_files(directory, low=(0.85, 1.2), high=(1.2, 0.85)):
    for name, (q, q_n) in zip(latch_figures.SWING_FILES, (low, high)):
        (Path(directory) / name).write_text(f" vss  v(q)  v(q_n)\n 0.0  {q}  {q_n}\n")


def delays_of(path):
    found, _, _, _ = latch_figures.latch_delays(path)
    return {key: value * 1e12 for key, value in found.items()}


@case("delays from the hand waveform, each input edge to its output crossing")
def _():
    found = delays_of(delay_file(folder()))
    for (index, delay), key in zip(ARRIVALS.items(), [("D", "rise"), ("D", "fall"), ("CLK", "rise"), ("CLK", "fall")]):
        near(found[key], delay, 1e-6)


@case("an output that moves while the latch holds fails")
def _():
    fails(lambda: latch_figures.latch_delays(delay_file(folder(), extra=[3.85e-9, 4.3e-9])),
          "after the D rise at 3.71e-09 s the output crosses ['rise', 'fall'], expected []")


@case("an output that ignores the clock fails")
def _():
    arrivals = dict(ARRIVALS)
    del arrivals[4]
    del arrivals[7]
    fails(lambda: latch_figures.latch_delays(delay_file(folder(), arrivals)),
          "after the CLK rise at 4.71e-09 s the output crosses [], expected ['rise']")


@case("an output that follows D's hold edge in place of CLK fails")
def _():
    arrivals = {0: 100, 1: 110, 3: 140, 6: 130}
    fails(lambda: latch_figures.latch_delays(delay_file(folder(), arrivals)), "after the D rise at 3.71e-09 s")


@case("an output crossing before the first input edge fails")
def _():
    fails(lambda: latch_figures.latch_delays(delay_file(folder(), extra=[0.05e-9, 0.1e-9])), "before the first input edge")


@case("input edges out of order fail")
def _():
    path = delay_file(folder())
    lines = path.read_text().splitlines()
    header = lines[0].split()
    swapped = [header[0], header[3], header[4], header[1], header[2], *header[5:]]
    path.write_text("\n".join([" " + "  ".join(swapped), *lines[1:]]) + "\n")
    fails(lambda: latch_figures.latch_delays(path), "input edges")


@case("a missing delay file fails")
def _():
    fails(lambda: latch_figures.latch_delays(folder() / "delay.data"), "missing")


@case("a garbled delay value fails, naming the line")
def _():
    path = delay_file(folder())
    lines = path.read_text().splitlines()
    lines[12] = lines[12].replace("e-", "e*", 1)
    path.write_text("\n".join(lines) + "\n")
    fails(lambda: latch_figures.latch_delays(path), "delay.data:13:")


@case("a delay file without CLK_N fails")
def _():
    path = delay_file(folder())
    path.write_text(path.read_text().replace("v(clk_n)", "v(clkn)", 1))
    fails(lambda: latch_figures.latch_delays(path), "no column v(CLK_N)")


# ---- driver inputs ------------------------------------------------

def quiet_of(path):
    _, events, _, _ = latch_figures.latch_delays(path)
    return latch_figures.driver_quiet(path, events)


@case("the fit stops 20 ps before each driver's input crosses")
def _():
    found = quiet_of(delay_file(folder()))
    for time, quiet in zip(EVENT_TIMES, found):
        near(quiet * 1e12, time * 1e3 + 10 - DRIVER_LEAD * 1e12 - 20, 1e-6)


def near_quiet():
    """Samples 0.01 ps apart around each time at which the fit stops."""
    return [time * 1e-9 + 10e-12 - DRIVER_LEAD - latch_figures.QUIET + k * 1e-14
            for time in EVENT_TIMES for k in range(-50, 51)]


@case("a driver's input that has moved just under 1% of its step where the fit stops passes")
def _():
    # a 40.6 ps ramp about the crossing has moved 0.3 ps of it 20 ps before
    path = delay_file(folder(), driven=drivers(ramp=40.6e-12), samples=near_quiet())
    assert len(quiet_of(path)) == len(EVENT_TIMES)


@case("a driver's input that has moved just over 1% of its step where the fit stops fails")
def _():
    # a 41 ps ramp about the crossing has moved 0.5 ps of it 20 ps before
    path = delay_file(folder(), driven=drivers(ramp=41e-12), samples=near_quiet())
    fails(lambda: quiet_of(path), "the D driver's input has moved 1.22% of its step by 1.5e-10 s")


@case("a driver's input that crosses after the latch pins fails")
def _():
    fails(lambda: quiet_of(delay_file(folder(), driven=drivers(lead=-5e-12))),
          "the D rise crosses at the driver's input at 2.15e-10 s, not before the latch pins at 2.1e-10 s")


@case("driver input edges out of order fail")
def _():
    path = delay_file(folder())
    lines = path.read_text().splitlines()
    header = lines[0].split()
    swapped = [*header[:7], header[9], header[10], header[7], header[8]]
    path.write_text("\n".join([" " + "  ".join(swapped), *lines[1:]]) + "\n")
    fails(lambda: quiet_of(path), "driver input edges")


@case("a delay file without the clock driver's input fails")
def _():
    path = delay_file(folder())
    path.write_text(path.read_text().replace("v(dcn)", "v(dc_n)", 1))
    fails(lambda: quiet_of(path), "no column v(DCN)")


# ---- settling -----------------------------------------------------

def exponential(tau, step=1e-12, stop=2e-9, start=0.2e-9, first=-HALF, final=HALF):
    times = [k * step for k in range(round(stop / step) + 1)]
    values = [first if time < start else final + (first - final) * math.exp(-(time - start) / tau)
              for time in times]
    return times, values


@case("the settling of an exponential rise gives its time constant")
def _():
    times, values = exponential(150e-12)
    near(latch_figures.settling(times, values, 0.2e-9, 2e-9) * 1e12, 150.0, 0.2)


@case("the settling of an exponential fall gives its time constant")
def _():
    times, values = exponential(90e-12, first=HALF, final=-HALF)
    near(latch_figures.settling(times, values, 0.2e-9, 2e-9) * 1e12, 90.0, 0.2)


@case("an output still settling at the next edge fails")
def _():
    times, values = exponential(150e-12)
    fails(lambda: latch_figures.settling(times, values, 0.2e-9, 0.55e-9), "still moves at 5.5e-10 s")


def ramped(stop):
    """A 100 ps ramp from 0.2 ns, flat after: 80% and 95% 15 ps apart, settled 32.46 ps later."""
    corners = ramps(-HALF, [(0.2e-9, HALF)], 100e-12)
    times = [k * 0.5e-12 for k in range(round(stop / 0.5e-12) + 1)]
    return times, [value_at(corners, time) for time in times]


SETTLED_AT = 0.2e-9 + 95e-12 + latch_figures.SETTLED * 15e-12 / math.log(4)


@case("the next edge just past three time constants after 95% passes")
def _():
    times, values = ramped(SETTLED_AT + 0.5e-12)
    near(latch_figures.settling(times, values, 0.2e-9, SETTLED_AT + 0.5e-12) * 1e12, 15 / math.log(4), 1e-6)


@case("the next edge just short of three time constants after 95% fails")
def _():
    times, values = ramped(SETTLED_AT - 0.5e-12)
    fails(lambda: latch_figures.settling(times, values, 0.2e-9, SETTLED_AT - 0.5e-12), "still moves")


@case("an output that does not move fails the settling")
def _():
    times = [k * 1e-12 for k in range(2001)]
    fails(lambda: latch_figures.settling(times, [HALF] * len(times), 0.2e-9, 2e-9), "does not settle")


# ---- whole bench, ngspice replaced --------------------------------

class Simulator:
    """Writes the files of each deck as ngspice would, from the divider's limits in GHz."""

    def __init__(self, driven, ideal, arrivals=None, write_toggle=True):
        self.limits = {"driven": driven, "ideal": ideal}
        self.arrivals = arrivals
        self.write_toggle = write_toggle
        self.decks = []

    def __call__(self, deck, directory):
        deck = Path(deck)
        self.decks.append(deck.stem)
        if deck.stem == "delay":
            delay_file(directory, self.arrivals)
            swing_files(directory)
            return
        frequency = float(re.search(r"^\.param freq = (\S+)$", deck.read_text(), re.M).group(1))
        label = deck.stem.split("_")[0]
        share = 1.0 if frequency <= self.limits[label] * 1e9 else 0.7
        period = 1 / frequency
        if self.write_toggle:
            divider_file(directory, period, ticks=clock(period),
                         master=latch_output(period, levels=levelled(share)),
                         slave=latch_output(period, half=0.5, levels=levelled(share)))


def bench_run(simulator):
    directory = folder()
    for name in ("header.spice", "cells.spice"):
        (directory / name).write_text("* stand-in\n")
    argv = ["--delay-deck", str(ROOT / "bench" / "dlat_2_ac.sp"),
            "--toggle-deck", str(ROOT / "bench" / "dlat_2_toggle.sp"),
            "--ideal-deck", str(ROOT / "bench" / "dlat_2_toggle_ideal.sp"),
            "--folder", str(directory), "--header", str(directory / "header.spice"),
            "--netlist", str(directory / "cells.spice")]
    saved = latch_figures.run_ngspice
    latch_figures.run_ngspice = simulator
    out, err = io.StringIO(), io.StringIO()
    try:
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = latch_figures.main(argv)
    finally:
        latch_figures.run_ngspice = saved
    values = {}
    for line in out.getvalue().splitlines():
        if " = " in line:
            name, _, number = line.partition(" = ")
            values[name] = float(number)
    return code, values, err.getvalue()


# Ten geometric steps from 0.5 GHz to 20 GHz end within 40 ** (1 / 1024)
# of the limit.
RESOLUTION = 40 ** (1 / 1024)


@case("the search ends just under each divider's limit, driven below ideal")
def _():
    code, values, err = bench_run(Simulator(driven=1.777, ideal=2.6794))
    assert code == 0, err
    assert 1.777 / RESOLUTION < values["toggle_ghz"] <= 1.777, values
    assert 2.6794 / RESOLUTION < values["toggle_ideal_ghz"] <= 2.6794, values


@case("the search ends just under each divider's limit, driven above ideal")
def _():
    code, values, err = bench_run(Simulator(driven=3.3, ideal=1.2))
    assert code == 0, err
    assert 3.3 / RESOLUTION < values["toggle_ghz"] <= 3.3, values
    assert 1.2 / RESOLUTION < values["toggle_ideal_ghz"] <= 1.2, values


@case("each search runs exactly twelve decks after the delay deck")
def _():
    simulator = Simulator(driven=1.777, ideal=2.6794)
    bench_run(simulator)
    assert simulator.decks[0] == "delay", simulator.decks
    assert [name.split("_")[0] for name in simulator.decks[1:]] == ["driven"] * 12 + ["ideal"] * 12, simulator.decks


@case("a divider that fails at the low end reports no rate")
def _():
    code, values, err = bench_run(Simulator(driven=0.4, ideal=2.6794))
    assert code == 1, values
    assert "toggle_ghz" not in values and "delay_ps" not in values, values
    assert "driven toggle search: bracket does not hold: 0.5 fails" in err, err


@case("a divider that passes at the high end reports no rate")
def _():
    code, values, err = bench_run(Simulator(driven=1.777, ideal=25.0))
    assert code == 1, values
    assert "toggle_ideal_ghz" not in values and "toggle_ghz" not in values, values
    assert "ideal toggle search: bracket does not hold: 20 passes" in err, err


@case("delays through the bench: CLK to Q the larger")
def _():
    code, values, err = bench_run(Simulator(driven=1.777, ideal=2.6794))
    assert code == 0, err
    near(values["delay_ps"], 140.0, 1e-3)
    near(values["delay_clk_q_ps"], 140.0, 1e-3)
    near(values["delay_d_q_ps"], 110.0, 1e-3)
    near(values["delay_clk_q_rise_ps"], 140.0, 1e-3)
    near(values["delay_clk_q_fall_ps"], 130.0, 1e-3)
    near(values["delay_d_q_rise_ps"], 100.0, 1e-3)
    near(values["delay_d_q_fall_ps"], 110.0, 1e-3)
    near(values["toggle_dc_swing_mv"], 350.0, 1e-3)


@case("delays through the bench: D to Q the larger, rise over fall")
def _():
    code, values, err = bench_run(Simulator(driven=1.777, ideal=2.6794, arrivals={0: 160, 1: 120, 4: 130, 7: 150}))
    assert code == 0, err
    near(values["delay_ps"], 160.0, 1e-3)
    near(values["delay_d_q_ps"], 160.0, 1e-3)
    near(values["delay_clk_q_ps"], 150.0, 1e-3)


@case("the settling figures come from the two D edges with CLK high")
def _():
    code, values, err = bench_run(Simulator(driven=1.777, ideal=2.6794))
    assert code == 0, err
    # a 40 ps ramp across the full step passes 80% and 95% 6 ps apart
    near(values["tau_q_rise_ps"], 6.0 / math.log(4), 1e-3)
    near(values["tau_q_fall_ps"], 6.0 / math.log(4), 1e-3)


# Q settles exponentially after each edge that moves it, and starts
# toward its next state EARLY before the next pin crossing, as the
# extracted latch does once its driver's edge reaches it.
EARLY       = 5e-12
MOVES       = {0: HALF, 1: -HALF, 4: HALF, 7: -HALF}


def settling_file(directory, tau, early=EARLY, step=2e-12):
    data, ticks = levels(0, DATA_EDGES), levels(1, CLOCK_EDGES)
    drive_data, drive_clock = drivers()
    starts = [(EVENT_TIMES[index] * 1e-9 + 10e-12 - early, level) for index, level in MOVES.items()]

    def output(time):
        value = -HALF
        for (start, level), (stop, _) in zip(starts, starts[1:] + [(math.inf, None)]):
            if time < start:
                break
            end = min(time, stop)
            value = level + (value - level) * math.exp(-(end - start) / tau)
        return value

    times = [k * step for k in range(round(STOP / step) + 1)]
    ramped = [lambda time, wave=wave: value_at(wave, time) for wave in (data, ticks, drive_data, drive_clock)]
    return write_delay(directory, times, [*ramped[:2], output, *ramped[2:]])


class Settling(Simulator):
    def __init__(self, tau, **limits):
        super().__init__(**limits)
        self.tau = tau

    def __call__(self, deck, directory):
        super().__call__(deck, directory)
        if Path(deck).stem == "delay":
            settling_file(directory, self.tau)


@case("an output that starts toward its next state just before the next pin crossing settles with its own time constant")
def _():
    code, values, err = bench_run(Settling(200e-12, driven=1.777, ideal=2.6794))
    assert code == 0, err
    near(values["tau_q_rise_ps"], 200.0, 6.0)
    near(values["tau_q_fall_ps"], 200.0, 6.0)


@case("a toggle run that writes no file fails the bench")
def _():
    code, values, err = bench_run(Simulator(driven=1.777, ideal=2.6794, write_toggle=False))
    assert code == 1 and not values, values
    assert "toggle.data: missing" in err, err


@case("a DC swing against D fails the bench")
def _():
    class Reversed(Simulator):
        def __call__(self, deck, directory):
            super().__call__(deck, directory)
            if Path(deck).stem == "delay":
                swing_files(directory, low=(1.2, 0.85), high=(0.85, 1.2))
    code, values, err = bench_run(Reversed(driven=1.777, ideal=2.6794))
    assert code == 1 and not values, values
    assert "does not follow D at DC" in err, err


@case("the least DC swing, from D at 0 and from D at 1")
def _():
    for low, high, expected in (((0.86, 1.2), (1.2, 0.85), 340.0), ((0.85, 1.2), (1.19, 0.85), 340.0)):
        directory = folder()
        swing_files(directory, low, high)
        swing = latch_figures.dc_swing(directory, "positive", ("Q", "Q_N"), latch_figures.SWING_FILES)
        near(swing * 1e3, expected, 1e-6)


# ---- second simulation's tests ------------------------------------
# doc/study/dlat_2_toggle_check.py judges its runs with code of its
# own, so the same waveforms go through it.

def second_check():
    spec = importlib.util.spec_from_file_location("dlat_2_toggle_check",
                                                  ROOT / "doc" / "study" / "dlat_2_toggle_check.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CHECK = second_check()


def checked(period=1e-9, swing=HALF, **waves):
    """Verdict of the study on each latch of a synthetic divider file."""
    path = divider_file(folder(), period, **waves)
    times, ck, ck_n, mq, mq_n, sq, sq_n = CHECK.columns(
        path, ["v(ck)", "v(ck_n)", "v(mq)", "v(mq_n)", "v(sq)", "v(sq_n)"])
    results = [CHECK.latch_tests(times, ck - ck_n, mq - mq_n, period, swing),
               CHECK.latch_tests(times, ck_n - ck, sq - sq_n, period, swing)]
    return [CHECK.passes(*result) for result in results], results


@case("second check: a divider that keeps time passes")
def _():
    verdicts, results = checked()
    assert verdicts == [True, True], results


@case("second check: two crossings and no crossing in a period each fail")
def _():
    for master in (latch_output(1e-9, extra=[(FIRST + 5, 0.6)]), latch_output(1e-9, skip={FIRST + 3})):
        verdicts, results = checked(master=master)
        assert verdicts == [False, True], results


@case("second check: a lag drifting just past 10% fails, just within passes")
def _():
    verdicts, results = checked(master=drifting(0.1005))
    assert verdicts == [False, True], results
    verdicts, results = checked(master=drifting(0.0995))
    assert verdicts == [True, True], results


@case("second check: half cycles just under 80% fail, just over pass")
def _():
    verdicts, results = checked(slave=latch_output(1e-9, half=0.5, levels=levelled(0.799)))
    assert verdicts == [True, False], results
    verdicts, results = checked(slave=latch_output(1e-9, half=0.5, levels=levelled(0.801)))
    assert verdicts == [True, True], results


@case("second check: a clock one edge short fails")
def _():
    # the slave's clock is the complement, so it loses its last edge too
    verdicts, results = checked(ticks=clock(1e-9, stop=(FIRST + COUNTED + CLOCK_DELAY) * 1e-9))
    assert verdicts == [False, False], results


@case("second check: a missing or garbled toggle file fails")
def _():
    fails(lambda: CHECK.columns(folder() / "toggle.data", ["v(ck)"]), "missing")
    path = divider_file(folder())
    lines = path.read_text().splitlines()
    lines[9] = lines[9].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    fails(lambda: CHECK.columns(path, ["v(ck)"]), "toggle.data:10:")


# ---- report -------------------------------------------------------

shutil.rmtree(WORK, ignore_errors=True)
case.finish()
