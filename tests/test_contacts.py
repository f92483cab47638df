# ------------------------------------------------------------------
#  test_contacts.py  Tests of the contact-cut check
# ------------------------------------------------------------------

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "submit" / "contacts.py"
WORK = Path(tempfile.mkdtemp(prefix="uskel_contacts_"))
sys.path.insert(0, str(ROOT / "tests"))
from cases_run import Cases  # noqa: E402

case = Cases("contacts")


# ---- drawn test cells ----------------------------------------------
# One transistor (gate from x = 0.90 to 1.03 um, so its columns are
# centred at x = 0.45 and 1.515 um) and one rppd (heads centred at
# y = 0.25 and 3.75 um, x = 3.5 um).

CUT = 0.16
PITCH = 0.34


def box(cell, layout, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def column_cuts(cell, layout, left, count, bottom=0.07):
    for k in range(count):
        y = bottom + k * PITCH
        box(cell, layout, (6, 0), left, y, left + CUT, y + CUT)


def head_cuts(cell, layout, bottom, count):
    for k in range(count):
        x = 3.07 + k * PITCH
        box(cell, layout, (6, 0), x, bottom, x + CUT, bottom + CUT)


def draw(name, left=2, right=2, low_head=2, high_head=2, duplicate=False,
         device_in_subcell=False, transistor=True, resistor=True, file_name=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    device = layout.create_cell(name + "_mos") if device_in_subcell else top

    if transistor:
        box(device, layout, (1, 0), 0.0, 0.0, 2.0, 1.0)
        box(device, layout, (5, 0), 0.90, -0.20, 1.03, 1.20)
        column_cuts(device, layout, 0.37, left)
        column_cuts(device, layout, 1.435, right)
        if duplicate:
            column_cuts(device, layout, 0.37, left)
    if resistor:
        box(top, layout, (5, 0), 3.0, 0.0, 4.0, 4.0)
        box(top, layout, (128, 0), 3.0, 0.5, 4.0, 3.5)
        head_cuts(top, layout, 0.17, low_head)
        head_cuts(top, layout, 3.67, high_head)
    if device_in_subcell:
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))

    path = WORK / f"{file_name or name}.gds"
    layout.write(str(path))
    return path


def run(*arguments):
    command = [sys.executable, str(CHECK), *[str(a) for a in arguments]]
    done = subprocess.run(command, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def expect(code, output, wanted_code, *phrases):
    if code != wanted_code:
        raise AssertionError(f"exit {code}, wanted {wanted_code}: {output.strip()}")
    for phrase in phrases:
        if phrase not in output:
            raise AssertionError(f"{phrase!r} not in output: {output.strip()}")


# ---- counts against the need -----------------------------------------

@case("two cuts on every terminal pass at 200 uA")
def _():
    code, output = run(draw("tcell"), "--iss", "tcell=200e-6")
    expect(code, output, 0, "tcell: iss 200 uA needs 2 cuts", "4 terminals", "pass")


@case("one cut on the left column fails at 200 uA")
def _():
    code, output = run(draw("tcell", left=1), "--iss", "tcell=200e-6")
    expect(code, output, 1,
           "FAIL tcell source/drain column at (0.450, 0.500) um: 1 cut, needs 2")
    if "1.515" in output.split("FAIL", 1)[1].splitlines()[0]:
        raise AssertionError("the right column was named")


@case("one cut on the right column fails at 200 uA")
def _():
    code, output = run(draw("tcell", right=1), "--iss", "tcell=200e-6")
    expect(code, output, 1,
           "FAIL tcell source/drain column at (1.515, 0.500) um: 1 cut, needs 2")


@case("one cut on an rppd head fails at 200 uA")
def _():
    code, output = run(draw("tcell", high_head=1), "--iss", "tcell=200e-6")
    expect(code, output, 1, "FAIL tcell rppd head at (3.500, 3.750) um: 1 cut, needs 2")


@case("two cuts fail at 400 uA")
def _():
    code, output = run(draw("tcell"), "--iss", "tcell=400e-6")
    expect(code, output, 1, "2 cuts, needs 4", "fail")


@case("two cuts pass at exactly 200 uA and fail just above")
def _():
    path = draw("tcell")
    code, output = run(path, "--iss", "tcell=200e-6")
    expect(code, output, 0)
    code, output = run(path, "--iss", "tcell=200.1e-6")
    expect(code, output, 1, "needs 3")


@case("one cut passes at exactly 100 uA and fails just above")
def _():
    path = draw("tcell", left=1, right=1, low_head=1, high_head=1)
    code, output = run(path, "--iss", "tcell=100e-6")
    expect(code, output, 0, "needs 1 cut a terminal")
    code, output = run(path, "--iss", "tcell=100.1e-6")
    expect(code, output, 1, "needs 2")


@case("the least count is found in either order")
def _():
    code, output = run(draw("tcell", left=3, right=2), "--iss", "tcell=100e-6")
    expect(code, output, 0, "least 2 at source/drain column (1.515, 0.500) um")
    code, output = run(draw("tcell", left=2, right=3), "--iss", "tcell=100e-6")
    expect(code, output, 0, "least 2 at source/drain column (0.450, 0.500) um")


@case("a cut drawn twice counts once")
def _():
    code, output = run(draw("tcell", left=1, duplicate=True), "--iss", "tcell=200e-6")
    expect(code, output, 1, "(0.450, 0.500) um: 1 cut, needs 2")


@case("cuts inside a device subcell are counted")
def _():
    code, output = run(draw("tcell", device_in_subcell=True), "--iss", "tcell=200e-6")
    expect(code, output, 0, "4 terminals", "pass")
    code, output = run(draw("tcell", left=1, device_in_subcell=True), "--iss", "tcell=200e-6")
    expect(code, output, 1, "(0.450, 0.500) um: 1 cut")


@case("every file is checked and one failure fails the run")
def _():
    good = draw("good")
    bad = draw("bad", right=1)
    code, output = run(good, bad, "--iss", "good=200e-6", "--iss", "bad=200e-6")
    expect(code, output, 1, "good: iss 200 uA", "FAIL bad source/drain column")
    code, output = run(bad, good, "--iss", "good=200e-6", "--iss", "bad=200e-6")
    expect(code, output, 1, "good: iss 200 uA", "FAIL bad source/drain column")


# ---- missing and garbled inputs ---------------------------------------

@case("a missing file fails")
def _():
    code, output = run(WORK / "absent.gds", "--iss", "absent=200e-6")
    expect(code, output, 1, "absent.gds: no such file")


@case("a GDS with no cells fails")
def _():
    layout = db.Layout()
    path = WORK / "empty.gds"
    layout.write(str(path))
    code, output = run(path, "--iss", "empty=200e-6")
    expect(code, output, 1, "holds no cell named empty")


@case("a GDS without the file's cell fails")
def _():
    path = draw("other", file_name="wanted")
    code, output = run(path, "--iss", "wanted=200e-6")
    expect(code, output, 1, "holds no cell named wanted")


@case("a cell without cuts fails")
def _():
    path = draw("bare", left=0, right=0, low_head=0, high_head=0)
    code, output = run(path, "--iss", "bare=200e-6")
    expect(code, output, 1, "bare: no contact cuts")


@case("a cell with cuts but no terminal fails")
def _():
    layout = db.Layout()
    cell = layout.create_cell("tieonly")
    box(cell, layout, (1, 0), 0.0, 0.0, 2.0, 0.4)
    column_cuts(cell, layout, 0.2, 1)
    path = WORK / "tieonly.gds"
    layout.write(str(path))
    code, output = run(path, "--iss", "tieonly=200e-6")
    expect(code, output, 1, "no source/drain column or rppd head")


@case("a file that is not GDS fails")
def _():
    path = WORK / "text.gds"
    path.write_text("not a layout\n")
    code, output = run(path, "--iss", "text=200e-6")
    expect(code, output, 1, "contacts: ")


@case("garbled --iss values fail")
def _():
    path = draw("tcell")
    for entry in ["tcell=abc", "tcell", "=200e-6", "tcell=-1e-4", "tcell=0", "tcell=nan", "tcell=inf"]:
        code, output = run(path, "--iss", entry)
        expect(code, output, 1, "contacts: --iss")


@case("an --iss given twice fails")
def _():
    code, output = run(draw("tcell"), "--iss", "tcell=200e-6", "--iss", "tcell=200e-6")
    expect(code, output, 1, "gives tcell twice")


@case("a cell without --iss fails")
def _():
    code, output = run(draw("tcell"))
    expect(code, output, 1, "tcell: no --iss given")


@case("an --iss for a cell not given fails")
def _():
    code, output = run(draw("tcell"), "--iss", "tcell=200e-6", "--iss", "uskel_buf_4=400e-6")
    expect(code, output, 1, "--iss names uskel_buf_4")


# ---- summary --------------------------------------------------------

shutil.rmtree(WORK, ignore_errors=True)
case.finish()
