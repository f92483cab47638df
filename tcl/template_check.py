# ------------------------------------------------------------------
#  template_check.py  Built LEF and GDS against the row template
# ------------------------------------------------------------------

import re
import sys
from pathlib import Path

GRID = 0.005
METAL1 = (8, 0)
METAL2 = (10, 0)
BOUNDARY = (189, 4)
SUPPLIES = {"VDD", "VSS", "VBN"}


class TemplateError(Exception):
    pass


# ---- template numbers -------------------------------------------

def read_template(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*variable\s+(\w+)\s+(\S+)\s*$", line)
        if match:
            name, value = match.groups()
            try:
                values[name] = float(value)
            except ValueError:
                values[name] = value
    needed = ["site_width", "site_height", "rail_width", "bias_width", "bias_centre",
              "pin_width", "pin_bottom", "pin_top", "track_offset", "track_pitch"]
    missing = [name for name in needed if not isinstance(values.get(name), float)]
    if missing:
        raise TemplateError(f"{path}: no numeric value for {', '.join(missing)}")
    return values


def near(a, b):
    return abs(a - b) < GRID / 2


# ---- LEF ----------------------------------------------------------

def read_lef(path):
    text = Path(path).read_text()
    macro = re.search(r"^MACRO\s+(\S+)", text, re.M)
    size = re.search(r"^\s*SIZE\s+([-\d.]+)\s+BY\s+([-\d.]+)\s*;", text, re.M)
    if not macro or not size:
        raise TemplateError(f"{path}: no MACRO or SIZE line")
    pins = {}
    for match in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        name, body = match.groups()
        direction = re.search(r"DIRECTION\s+(\w+)", body)
        shapes = []
        layer = None
        for line in body.splitlines():
            layer_match = re.match(r"\s*LAYER\s+(\S+)\s*;", line)
            if layer_match:
                layer = layer_match.group(1)
                continue
            if re.match(r"\s*RECT\b", line):
                numbers = re.match(r"\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s*;", line)
                if not numbers or layer is None:
                    raise TemplateError(f"{path}: pin {name}: cannot read '{line.strip()}'")
                shapes.append((layer, tuple(float(v) for v in numbers.groups())))
        if not shapes:
            raise TemplateError(f"{path}: pin {name} has no shape")
        pins[name] = {"direction": direction.group(1) if direction else None, "shapes": shapes}
    if not pins:
        raise TemplateError(f"{path}: no pins")
    return macro.group(1), float(size.group(1)), float(size.group(2)), pins


# ---- checks -------------------------------------------------------

def rail_boxes(template, width):
    half = template["rail_width"] / 2
    height = template["site_height"]
    bias_half = template["bias_width"] / 2
    centre = template["bias_centre"]
    return {
        "VSS": ("Metal1", (0.0, -half, width, half)),
        "VDD": ("Metal1", (0.0, height - half, width, height + half)),
        "VBN": ("Metal2", (0.0, centre - bias_half, width, centre + bias_half)),
    }


def track_of(template, x):
    index = round((x - template["track_offset"]) / template["track_pitch"])
    if not near(template["track_offset"] + index * template["track_pitch"], x):
        return None
    return index


def check_lef(template, path):
    errors = []
    name, width, height, pins = read_lef(path)
    sites = width / template["site_width"]
    if not near(sites, round(sites)) or round(sites) < 1:
        errors.append(f"{name}: width {width} is not a multiple of {template['site_width']}")
    if not near(height, template["site_height"]):
        errors.append(f"{name}: height {height} is not {template['site_height']}")

    for rail, (layer, box) in rail_boxes(template, width).items():
        shapes = pins.get(rail, {}).get("shapes", [])
        if not any(shape_layer == layer and all(near(a, b) for a, b in zip(rect, box))
                   for shape_layer, rect in shapes):
            errors.append(f"{name}: {rail} is not the {layer} rail {box}")

    tracks = {}
    for pin, data in pins.items():
        if pin in SUPPLIES:
            continue
        for layer, (x1, y1, x2, y2) in data["shapes"]:
            where = f"{name}: pin {pin}"
            if layer != "Metal2":
                errors.append(f"{where} is on {layer}, not Metal2")
                continue
            if not near(x2 - x1, template["pin_width"]):
                errors.append(f"{where} is {x2 - x1:.3f} um wide, not {template['pin_width']}")
            if not (near(y1, template["pin_bottom"]) and near(y2, template["pin_top"])):
                errors.append(f"{where} runs from y = {y1} to {y2}")
            track = track_of(template, (x1 + x2) / 2)
            if track is None:
                errors.append(f"{where} at x = {(x1 + x2) / 2:.3f} is off the tracks")
            else:
                tracks[pin] = track

    for pin, track in tracks.items():
        complement = pin + "_N"
        if complement in tracks and tracks[complement] != track + 1:
            errors.append(f"{name}: {complement} is not on the track right of {pin}")
    inputs = [tracks[p] for p in tracks if pins[p]["direction"] == "INPUT"]
    outputs = [tracks[p] for p in tracks if pins[p]["direction"] == "OUTPUT"]
    if inputs and outputs and max(inputs) >= min(outputs):
        errors.append(f"{name}: an input lies right of an output")
    return name, width, errors


def check_gds(template, path, name, width):
    import klayout.db as db

    errors = []
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise TemplateError(f"{path}: no cell {name}")
    dbu = layout.dbu

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index))

    def box(rect):
        return db.Box(*(int(round(v / dbu)) for v in rect))

    boundary = region(BOUNDARY).bbox()
    if boundary != box((0.0, 0.0, width, template["site_height"])):
        errors.append(f"{name}: prBoundary {boundary} is not the cell outline")
    layers = {"Metal1": region(METAL1), "Metal2": region(METAL2)}
    for rail, (layer, rect) in rail_boxes(template, width).items():
        if not (db.Region(box(rect)) - layers[layer]).is_empty():
            errors.append(f"{name}: the {rail} rail is not drawn whole on {layer}")
    return errors


def check_cell(template, lef_path, gds_path):
    name, width, errors = check_lef(template, lef_path)
    return errors + check_gds(template, gds_path, name, width)


def main(argv):
    if len(argv) < 3 or len(argv[2:]) % 2:
        sys.stderr.write("usage: template_check.py TEMPLATE.tcl CELL.lef CELL.gds [...]\n")
        return 2
    try:
        template = read_template(argv[1])
        failures = 0
        for lef_path, gds_path in zip(argv[2::2], argv[3::2]):
            errors = check_cell(template, lef_path, gds_path)
            for error in errors:
                print(f"template: {error}")
            failures += bool(errors)
            if not errors:
                print(f"template: {Path(lef_path).stem} keeps the template")
    except (OSError, TemplateError) as error:
        print(f"template: {error}")
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
