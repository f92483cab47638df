#!/usr/bin/env python3
# ------------------------------------------------------------------
#  tail_spread.py  AND2 tail-node range, standalone against the bench
# ------------------------------------------------------------------
# Run from the project root after signoff sim of and2_2_dc:
#   signoff sim signoff/uskel.toml and2_2_dc --schematic --corner tt
#   python3 doc/study/tail_spread.py --corner tt

import argparse
import csv
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
import dc_figures  # noqa: E402
from ngspice_files import FigureError, prepare_folder, report, run_ngspice  # noqa: E402

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "typ", "vdd": 1.20},
    "ss": {"mos": "mos_ss", "res": "wcs", "vdd": 1.08},
}
TEMPERATURES = (-40, 27, 120)
VECTORS = ("00", "10", "01", "11")

# A factor of 2 either way fails. Below 0.05 mV the two runs differ by
# solver tolerance alone.
AGREEMENT = 0.25
FLOOR_MV  = 0.05


# ---- netlists -----------------------------------------------------

def bare_cell(text, name):
    """uskel_and2_2 with M3 removed and the B_N device drained into Y."""
    lines, removed = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() == "XMR2":
            removed += 1
            continue
        if words and words[0].upper() == "XML2":
            words[1] = "Y"
            line = " ".join(words)
        lines.append(line)
    if removed != 1:
        raise FigureError(f"uskel_and2_2: {removed} lines for M3 (XMR2), expected 1")
    return re.sub(r"(?im)^(\.(?:subckt|ends)\s+)uskel_and2_2\b", rf"\g<1>{name}", "\n".join(lines))


def cell_text(cdl, name):
    path = cdl / f"{name}.cdl"
    if not path.exists():
        raise FigureError(f"{path}: missing, run make first")
    return path.read_text()


def write_deck(folder, deck, corner, temp, cells):
    """Corner, temperature and cells in front of a deck's body."""
    folder.mkdir(parents=True, exist_ok=True)
    prepare_folder(folder)
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    setting = CORNERS[corner]
    stamp = f"* Written by python3 doc/study/tail_spread.py --corner {corner}"
    (folder / "cells.spice").write_text("\n".join([stamp, *cells]) + "\n")
    lines = deck.read_text().splitlines()
    target = folder / deck.name
    target.write_text("\n".join([
        lines[0],
        stamp,
        f".lib {models}/cornerMOSlv.lib {setting['mos']}",
        f".lib {models}/cornerRES.lib res_{setting['res']}",
        f".temp {temp}",
        f".param vdd={setting['vdd']}",
        ".include cells.spice",
        *lines[1:]]) + "\n")
    return target


# ---- runs ---------------------------------------------------------

def standalone(corner, temp, cdl, work):
    """Tail-node ranges of the study deck, with M3 and without, mV."""
    and2 = cell_text(cdl, "uskel_and2_2")
    cells = [cell_text(cdl, "uskel_bias"), cell_text(cdl, "uskel_buf_2"), and2,
             bare_cell(and2, "uskel_and2_2_bare")]
    deck = write_deck(work / f"study_{corner}_{temp}", ROOT / "doc" / "study" / "tail_spread.sp",
                      corner, temp, cells)
    log = run_ngspice(deck, deck.parent)
    nodes = {}
    for line in log.read_text().splitlines():
        match = re.match(r"\s*v\(x([mn]\d\d)\.tail\)\s*=\s*(\S+)", line)
        if match:
            nodes[match.group(1)] = float(match.group(2))
    spreads = {}
    for kind in "mn":
        missing = [vector for vector in VECTORS if kind + vector not in nodes]
        if missing:
            raise FigureError(f"{log}: no tail node of x{kind}{missing[0]}")
        found = [nodes[kind + vector] for vector in VECTORS]
        spreads[kind] = (max(found) - min(found)) * 1e3
    return spreads["m"], spreads["n"]


def bench_on_bare(corner, temp, cdl, work):
    """tail_spread_mv of the bench deck and its post script on the bare cell."""
    cells = [cell_text(cdl, "uskel_bias"), cell_text(cdl, "uskel_buf_2"),
             bare_cell(cell_text(cdl, "uskel_and2_2"), "uskel_and2_2")]
    folder = work / f"bench_{corner}_{temp}"
    deck = write_deck(folder, ROOT / "bench" / "and2_2_dc.sp", corner, temp, cells)
    run_ngspice(deck, folder)
    options = dc_figures.arguments([
        "--cell", "uskel_and2_2", "--iss", "200e-6", "--pair", "Y:Y_N",
        *[word for vector in ("a0b0:Y=0", "a1b0:Y=0", "a0b1:Y=0", "a1b1:Y=1") for word in ("--vector", vector)],
        "--tail-spread", "--gain-pair", "GY:GY_N", "--folder", str(folder),
        "--netlist", str(folder / "cells.spice"), "--res", CORNERS[corner]["res"], "--temp", str(temp)])
    return dc_figures.figures(options)["tail_spread_mv"]


def bench_values(path, corner):
    """tail_spread_mv of and2_2_dc by temperature, from signoff sim's values.csv."""
    if not path.exists():
        raise FigureError(f"{path}: missing, run signoff sim signoff/uskel.toml and2_2_dc first")
    values = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            match = re.fullmatch(rf"{corner} temp=(-?[\d.]+)", row["where"])
            if row["row"] == "and2_2_tail_spread" and match:
                values[round(float(match.group(1)))] = float(row["value"])
    return values


# ---- comparison ---------------------------------------------------

def agree(what, bench, study):
    if abs(bench - study) > max(AGREEMENT * abs(study), FLOOR_MV):
        raise FigureError(f"{what}: bench {bench:.4f} mV against {study:.4f} mV standalone")


def figures(options):
    cdl, work = Path(options.cdl), Path(options.work)
    signoff = bench_values(Path(options.bench), options.corner)
    values = {}
    for temp in TEMPERATURES:
        if temp not in signoff:
            raise FigureError(f"{options.bench}: no and2_2_tail_spread at {options.corner} temp={temp}")
        with_m3, bare = standalone(options.corner, temp, cdl, work)
        bench_bare = bench_on_bare(options.corner, temp, cdl, work)
        agree(f"{options.corner} {temp} C with M3", signoff[temp], with_m3)
        agree(f"{options.corner} {temp} C without M3", bench_bare, bare)
        values[f"bench_m3_mv_{temp}"] = signoff[temp]
        values[f"study_m3_mv_{temp}"] = with_m3
        values[f"bench_bare_mv_{temp}"] = bench_bare
        values[f"study_bare_mv_{temp}"] = bare
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="AND2 tail-node range, standalone against the bench.")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--cdl", default=str(ROOT / "build" / "cdl"))
    parser.add_argument("--bench", default=str(ROOT / "build" / "signoff" / "uskel.sim.and2_2_dc" / "spec" / "values.csv"))
    parser.add_argument("--work", default=str(ROOT / "build" / "study" / "tail_spread"))
    options = parser.parse_args(argv)
    return report("tail_spread", lambda: figures(options))


if __name__ == "__main__":
    sys.exit(main())
