# ------------------------------------------------------------------
#  test_dc_two_level.py  Tests of the DC figures of two-level cells
# ------------------------------------------------------------------

import contextlib
import io
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "char"))
import dc_figures  # noqa: E402
import rppd  # noqa: E402
import ngspice_files  # noqa: E402
from cases_run import Cases  # noqa: E402
import bench_cases  # noqa: E402
from bench_cases import LOAD_7U, LOAD_8U, edit_data, edit_show, near, replace  # noqa: E402

WORK = Path(tempfile.mkdtemp(prefix="uskel_two_level_"))
case = Cases("dc_two_level")

AND2_VECTORS = ("a0b0:Y=0", "a1b0:Y=0", "a0b1:Y=0", "a1b1:Y=1")
LATCH_VECTORS = ("d1:Q=1", "h1:Q=1@last")


# ---- helpers ------------------------------------------------------

def copy_case(name):
    return bench_cases.copy_case(name, WORK)


def run(folder, cell, pair, vectors, *extra, netlist=None):
    argv = ["--cell", cell, "--iss", "200e-6", "--pair", pair,
            *[word for vector in vectors for word in ("--vector", vector)],
            "--folder", str(folder), "--netlist", str(netlist or folder / "cells.spice"),
            "--res", "typ", "--temp", "27", *extra]
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        try:
            code = dc_figures.main(argv)
        except SystemExit as stop:
            code = stop.code
    values = {}
    for line in out.getvalue().splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return code, values, err.getvalue()


def and2_run(folder, *extra, vectors=AND2_VECTORS):
    return run(folder, "uskel_and2_2", "Y:Y_N", vectors, "--tail-spread", "--gain-pair", "GY:GY_N",
               "--sweep", "gain_lower:gain.data:GLY:GLY_N", *extra)


def latch_run(folder, *extra, vectors=LATCH_VECTORS):
    return run(folder, "uskel_dlat_2", "Q:Q_N", vectors, "--gain-pair", "GQ:GQ_N", *extra)


def passes(result):
    code, values, err = result
    assert code == 0, f"exit {code}: {err}"
    return values


def fails(result, words):
    code, values, err = result
    assert code != 0, f"passed with {values}"
    assert words in err, f"message {err.strip()!r} lacks {words!r}"



# ---- hand cases ---------------------------------------------------

@case("hand AND2 gives the hand figures")
def _():
    values = passes(and2_run(copy_case("dc_and2")))
    near(values["swing_mv"], 355.0)
    near(values["swing_error_pct"], abs(0.355 / (LOAD_7U * 200e-6) - 1) * 100)
    near(values["tail_error_pct"], 0.0)
    near(values["margin_mv"], 85.0)
    near(values["tail_spread_mv"], 1.0)
    near(values["off_share_pct"], 0.3)
    near(values["off_share_low_pct"], 1.5)
    near(values["gain"], 2.0)
    near(values["gain_lower"], 3.0)


@case("hand latch gives the hand figures, the hold from the sweep's last row")
def _():
    values = passes(latch_run(copy_case("dc_dlat")))
    near(values["swing_mv"], 350.0)
    near(values["swing_error_pct"], abs(0.35 / (LOAD_7U * 201e-6) - 1) * 100)
    near(values["tail_error_pct"], 0.5)
    near(values["margin_mv"], 70.0)
    near(values["off_share_pct"], 0.5e-6 / 201e-6 * 100)
    assert "tail_spread_mv" not in values


# ---- loads --------------------------------------------------------

@case("R_L of both AND2 loads from w and l, typ at 27 C")
def _():
    folder = copy_case("dc_and2")
    options = dc_figures.arguments(["--cell", "uskel_and2_2", "--iss", "200e-6", "--pair", "Y:Y_N",
                                    "--gain-pair", "GY:GY_N", "--folder", str(folder),
                                    "--netlist", str(folder / "cells.spice"), "--res", "typ", "--temp", "27"])
    loads = dc_figures.Cell(options).loads
    near(loads["Y"], LOAD_7U, 0.01)
    near(loads["Y_N"], LOAD_7U, 0.01)


@case("unequal AND2 loads, each vector against its own low output")
def _():
    folder = copy_case("dc_and2")
    replace(folder / "cells.spice", "X8 VDD Y_N VDD rppd l=7u w=1u", "X8 VDD Y_N VDD rppd l=8u w=1u")
    # a1b1 pulls Y_N low through the longer load
    expected = max(abs(0.37 / (LOAD_8U * 200e-6) - 1), abs(0.355 / (LOAD_7U * 200e-6) - 1)) * 100
    near(passes(and2_run(folder))["swing_error_pct"], expected, 2e-3)


@case("a garbled rppd length fails, naming the line")
def _():
    folder = copy_case("dc_and2")
    replace(folder / "cells.spice", "X7 Y VDD VDD rppd l=7u w=1u", "X7 Y VDD VDD rppd l=x7u w=1u")
    fails(and2_run(folder), "cells.spice:14: 'x7u' is not a number")


@case("an rppd without its width fails")
def _():
    folder = copy_case("dc_and2")
    replace(folder / "cells.spice", "X8 VDD Y_N VDD rppd l=7u w=1u", "X8 VDD Y_N VDD rppd l=7u")
    fails(and2_run(folder), "rppd without w and l")


# ---- least swing --------------------------------------------------

@case("least swing, from a1b0 and from a1b1")
def _():
    folder = copy_case("dc_and2")
    near(passes(and2_run(folder))["swing_mv"], 355.0)
    edit_data(folder / "op_a1b1.data", "v(y_n)", 0.85)
    near(passes(and2_run(folder))["swing_mv"], 350.0)


@case("largest swing error, from a1b0 and from a0b0")
def _():
    folder = copy_case("dc_and2")
    near(passes(and2_run(folder))["swing_error_pct"], abs(0.355 / (LOAD_7U * 200e-6) - 1) * 100)
    edit_data(folder / "op_a0b0.data", "v(y)", 0.86)
    near(passes(and2_run(folder))["swing_error_pct"], abs(0.34 / (LOAD_7U * 200e-6) - 1) * 100)


@case("an AND2 output at the wrong level reads as a negative swing")
def _():
    folder = copy_case("dc_and2")
    edit_data(folder / "op_a1b1.data", "v(y)", 0.83)
    edit_data(folder / "op_a1b1.data", "v(y_n)", 1.2)
    assert passes(and2_run(folder))["swing_mv"] < -300


@case("a hold that flipped reads as a negative swing")
def _():
    folder = copy_case("dc_dlat")
    edit_data(folder / "op_h1.data", "v(q)", 0.85)
    edit_data(folder / "op_h1.data", "v(q_n)", 1.2)
    assert passes(latch_run(folder))["swing_mv"] < -300


@case("a hold reads the sweep's last row, not its first")
def _():
    folder = copy_case("dc_dlat")
    edit_data(folder / "op_h1.data", "v(q_n)", 0.80, row=0)
    near(passes(latch_run(folder))["swing_mv"], 350.0)
    edit_data(folder / "op_h1.data", "v(q_n)", 0.86)
    near(passes(latch_run(folder))["swing_mv"], 340.0)


# ---- tail-node range ----------------------------------------------

@case("tail-node range, highest at a0b1 and lowest at a0b0, then the other way")
def _():
    folder = copy_case("dc_and2")
    near(passes(and2_run(folder))["tail_spread_mv"], 1.0)
    edit_data(folder / "op_a0b0.data", "v(xdut.tail)", 0.4325)
    edit_data(folder / "op_a0b1.data", "v(xdut.tail)", 0.4290)
    near(passes(and2_run(folder))["tail_spread_mv"], 3.5)


@case("a tail node one V_GS apart between the B and B_N branches reads tens of mV")
def _():
    folder = copy_case("dc_and2")
    for name in ("op_a0b0.data", "op_a1b0.data"):
        edit_data(folder / name, "v(xdut.tail)", 0.5050)
    near(passes(and2_run(folder))["tail_spread_mv"], 74.5)


@case("a data file without the tail node fails")
def _():
    folder = copy_case("dc_and2")
    replace(folder / "op_a1b0.data", "v(xdut.tail)", "v(xdut.tl)  ")
    fails(and2_run(folder), "op_a1b0.data: no column v(xdut.tail)")


@case("a tail-node range over one vector fails")
def _():
    fails(and2_run(copy_case("dc_and2"), vectors=("a1b1:Y=1",)), "needs two vectors or more")


@case("a cell without its tail node fails")
def _():
    folder = copy_case("dc_and2")
    (folder / "cells.spice").write_text((folder / "cells.spice").read_text().replace("tail", "tl"))
    fails(and2_run(folder), "has no node tail")


# ---- margin pick --------------------------------------------------

@case("least margin, from a1b1 (upper pair) and from a0b0 (M3)")
def _():
    folder = copy_case("dc_and2")
    near(passes(and2_run(folder))["margin_mv"], 85.0)
    edit_show(folder / "op_a0b0.show", "xdut", "x6", "vds", "-0.330000")
    near(passes(and2_run(folder))["margin_mv"], 80.0)


@case("least margin, from the hold pair at h1 and from the track pair at d1")
def _():
    folder = copy_case("dc_dlat")
    near(passes(latch_run(folder))["margin_mv"], 70.0)
    edit_show(folder / "op_d1.show", "xdut", "x4", "vds", "0.310000")
    near(passes(latch_run(folder))["margin_mv"], 60.0)


@case("M3 just over half the tail joins the margin set")
def _():
    folder = copy_case("dc_and2")
    edit_show(folder / "op_a1b1.show", "xdut", "x6", "ids", "1.00001e-04")
    near(passes(and2_run(folder))["margin_mv"], -50.0)


@case("M3 just under half the tail stays out of the margin set")
def _():
    folder = copy_case("dc_and2")
    edit_show(folder / "op_a1b1.show", "xdut", "x6", "ids", "9.99990e-05")
    near(passes(and2_run(folder))["margin_mv"], 85.0)


@case("a lower device in triode never counts")
def _():
    folder = copy_case("dc_and2")
    edit_show(folder / "op_a0b1.show", "xdut", "x2", "vds", "0.010000")
    near(passes(and2_run(folder))["margin_mv"], 85.0)


@case("the tail's margin counts, from either finger")
def _():
    folder = copy_case("dc_and2")
    edit_show(folder / "op_a1b0.show", "xdut", "x1", "vds", "-0.270000")
    near(passes(and2_run(folder))["margin_mv"], 70.0)


@case("tail devices just past 2% from the supply current fail")
def _():
    folder = copy_case("dc_and2")
    edit_show(folder / "op_a0b1.show", "xdut", "x0", "ids", "1.04020e-04")
    fails(and2_run(folder), "tail devices carry")


@case("tail devices just within 2% of the supply current pass")
def _():
    folder = copy_case("dc_and2")
    edit_show(folder / "op_a0b1.show", "xdut", "x0", "ids", "1.03980e-04")
    passes(and2_run(folder))


# ---- off shares and gains -----------------------------------------

@case("largest lower off share, from a0b1 and from a1b1")
def _():
    folder = copy_case("dc_and2")
    near(passes(and2_run(folder))["off_share_pct"], 0.3)
    edit_show(folder / "op_a1b1.show", "xdut", "x3", "ids", "8.00000e-07")
    near(passes(and2_run(folder))["off_share_pct"], 0.4)


@case("largest lower off share at low swing, from a0b0 and from a1b1")
def _():
    folder = copy_case("dc_and2")
    near(passes(and2_run(folder))["off_share_low_pct"], 1.5)
    edit_show(folder / "op_a1b1.show", "xlow", "x3", "ids", "4.00000e-06")
    near(passes(and2_run(folder))["off_share_low_pct"], 2.0)


@case("a sweep figure that repeats a printed one fails")
def _():
    fails(and2_run(copy_case("dc_and2"), "--sweep", "gain:gain.data:GLY:GLY_N"), "printed already")


@case("a garbled sweep argument fails")
def _():
    fails(and2_run(copy_case("dc_and2"), "--sweep", "gain_b:gain.data:GLY"), "FIGURE:FILE:TRUE:COMPLEMENT")


@case("a sweep file without its pair fails")
def _():
    folder = copy_case("dc_and2")
    replace(folder / "gain.data", "v(gly_n)", "v(glyn)  ")
    fails(and2_run(folder), "no column v(GLY_N)")


# ---- missing and garbled output -----------------------------------

@case("a missing show file fails")
def _():
    folder = copy_case("dc_and2")
    (folder / "op_a1b1.show").unlink()
    fails(and2_run(folder), "op_a1b1.show: missing")


@case("a garbled data value fails, naming the line")
def _():
    folder = copy_case("dc_and2")
    replace(folder / "op_a0b1.data", "4.31000000e-01", "4.31O00000e-01")
    fails(and2_run(folder), "op_a0b1.data:2: '4.31O00000e-01'")


@case("a garbled show value fails, naming the line")
def _():
    folder = copy_case("dc_dlat")
    edit_show(folder / "op_h1.show", "xdut", "x6", "vdss", "0.25O000")
    fails(latch_run(folder), "op_h1.show")


@case("M3 missing from the show file fails")
def _():
    folder = copy_case("dc_and2")
    replace(folder / "op_a0b0.show", "n.xdut.x6.nsg13_lv_nm", "n.xdut.x16.nsg13_lv_n")
    fails(and2_run(folder), "0 devices named n.xdut.x6.*")


@case("a hold vector on a single operating point fails")
def _():
    folder = copy_case("dc_dlat")
    lines = (folder / "op_h1.data").read_text().splitlines()
    (folder / "op_h1.data").write_text("\n".join([lines[0], lines[-1]]) + "\n")
    fails(latch_run(folder), "expected a sweep that ends on the operating point")


@case("a plain vector on a sweep fails")
def _():
    fails(latch_run(copy_case("dc_dlat"), vectors=("d1:Q=1", "h1:Q=1")), "expected one operating point")


@case("a garbled vector fails")
def _():
    fails(latch_run(copy_case("dc_dlat"), vectors=("d1:Q=1", "h1:Q=1@first")), "is not of the form")


@case("a repeated vector name fails")
def _():
    fails(and2_run(copy_case("dc_and2"), vectors=("a0b0:Y=0", "a0b0:Y=0")), "repeated vector name")


# ---- cross-checks -------------------------------------------------

# R_L from the netlist's rppd (w = 1 um, l = 6.54 um) and the kit's
# rsh_rppd = 260, xw = dw = 0.006 um, rzspec = 35 ohm um per end
HAND_LOAD = 260 * 6.54 / (1 + 0.006 + 0.006) + 2 * 35 / 1


def hand_swing_errors(vectors):
    """Per-vector swing error in percent from v(high), v(low) and -i(vdut)."""
    return {name: abs((high - low) / (HAND_LOAD * current) - 1) * 100
            for name, (high, low, current) in vectors.items()}


# and2_tt27 holds the run folder of signoff sim signoff/uskel.toml
# and2_2_dc --schematic --corner tt at 27 C.
@case("swing error of a recorded tt, 27 C AND2 run matches R_L * I_SS from w and l")
def _():
    near(HAND_LOAD, 1750.237, 1e-3)
    errors = hand_swing_errors({
        "a0b0": (1.1999998096, 0.84426422040, 2.0324960566e-4),
        "a1b0": (1.1982709483, 0.84597877012, 2.0325779100e-4),
        "a0b1": (1.1995089751, 0.84482288698, 2.0321084838e-4),
        "a1b1": (1.1977490391, 0.84656831734, 2.0321914459e-4),
    })
    hand = max(errors.values())
    near(hand, 1.2655, 1e-3)
    near(passes(and2_run(copy_case("and2_tt27")))["swing_error_pct"], hand, 1e-3)


# From signoff sim signoff/uskel.toml and2_2_dc --corner tt on the
# extracted cells: both loads of uskel_and2_2 are extracted as
# "rppd l=6.54u w=1u", and the bench printed swing_error_pct=1.2626 at
# 27 C. The extracted run folder is not committed.
@case("swing error of the extracted tt, 27 C AND2 matches R_L * I_SS from w and l")
def _():
    errors = hand_swing_errors({
        "a0b0": (1.1999998106, 0.84414487880, 2.0331779011e-4),
        "a1b0": (1.1982742054, 0.84585615660, 2.0332598451e-4),
        "a0b1": (1.1995100310, 0.84470281579, 2.0327884724e-4),
        "a1b1": (1.1977533374, 0.84644498699, 2.0328715305e-4),
    })
    near(max(errors.values()), 1.2626, 1e-3)
    # a1b1 is the one vector with Y high, where Y's load also feeds the
    # off A_N device and M3 over the off B_N device
    worst = max(errors, key=errors.get)
    assert worst == "a1b1", worst


@case("the kit's rppd in ngspice matches R_L from w and l")
def _():
    models = Path(rppd.kit_models())
    model = rppd.rppd_model(models / "resistors_mod.lib")
    for corner, temp in (("typ", 27.0), ("wcs", 120.0)):
        folder = Path(tempfile.mkdtemp(prefix="rppd_", dir=WORK))
        ngspice_files.prepare_folder(folder)
        deck = folder / "rppd.sp"
        deck.write_text(f"rppd load\n.lib {models}/cornerRES.lib res_{corner}\n.temp {temp}\n"
                        "v1 A 0 0.35\nx1 A 0 0 rppd w=1u l=6.54u\n"
                        ".control\nset wr_vecnames\nset wr_singlescale\nop\n"
                        "wrdata rppd.data i(v1)\n.endc\n.end\n")
        ngspice_files.run_ngspice(deck, folder)
        table = ngspice_files.read_table(folder / "rppd.data")
        simulated = -0.35 / ngspice_files.column(table, "i(v1)", "rppd.data")[0]
        rsh = rppd.sheet_resistance(models / "cornerRES.lib", corner)
        computed = rppd.resistance(model, rsh, 1e-6, 6.54e-6, temp)
        assert abs(simulated / computed - 1) < 0.005, (corner, temp, simulated, computed)


# ---- report -------------------------------------------------------

shutil.rmtree(WORK, ignore_errors=True)
case.finish()
