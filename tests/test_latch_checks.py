# ------------------------------------------------------------------
#  test_latch_checks.py  Latch delay run against hand figures
# ------------------------------------------------------------------

import functools
import importlib.util
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "char"))
import dc_figures  # noqa: E402
import latch_figures  # noqa: E402
import ngspice_files  # noqa: E402
import rppd  # noqa: E402
import wirecap  # noqa: E402
from cases_run import Cases  # noqa: E402

WORK = Path(tempfile.mkdtemp(prefix="uskel_latch_checks_"))
EXTRACTED = ROOT / "build" / "extracted"
CIN = ROOT / "build" / "char" / "cin_tt.txt"
CELLS = ("uskel_bias", "uskel_buf_2", "uskel_dlat_2")
case = Cases("latch_checks")

# tt corner of the specification
MODELS = ("mos_tt", "res_typ", "cap_typ")
RES    = "typ"
VDD    = 1.2
TEMP   = 27.0

# rated load of bench/dlat_2_ac.sp on each output
LOADS = 4
WIRE  = 8e-15
ISS   = 200e-6

# Agreements. The time constant is held to 20%, which a factor of 2
# either way misses by far and the drawn latch meets with 14% at tt.
# The delays are held to 0.5 ps, a tenth of the run's 5 ps step, and
# the DC swing to 3% of R_L * I_SS.
TAU_AGREEMENT   = 0.20
DELAY_AGREEMENT = 0.5e-12
SWING_AGREEMENT = 0.03

# Second reading of the delays by ngspice's own measure, on the same run.
MEASURES = [
    "let dd = v(d) - v(d_n)",
    "let cc = v(clk) - v(clk_n)",
    "let qq = v(q) - v(q_n)",
    "meas tran dq_rise trig dd val=0 rise=1 targ qq val=0 rise=1",
    "meas tran dq_fall trig dd val=0 fall=1 targ qq val=0 fall=1",
    "meas tran cq_rise trig cc val=0 rise=1 targ qq val=0 rise=2",
    "meas tran cq_fall trig cc val=0 rise=2 targ qq val=0 fall=2",
]
MEASURED = {"dq_rise": ("D", "rise"), "dq_fall": ("D", "fall"),
            "cq_rise": ("CLK", "rise"), "cq_fall": ("CLK", "fall")}


# ---- delay run ----------------------------------------------------

@functools.cache
def delay_run():
    """bench/dlat_2_ac.sp at tt on the extracted cells, with the measures added; its folder."""
    for cell in CELLS:
        assert (EXTRACTED / f"{cell}.spice").exists(), f"{EXTRACTED / cell}.spice is missing; make builds it"
    folder = WORK / "delay"
    folder.mkdir()
    models = Path(rppd.kit_models())
    header = folder / "header.spice"
    header.write_text("".join(f".lib {models / name} {section}\n" for name, section in
                              zip(("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib"), MODELS))
                      + f".temp {TEMP:g}\n.param vdd={VDD:g}\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((EXTRACTED / f"{cell}.spice").read_text() for cell in CELLS))

    body = latch_figures.deck_body(ROOT / "bench" / "dlat_2_ac.sp")
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".endc"]
    assert len(ends) == 1, f"dlat_2_ac.sp has {len(ends)} .endc lines"
    body = body[:ends[0]] + MEASURES + body[ends[0]:]
    ngspice_files.prepare_folder(folder)
    deck = latch_figures.write_deck(folder, "delay", "Latch delays with measures", body, header, netlist)
    log = ngspice_files.run_ngspice(deck, folder)
    return folder, log.read_text()


def measured_delays(text):
    found = {}
    for name in MEASURED:
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)\s+targ", text, re.M | re.I)
        assert match, f"ngspice printed no {name}"
        found[MEASURED[name]] = float(match.group(1))
    return found


def planted(name):
    """latch_figures.py with the test bug tests/faults/NAME.patch, as a module of its own."""
    folder = Path(tempfile.mkdtemp(prefix=f"{name}_", dir=WORK))
    (folder / "bench").mkdir()
    shutil.copy(ROOT / "bench" / "latch_figures.py", folder / "bench" / "latch_figures.py")
    done = subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / "tests" / "faults" / f"{name}.patch")],
                          cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert done.returncode == 0, f"{name}.patch does not apply: {done.stdout.strip()}"
    spec = importlib.util.spec_from_file_location(f"latch_figures_{name}", folder / "bench" / "latch_figures.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---- hand figures -------------------------------------------------

def pin_capacitance(cell, pin):
    """fF of one pin from char/cin.tcl's table."""
    assert CIN.exists(), f"{CIN} is missing; make builds it"
    found = [line.split() for line in CIN.read_text().splitlines()
             if not line.startswith("#") and line.split()[:2] == [cell, pin]]
    assert len(found) == 1, f"{CIN.name}: {len(found)} rows for {cell} {pin}"
    return float(found[0][2]) * 1e-15


@functools.cache
def loads():
    """R_L of Q and Q_N from the extracted rppd and the kit's model."""
    subckt = ngspice_files.read_subckt(EXTRACTED / "uskel_dlat_2.spice", "uskel_dlat_2")
    kit = rppd.Kit(RES)
    return {output: sum(kit.resistance(width, length, TEMP, postsim) for width, length, postsim in chain)
            for output, chain in dc_figures.load_chains(subckt, ["Q", "Q_N"], "VDD").items()}


@functools.cache
def node_capacitance():
    """F on Q and Q_N as the differential output sees it, with its parts."""
    cell = wirecap.read_cell(EXTRACTED / "uskel_dlat_2.spice", "uskel_dlat_2")
    coupling = sum(value for _, first, second, value, _ in cell["capacitors"]
                           if sorted((wirecap.net_of(first), wirecap.net_of(second))) == ["Q", "Q_N"])
    _, measured = wirecap.measure("tt", [EXTRACTED / "uskel_bias.spice", EXTRACTED / "uskel_dlat_2.spice"],
                                  "uskel_bias", ["uskel_dlat_2"], WORK / "wirecap")
    pins = {"Q": pin_capacitance("uskel_buf_2", "A"), "Q_N": pin_capacitance("uskel_buf_2", "A_N")}
    found = {}
    for output, pin in pins.items():
        _, devices, capacitors = measured[("uskel_dlat_2", output)]

        # The two outputs move against each other, so their coupling
        # counts twice: once in the capacitor sum and once more here.
        parts = {"capacitors": capacitors * 1e-15, "coupling": coupling, "devices": devices * 1e-15,
                 "pins": LOADS * pin, "wire": WIRE}
        found[output] = (sum(parts.values()), parts)
    return found


def hand_tau():
    """R_L C of the differential output, the mean of its two nodes."""
    capacitance = node_capacitance()
    return sum(loads()[output] * capacitance[output][0] for output in ("Q", "Q_N")) / 2


def taus(module=latch_figures):
    folder, _ = delay_run()
    _, events, times, taken = module.latch_delays(folder / "delay.data")
    quiet = module.driver_quiet(folder / "delay.data", events)
    return module.transparent_settling(events, quiet, times, taken)


def tau_misses(found, hand):
    return {edge: value / hand for edge, value in found.items() if abs(value / hand - 1) > TAU_AGREEMENT}


# ---- cross-checks -------------------------------------------------

@case("output time constant of the delay run is R_L C of the summed output capacitance within 20%")
def _():
    hand, found = hand_tau(), taus()
    for output, (total, parts) in node_capacitance().items():
        print(f"  {output}: R_L {loads()[output]:.1f} ohm, C {total * 1e15:.2f} fF = "
              + " + ".join(f"{value * 1e15:.2f} {name}" for name, value in parts.items()))
    print(f"  hand {hand * 1e12:.1f} ps, rise {found['rise'] * 1e12:.1f} ps, fall {found['fall'] * 1e12:.1f} ps")
    assert not tau_misses(found, hand), tau_misses(found, hand)


@case("the time constant check fails a latch_figures copy that reads half the time constant")
def _():
    hand, found = hand_tau(), taus(planted("latch_settling_halved"))
    print(f"  rise {found['rise'] * 1e12:.1f} ps, fall {found['fall'] * 1e12:.1f} ps against {hand * 1e12:.1f} ps")
    assert sorted(tau_misses(found, hand)) == ["fall", "rise"], found


@case("delays of the delay run are ngspice's own measures within 0.5 ps")
def _():
    folder, log = delay_run()
    found, _, _, _ = latch_figures.latch_delays(folder / "delay.data")
    for key, value in measured_delays(log).items():
        print(f"  {key[0]} to Q {key[1]}: {found[key] * 1e12:.2f} ps, measure {value * 1e12:.2f} ps")
        assert abs(found[key] - value) <= DELAY_AGREEMENT, (key, found[key], value)


@case("the delay check fails a latch_figures copy that times each output from the edge before")
def _():
    folder, log = delay_run()
    found, _, _, _ = planted("latch_delay_edge_before").latch_delays(folder / "delay.data")
    misses = [key for key, value in measured_delays(log).items() if abs(found[key] - value) > DELAY_AGREEMENT]
    assert sorted(misses) == sorted(MEASURED.values()), misses


@case("DC swing of the delay run is R_L * I_SS within 3%")
def _():
    folder, _ = delay_run()
    swing = latch_figures.dc_swing(folder, "positive", ("Q", "Q_N"), latch_figures.SWING_FILES)
    load = sum(loads().values()) / 2
    print(f"  swing {swing * 1e3:.2f} mV, R_L * I_SS {load * ISS * 1e3:.2f} mV")
    assert abs(swing / (load * ISS) - 1) <= SWING_AGREEMENT, (swing, load * ISS)


# ---- report -------------------------------------------------------

shutil.rmtree(WORK, ignore_errors=True)
case.finish()
