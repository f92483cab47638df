#!/usr/bin/env python3
# ------------------------------------------------------------------
#  latch_figures.py  Delays and divide-by-two toggle rate of a latch
# ------------------------------------------------------------------

import argparse
import bisect
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "char"))
import crossings  # noqa: E402
from ac_figures import (dc_swing, deck_body, differential, open_run, run_options,  # noqa: E402
                        set_param, write_deck)
from ngspice_files import FigureError, read_table, report, run_ngspice  # noqa: E402

# divide-by-two run, in clock periods
SETTLE_PERIODS  = 8
COUNTED_PERIODS = 16
RUN_PERIODS     = 26
LAG_SPREAD      = 0.1
EDGE_SPREAD     = 0.1

# exponential fit of the settling output, as shares of the step left
FIT_FROM = 0.2
FIT_TO   = 0.05

# The fit takes the value at its stop time as final, so the stop must
# come at least this many time constants after the share FIT_TO is
# reached, where an exponential has 0.25% of its step left.
SETTLED = 3

# The driver of the next edge starts to move Q before that edge crosses
# at the latch pins, so the fit stops QUIET before the driver's input
# crosses, ahead of the deck's 20 ps input ramp. The driver's input may
# have moved no more than STILL of its step by then.
QUIET = 20e-12
STILL = 0.01

# Input edges of the delay deck in time order, each with the output edge
# that it must cause, or None where the output must hold.
EVENTS = (
    ("D",   "rise", "rise"),
    ("D",   "fall", "fall"),
    ("CLK", "fall", None),
    ("D",   "rise", None),
    ("CLK", "rise", "rise"),
    ("CLK", "fall", None),
    ("D",   "fall", None),
    ("CLK", "rise", "fall"),
)

# input pairs of the drivers of bench/dlat_2_ac.sp
DRIVERS = {"D": ("DD", "DDN"), "CLK": ("DC", "DCN")}

# the two latches of the divider, each with its clock pair at its pins
LATCHES = (
    ("master", ("CK", "CK_N"), ("MQ", "MQ_N")),
    ("slave",  ("CK_N", "CK"), ("SQ", "SQ_N")),
)

SWING_FILES = ("swing_d0.data", "swing_d1.data")


# ---- delay --------------------------------------------------------

def input_edges(path, table, pairs, what):
    """The differential inputs of pairs and their crossings in time order, as EVENTS lists them."""
    times = table[1][table[0][0]]
    inputs = {name: differential(table, pair, path) for name, pair in pairs.items()}
    try:
        edges = sorted((time, name, edge) for name, values in inputs.items()
                       for time, edge in crossings.crossings(times, values, 0.0, "either"))
    except crossings.WaveError as error:
        raise FigureError(f"{path}: {error}") from None

    found = [(name, edge) for _, name, edge in edges]
    expected = [(name, edge) for name, edge, _ in EVENTS]
    if found != expected:
        raise FigureError(f"{path}: {what} edges {found}, expected {expected}")
    return inputs, edges


def latch_delays(path, data=("D", "D_N"), clock=("CLK", "CLK_N"), output=("Q", "Q_N")):
    """Delays keyed by (input, output edge) and the output's crossings, from the delay run."""
    table = read_table(path)
    times = table[1][table[0][0]]
    _, events = input_edges(path, table, {"D": data, "CLK": clock}, "input")
    taken = differential(table, output, path)
    try:
        arrivals = crossings.crossings(times, taken, 0.0, "either")
    except crossings.WaveError as error:
        raise FigureError(f"{path}: {error}") from None

    early = [time for time, _ in arrivals if time <= events[0][0]]
    if early:
        raise FigureError(f"{path}: the output crosses at {early[0]:g} s, before the first input edge")

    delays = {}
    for index, ((start, name, edge), (_, _, wanted)) in enumerate(zip(events, EVENTS)):
        stop = events[index + 1][0] if index + 1 < len(events) else times[-1]
        inside = [(time, sense) for time, sense in arrivals if start < time <= stop]
        if [sense for _, sense in inside] != ([wanted] if wanted else []):
            raise FigureError(f"{path}: after the {name} {edge} at {start:g} s the output crosses "
                              f"{[sense for _, sense in inside]}, expected {[wanted] if wanted else []}")
        if wanted:
            delays[(name, wanted)] = inside[0][0] - start
    return delays, events, times, taken


def sample_at(times, values, at):
    """The last sample at or before at."""
    index = bisect.bisect_right(times, at) - 1
    if index < 0:
        raise FigureError(f"no sample at or before {at:g} s")
    return values[index]


def settling(times, values, start, stop):
    """Time constant of the output's exponential approach to its value at stop."""
    first, final = sample_at(times, values, start), sample_at(times, values, stop)
    step = final - first
    edge = "rise" if step > 0 else "fall"
    try:
        near = crossings.crossing(times, values, final - FIT_FROM * step, edge, after=start)
        nearer = crossings.crossing(times, values, final - FIT_TO * step, edge, after=near)
    except crossings.WaveError as error:
        raise FigureError(f"the output after {start:g} s does not settle: {error}") from None
    tau = (nearer - near) / math.log(FIT_FROM / FIT_TO)
    if stop - nearer < SETTLED * tau:
        raise FigureError(f"the output after {start:g} s still moves at {stop:g} s")
    return tau


def driver_quiet(path, events, drivers=DRIVERS):
    """For each input edge, a time before its driver's input starts to move."""
    table = read_table(path)
    times = table[1][table[0][0]]
    inputs, edges = input_edges(path, table, drivers, "driver input")

    quiet = []
    for index, ((time, name, edge), (pins, _, _)) in enumerate(zip(edges, events)):
        if time >= pins:
            raise FigureError(f"{path}: the {name} {edge} crosses at the driver's input at {time:g} s, "
                              f"not before the latch pins at {pins:g} s")
        values = inputs[name]
        before = sample_at(times, values, (edges[index - 1][0] + time) / 2 if index else times[0])
        after = sample_at(times, values, (edges[index + 1][0] + time) / 2 if index + 1 < len(edges) else times[-1])
        moved = abs(sample_at(times, values, time - QUIET) - before) / abs(after - before)
        if moved > STILL:
            raise FigureError(f"{path}: the {name} driver's input has moved {moved * 100:.2f}% "
                              f"of its step by {time - QUIET:g} s")
        quiet.append(time - QUIET)
    return quiet


def transparent_settling(events, quiet, times, taken):
    """Time constants of the output after the D edges with CLK high, keyed by output edge."""
    found = {}
    for index, ((start, _, _), (name, _, wanted)) in enumerate(zip(events, EVENTS)):
        if name == "D" and wanted:
            found[wanted] = settling(times, taken, start, quiet[index + 1])
    return found


# ---- divide-by-two ------------------------------------------------

@dataclass
class Verdict:
    passed: bool
    reason: str
    share: float = float("nan")
    spread: float = float("nan")


def divider_verdict(times, clock, output, frequency, swing, share):
    """Whether one latch of a divide-by-two keeps time with its clock and share of swing."""
    period = 1.0 / frequency
    start = SETTLE_PERIODS * period
    try:
        edges = [time for time, _ in crossings.crossings(times, clock, 0.0, "rise") if time >= start]
        found = crossings.crossings(times, output, 0.0, "either")
    except crossings.WaveError as error:
        raise FigureError(str(error)) from None
    edges = edges[:COUNTED_PERIODS + 1]
    if len(edges) <= COUNTED_PERIODS:
        return Verdict(False, f"the clock rises {len(edges)} times in the counted periods")
    for first, second in zip(edges, edges[1:]):
        if abs((second - first) / period - 1) > EDGE_SPREAD:
            return Verdict(False, f"clock edges at {first:g} s and {second:g} s are "
                                  f"{(second - first) / period:.3f} periods apart")

    taken = []
    for index, (first, second) in enumerate(zip(edges, edges[1:])):
        inside = [time for time, _ in found if first <= time < second]
        if len(inside) != 1:
            return Verdict(False, f"the output crosses zero {len(inside)} times in counted period {index + 1}")
        taken.append(inside[0])

    lags = [(time - edge) / period for time, edge in zip(taken, edges)]
    spread = max(lags) - min(lags)
    peaks = []
    for first, second in zip(taken, taken[1:]):
        samples = crossings.window(times, output, first, second)
        peaks.append(max(abs(value) for value in samples) if samples else 0.0)
    least = min(peaks) / swing

    faults = []
    if spread > LAG_SPREAD:
        faults.append(f"the lag spreads over {spread:.3f} periods")
    if least < share:
        faults.append(f"a half cycle peaks at {least * 100:.2f}% of the DC swing")
    return Verdict(not faults, "; ".join(faults) or "keeps time", least, spread)


def divider_run(path, frequency, swing, share):
    """The worse verdict of the two latches in one toggle run."""
    table = read_table(path)
    times = table[1][table[0][0]]
    stop = RUN_PERIODS / frequency
    if abs(times[-1] - stop) > 1e-3 / frequency:
        raise FigureError(f"{path}: the run ends at {times[-1]:g} s, not {stop:g} s")
    verdicts = []
    for name, clock, output in LATCHES:
        try:
            verdict = divider_verdict(times, differential(table, clock, path),
                                      differential(table, output, path), frequency, swing, share)
        except FigureError as error:
            raise FigureError(f"{path}: {error}") from None
        verdict.reason = f"{name}: {verdict.reason}"
        verdicts.append(verdict)
    failed = [verdict for verdict in verdicts if not verdict.passed]
    if failed:
        return failed[0]
    return min(verdicts, key=lambda verdict: verdict.share)


class Divider:
    def __init__(self, deck, label, options, header, netlist, swing):
        self.deck = deck
        self.label = label
        self.options = options
        self.header = header
        self.netlist = netlist
        self.swing = swing
        self.body = deck_body(deck)
        self.runs = []

    def __call__(self, ghz):
        frequency = ghz * 1e9
        lines = set_param(self.body, "freq", frequency, self.deck)
        lines = set_param(lines, "periods", RUN_PERIODS, self.deck)
        name = f"{self.label}_{len(self.runs) + 1:02d}"
        deck = write_deck(self.options.folder, name, f"Divide-by-two, {self.label} clock, at {ghz:.4f} GHz",
                          lines, self.header, self.netlist)
        run_ngspice(deck, self.options.folder)
        verdict = divider_run(Path(self.options.folder) / "toggle.data", frequency, self.swing, self.options.share)
        self.runs.append((ghz, verdict))
        return verdict.passed

    def search(self):
        try:
            passing, _ = crossings.bisect(self, self.options.low_ghz, self.options.high_ghz,
                                          self.options.steps, geometric=True)
        except crossings.WaveError as error:
            raise FigureError(f"{self.label} toggle search: {error}") from None
        finally:
            for ghz, verdict in self.runs:
                measured = ("" if math.isnan(verdict.share) else
                            f"  least half cycle {verdict.share * 100:6.2f}%, lag spread {verdict.spread * 100:5.2f}%")
                print(f"toggle run {self.label:6s} {ghz:8.4f} GHz  {'pass' if verdict.passed else 'fail'}"
                      f"{measured}  ({verdict.reason})")
        return passing


# ---- figures ------------------------------------------------------

def figures(options):
    header, netlist = open_run(options)
    folder = Path(options.folder)

    deck = write_deck(folder, "delay", "Latch delays at a fan-out of 4", deck_body(options.delay_deck),
                      header, netlist)
    run_ngspice(deck, folder)
    delays, events, times, taken = latch_delays(folder / "delay.data")
    quiet = driver_quiet(folder / "delay.data", events)
    try:
        settles = transparent_settling(events, quiet, times, taken)
    except FigureError as error:
        raise FigureError(f"{folder / 'delay.data'}: {error}") from None
    swing = dc_swing(folder, "positive", ("Q", "Q_N"), SWING_FILES)
    if swing <= 0:
        raise FigureError(f"{folder}: the output does not follow D at DC ({swing:g} V)")

    rates = {}
    for label, path in (("driven", options.toggle_deck), ("ideal", options.ideal_deck)):
        rates[label] = Divider(path, label, options, header, netlist, swing).search()

    clock_q = max(delays[("CLK", "rise")], delays[("CLK", "fall")])
    data_q = max(delays[("D", "rise")], delays[("D", "fall")])
    return {
        "delay_ps": max(clock_q, data_q) * 1e12,
        "delay_clk_q_ps": clock_q * 1e12,
        "delay_d_q_ps": data_q * 1e12,
        "delay_clk_q_rise_ps": delays[("CLK", "rise")] * 1e12,
        "delay_clk_q_fall_ps": delays[("CLK", "fall")] * 1e12,
        "delay_d_q_rise_ps": delays[("D", "rise")] * 1e12,
        "delay_d_q_fall_ps": delays[("D", "fall")] * 1e12,
        "tau_q_rise_ps": settles["rise"] * 1e12,
        "tau_q_fall_ps": settles["fall"] * 1e12,
        "toggle_ghz": rates["driven"],
        "toggle_ideal_ghz": rates["ideal"],
        "toggle_dc_swing_mv": swing * 1e3,
    }


def arguments(argv):
    parser = argparse.ArgumentParser(description="Delays and divide-by-two toggle rate of a latch.")
    parser.add_argument("--delay-deck", required=True)
    parser.add_argument("--toggle-deck", required=True, help="divider with its clock through drivers")
    parser.add_argument("--ideal-deck", required=True, help="divider on an ideal clock")
    return run_options(parser, argv)


def main(argv=None):
    options = arguments(argv)
    return report("latch_figures", lambda: figures(options))


if __name__ == "__main__":
    sys.exit(main())
