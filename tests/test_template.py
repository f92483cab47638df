# ------------------------------------------------------------------
#  test_template.py  Tests of the template check on built and drawn cells
# ------------------------------------------------------------------

import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tcl"))
import template_check as check  # noqa: E402

TEMPLATE = check.read_template(ROOT / "tcl" / "template.tcl")
CELLS = ["uskel_bias", "uskel_buf_2", "uskel_fill_1", "uskel_fill_2", "uskel_fill_4"]
WORK = Path(tempfile.mkdtemp(prefix="uskel_template_"))
sys.path.insert(0, str(ROOT / "tests"))
from cases_run import Cases  # noqa: E402

case = Cases("template")


# ---- a small drawn cell -------------------------------------------

def lef_text(width=1.92, pin_x=0.24, pin_width=0.20, pin_top=9.60, extra=""):
    half = pin_width / 2
    return f"""VERSION 5.7 ;
MACRO probe
  CLASS CORE ;
  SIZE {width:.3f} BY 11.340 ;
  SITE uskel_site ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT {pin_x - half:.3f} 2.400 {pin_x + half:.3f} {pin_top:.3f} ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT {pin_x + 0.48 - half:.3f} 2.400 {pin_x + 0.48 + half:.3f} {pin_top:.3f} ;
    END
  END A_N
  PIN VBN
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.200 {width:.3f} 1.680 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 10.620 {width:.3f} 12.060 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.720 {width:.3f} 0.720 ;
    END
  END VSS
{extra}END probe
END LIBRARY
"""


def gds(width=1.92, rail_gap=None, boundary_width=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")

    def add(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(
            db.Box(*(int(round(v * 1000)) for v in (x1, y1, x2, y2))))

    add(check.METAL1, 0, -0.72, width, 0.72)
    if rail_gap is None:
        add(check.METAL1, 0, 10.62, width, 12.06)
    else:
        add(check.METAL1, 0, 10.62, rail_gap, 12.06)
        add(check.METAL1, rail_gap + 0.2, 10.62, width, 12.06)
    add(check.METAL2, 0, 1.20, width, 1.68)
    add(check.BOUNDARY, 0, 0, boundary_width or width, 11.34)
    path = WORK / f"probe_{len(list(WORK.iterdir()))}.gds"
    layout.write(str(path))
    return path


def write_lef(text):
    path = WORK / f"probe_{len(list(WORK.iterdir()))}.lef"
    path.write_text(text)
    return path


def errors(lef, layout):
    return check.check_cell(TEMPLATE, write_lef(lef), layout)


def expect_error(lef, layout, words):
    found = errors(lef, layout)
    assert any(words in error for error in found), f"expected '{words}' in {found}"


# ---- cases --------------------------------------------------------

@case("drawn probe keeps the template")
def _():
    assert errors(lef_text(), gds()) == []


@case("pin 5 nm off its track fails")
def _():
    expect_error(lef_text(pin_x=0.245), gds(), "off the tracks")


@case("pin 10 nm too wide fails")
def _():
    expect_error(lef_text(pin_width=0.21), gds(), "wide")


@case("pin stopping 5 nm short of the top fails")
def _():
    expect_error(lef_text(pin_top=9.595), gds(), "runs from")


@case("width 5 nm past a whole site fails")
def _():
    expect_error(lef_text(width=1.925), gds(width=1.925), "not a multiple")


@case("VDD rail with a gap fails")
def _():
    expect_error(lef_text(), gds(rail_gap=0.8), "VDD rail is not drawn whole")


@case("boundary narrower than the cell fails")
def _():
    expect_error(lef_text(), gds(boundary_width=1.44), "prBoundary")


@case("complement pin two tracks right fails")
def _():
    text = lef_text().replace("RECT 0.620 2.400 0.820", "RECT 1.100 2.400 1.300")
    expect_error(text, gds(), "not on the track right")


@case("garbled RECT line fails")
def _():
    text = lef_text().replace("RECT 0.140 2.400", "RECT 0.140 two")
    try:
        errors(text, gds())
    except check.TemplateError:
        return
    raise AssertionError("a garbled RECT was read")


@case("missing LEF fails")
def _():
    try:
        check.check_cell(TEMPLATE, WORK / "absent.lef", gds())
    except OSError:
        return
    raise AssertionError("a missing LEF was read")


@case("missing template number fails")
def _():
    path = WORK / "template.tcl"
    path.write_text("variable site_width 0.48\n")
    try:
        check.read_template(path)
    except check.TemplateError:
        return
    raise AssertionError("a template without its numbers was read")


for cell in CELLS:
    @case(f"built {cell} keeps the template")
    def _(cell=cell):
        lef = ROOT / "build" / "lef" / f"{cell}.lef"
        layout = ROOT / "build" / "gds" / f"{cell}.gds"
        found = check.check_cell(TEMPLATE, lef, layout)
        assert found == [], found


# ---- report -------------------------------------------------------

case.finish()
