#!/usr/bin/env python3
# ------------------------------------------------------------------
#  cuts.py  Contact cuts on the tail node of a built cell
# ------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "submit"))
import contacts  # noqa: E402

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_LABEL = (10, 25)


def net_cuts(layout, cell, net_name):
    """Cut count of every source/drain column on the labelled net."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name, layer in (("activ", ACTIV), ("poly", GATPOLY), ("cont", CONT),
                        ("metal1", METAL1), ("via1", VIA1), ("metal2", METAL2)):
        layers[name] = extractor.make_layer(layout.layer(*layer), name)
    labels1 = extractor.make_text_layer(layout.layer(*METAL1_LABEL), "metal1_label")
    labels2 = extractor.make_text_layer(layout.layer(*METAL2_LABEL), "metal2_label")
    diffusion = layers["activ"] - layers["poly"]
    extractor.register(diffusion, "diffusion")

    chain = [diffusion, layers["cont"], layers["metal1"], layers["via1"], layers["metal2"]]
    for region in chain:
        extractor.connect(region)
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(lower, upper)
    extractor.connect(layers["metal1"], labels1)
    extractor.connect(layers["metal2"], labels2)
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(cell.name)
    nets = [net for net in circuit.each_net() if net.name == net_name]
    if len(nets) != 1:
        raise contacts.CheckError(f"{cell.name}: {len(nets)} nets labelled {net_name}")
    cuts = extractor.shapes_of_net(nets[0], layers["cont"], True)
    columns = extractor.shapes_of_net(nets[0], diffusion, True).merged()
    counts = []
    for polygon in columns.each():
        box = polygon.bbox()
        count = cuts.interacting(db.Region(polygon)).count()
        counts.append((box.height() * layout.dbu, count))
    return cuts.count(), counts


def main(argv):
    if len(argv) != 3:
        print("usage: cuts.py build/gds/CELL.gds NET")
        return 1
    path, net_name = Path(argv[1]), argv[2]
    try:
        layout, cell = contacts.read_cell(path)
        total, counts = net_cuts(layout, cell, net_name)
        found, cuts = contacts.terminals(layout, cell)
    except contacts.CheckError as error:
        print(f"cuts: {error}")
        return 1
    if not counts:
        print(f"cuts: no source/drain column on {net_name}")
        return 1

    # columns of one height to the hundredth of a um, tallest first
    groups = {}
    for height, count in sorted(counts, reverse=True):
        groups.setdefault(f"{height:.2f}", []).append(count)
    print(f"net_cuts = {total}")
    print(f"groups = {len(groups)}")
    for index, (height, group) in enumerate(groups.items()):
        print(f"group_{index}_height_um = {height}")
        print(f"group_{index}_columns = {len(group)}")
        print(f"group_{index}_cuts_least = {min(group)}")
        print(f"group_{index}_cuts_most = {max(group)}")
    heads = [cuts.overlapping(db.Region(polygon)).count()
             for kind, polygon in found if kind == "rppd head"]
    if not heads:
        print("cuts: no rppd head")
        return 1
    print(f"head_cuts_least = {min(heads)}")
    print(f"head_cuts_most = {max(heads)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
