#!/usr/bin/env python3
# ------------------------------------------------------------------
#  toggle_check.py  Hand estimate of the buf_2 toggle rate
# ------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
from ngspice_files import FigureError, column, prepare_folder, read_table, run_ngspice  # noqa: E402

DECK   = ROOT / "bench" / "buf_2_toggle.sp"
CELLS  = [ROOT / "build" / "extracted" / "uskel_buf_2.spice",
          ROOT / "build" / "extracted" / "uskel_bias.spice"]
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
LN9    = math.log(9)

# corner   mos      res      cap      temp  vdd
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27, 1.2),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", 120, 1.08),
}
PERIODS = 3
STEP    = 1e-12


# ---- deck ---------------------------------------------------------

def header(corner):
    mos, res, cap, temp, vdd = CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"]) / MODELS
    lines = []
    for name, section in (("cornerMOSlv.lib", mos), ("cornerRES.lib", res), ("cornerCAP.lib", cap)):
        if not (models / name).exists():
            raise FigureError(f"{models / name}: missing")
        lines.append(f".lib {models / name} {section}")
    return lines + [f".temp {temp}", f".param vdd={vdd}"]


def replace_once(lines, pattern, text):
    places = [k for k, line in enumerate(lines) if re.match(pattern, line, re.I)]
    if len(places) != 1:
        raise FigureError(f"{DECK}: {len(places)} lines match '{pattern}' (expected 1)")
    lines[places[0]] = text


def write_deck(folder, corner, ghz):
    for path in [DECK, *CELLS]:
        if not path.exists():
            raise FigureError(f"{path}: missing")
    lines = DECK.read_text().splitlines()[1:]
    replace_once(lines, r"\.param\s+freq\s*=", f".param freq = {ghz * 1e9!r}")
    replace_once(lines, r"\.param\s+periods\s*=", f".param periods = {PERIODS}")
    # The step is fixed at 1 ps, because the bench's fiftieth of a period
    # is far too coarse for an edge at 0.25 GHz.
    replace_once(lines, r"\.csparam\s+tstep\s*=", f".csparam tstep = {STEP!r}")
    replace_once(lines, r"wrdata\s+toggle\.data\s", "wrdata toggle.data v(a) v(a_n) v(y) v(y_n)")
    deck = Path(folder) / "toggle_check.sp"
    deck.write_text("\n".join([f"Toggle check of uskel_buf_2 at {ghz:g} GHz, corner {corner}",
                               *header(corner), *[f".include {path}" for path in CELLS],
                               *lines]) + "\n")
    return deck


# ---- waveforms ----------------------------------------------------

def value_at(times, values, at):
    for k in range(len(times) - 1):
        if times[k] <= at <= times[k + 1]:
            share = (at - times[k]) / (times[k + 1] - times[k]) if times[k + 1] > times[k] else 0.0
            return values[k] + share * (values[k + 1] - values[k])
    raise FigureError(f"{at:g} s lies outside the run")


def first_rise(times, values, level, after, before, name):
    for k in range(len(times) - 1):
        if times[k] >= after and times[k + 1] <= before and values[k] < level <= values[k + 1]:
            return times[k] + (level - values[k]) * (times[k + 1] - times[k]) / (values[k + 1] - values[k])
    raise FigureError(f"{name} never rises through {level * 1e3:.1f} mV between {after:g} and {before:g} s")


def rise_time(times, values, start, stop, name):
    """10-90% time of the edge after start, between the levels settled at start and stop."""
    low, high = value_at(times, values, start), value_at(times, values, stop)
    if high <= low:
        raise FigureError(f"{name} does not rise after {start:g} s ({low:g} V to {high:g} V)")
    ten = first_rise(times, values, low + 0.1 * (high - low), start, stop, name)
    ninety = first_rise(times, values, low + 0.9 * (high - low), start, stop, name)
    return ninety - ten, (high - low) / 2


def pair(table, true, complement, path):
    return [a - b for a, b in zip(column(table, true, path), column(table, complement, path))]


def dc_swing(folder):
    swings = []
    for sign, name in ((-1, "toggle_dc0.data"), (1, "toggle_dc1.data")):
        path = Path(folder) / name
        value = pair(read_table(path), "v(y)", "v(y_n)", path)
        if len(value) != 1:
            raise FigureError(f"{path}: expected one operating point")
        swings.append(sign * value[0])
    return min(swings)


# ---- two poles in closed form -------------------------------------

def half_period(state, first, second, half, samples=400):
    """States over half a period with the input at +1, from the closed form."""
    if abs(first - second) < 1e-6 * first:
        second = first * (1 + 1e-6)
    error1, error2 = state[0] - 1, state[1] - 1
    mixed = error1 * first / (first - second)
    path = []
    for k in range(samples + 1):
        t = half * k / samples
        path.append((1 + error1 * math.exp(-t / first),
                     1 + mixed * math.exp(-t / first) + (error2 - mixed) * math.exp(-t / second)))
    return path


def two_pole_amplitude(first, second, frequency):
    """Half the peak-to-peak output of the second pole, steady state, +-1 square wave."""
    half = 0.5 / frequency

    def end(state):
        return half_period(state, first, second, half, samples=1)[-1]

    # The half-period map is affine, end = M state + offset, and the
    # steady state ends each half period at minus its start, so
    # (I + M) state = -offset.
    offset = end((0.0, 0.0))
    m1, m2 = ([end(unit)[row] - offset[row] for row in (0, 1)] for unit in ((1.0, 0.0), (0.0, 1.0)))
    a, b, d, e = 1 + m1[0], m2[0], m1[1], 1 + m2[1]
    determinant = a * e - b * d
    state = (-(e * offset[0] - b * offset[1]) / determinant, -(a * offset[1] - d * offset[0]) / determinant)

    # The second output peaks just after the input turns, while the
    # first still leads it, so the peak may lie at the start of the half.
    return max(abs(second_value) for _, second_value in half_period(state, first, second, half))


def two_pole_rise(first, second):
    """10-90% time of the step response of the two poles."""
    path = half_period((0.0, 0.0), first, second, 20 * (first + second), samples=20000)
    step = 20 * (first + second) / 20000
    times = [k * step for k in range(len(path))]
    values = [second_value for _, second_value in path]
    ten = first_rise(times, values, 0.1, 0, times[-1], "two-pole step")
    return first_rise(times, values, 0.9, 0, times[-1], "two-pole step") - ten


def bisect(function, target, low, high, steps=60):
    """Geometric bisection for function(x) = target, function rising in x."""
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# ---- main ---------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand estimate of the uskel_buf_2 toggle rate.")
    parser.add_argument("--corner", choices=sorted(CORNERS), required=True)
    parser.add_argument("--ghz", type=float, default=0.25, help="square-wave rate of the slow run")
    parser.add_argument("--bench", type=float, help="toggle_ghz printed by signoff")
    parser.add_argument("--share", type=float, default=0.8)
    parser.add_argument("--folder", default=str(ROOT / "build" / "study" / "toggle_check"))
    options = parser.parse_args(argv)
    if not 0 < options.share < 1 or options.ghz <= 0:
        parser.error("--share must lie between 0 and 1 and --ghz above 0")

    # slow run of the bench deck
    try:
        folder = Path(options.folder) / options.corner
        folder.mkdir(parents=True, exist_ok=True)
        prepare_folder(folder)
        deck = write_deck(folder, options.corner, options.ghz)
        run_ngspice(deck, folder)

        path = folder / "toggle.data"
        table = read_table(path)
        times = column(table, table[0][0], path)
        period = 1 / (options.ghz * 1e9)
        if abs(times[-1] - PERIODS * period) > 1e-3 * period:
            raise FigureError(f"{path}: the run ends at {times[-1]:g} s, not {PERIODS * period:g} s")
        start, stop = (PERIODS - 1) * period, (PERIODS - 0.5) * period - 2e-12
        driver_rise, _ = rise_time(times, pair(table, "v(a)", "v(a_n)", path), start, stop, "A - A_N")
        dut_rise, settled = rise_time(times, pair(table, "v(y)", "v(y_n)", path), start, stop, "Y - Y_N")
        if dut_rise > 0.05 * period:
            raise FigureError(f"Y - Y_N takes {dut_rise:g} s to rise, "
                              f"too long to settle at {options.ghz:g} GHz")
        swing = dc_swing(folder)
    except (FigureError, OSError) as error:
        print(f"toggle_check: {error}", file=sys.stderr)
        return 1

    # estimates
    tau_driver, tau_dut = driver_rise / LN9, dut_rise / LN9
    single = 1 / (4 * math.atanh(options.share) * tau_dut)
    span = tau_driver + tau_dut
    two_pole = 1 / bisect(lambda period: two_pole_amplitude(tau_driver, tau_dut, 1 / period),
                          options.share, span / 100, span * 100)

    # A linear cascade of the two poles would stretch the output edge
    # well past the measured one. The cell limits, so the bench figure
    # is expected between the two-pole and single-pole estimates.
    print(f"corner                 {options.corner}")
    print(f"t10-90 driver          {driver_rise * 1e12:8.2f} ps")
    print(f"t10-90 dut             {dut_rise * 1e12:8.2f} ps")
    print(f"t10-90 dut, linear     {two_pole_rise(tau_driver, tau_dut) * 1e12:8.2f} ps")
    print(f"tau_driver             {tau_driver * 1e12:8.2f} ps")
    print(f"tau_dut                {tau_dut * 1e12:8.2f} ps")
    print(f"settled / dc swing     {settled / swing:8.4f}")
    print(f"single-pole estimate   {single * 1e-9:8.3f} GHz")
    print(f"two-pole estimate      {two_pole * 1e-9:8.3f} GHz")
    if options.bench is not None:
        print(f"bench / single-pole    {options.bench / (single * 1e-9):8.3f}")
        print(f"bench / two-pole       {options.bench / (two_pole * 1e-9):8.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
