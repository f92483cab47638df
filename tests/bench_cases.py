# ------------------------------------------------------------------
#  bench_cases.py  Shared helpers of the bench tests
# ------------------------------------------------------------------

import functools
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bench"
sys.path.insert(0, str(ROOT / "bench"))
import rppd  # noqa: E402


@functools.cache
def typical_kit():
    return rppd.Kit("typ")


def typical_load(length):
    """R_L of a 1 um wide rppd at res_typ, 27 C, from bench/rppd.py."""
    return typical_kit().resistance(1e-6, length, 27.0)


def kit_copy(work, old, new, name="resistors_mod.lib"):
    """The kit's two rppd model files in a folder of work, one line edited."""
    folder = Path(tempfile.mkdtemp(prefix="models_", dir=work))
    source = Path(rppd.kit_models())
    for model_file in ("cornerRES.lib", "resistors_mod.lib"):
        shutil.copy(source / model_file, folder / model_file)
    replace(folder / name, old, new)
    return folder


def copy_case(name, work):
    target = Path(tempfile.mkdtemp(prefix=f"{name}_", dir=work))
    for path in (CASES / name).iterdir():
        shutil.copy(path, target / path.name)
    return target


def replace(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is in {path.name} {text.count(old)} times"
    path.write_text(text.replace(old, new))


def edit_show(path, instance, finger, parameter, value):
    """Set one device's value in a show file, keeping its column."""
    lines = path.read_text().splitlines()
    names = None
    for k, line in enumerate(lines):
        words = line.split()
        if words and words[0] == "device":
            names = words[1:]
        elif not words:
            names = None
        elif names and words[0] == parameter:
            for index, name in enumerate(names):
                if name.startswith(f"n.{instance}.{finger}."):
                    words[index + 1] = value
                    lines[k] = f"{words[0]:>11}" + "".join(f"{word:>22}" for word in words[1:])
                    path.write_text("\n".join(lines) + "\n")
                    return
    raise AssertionError(f"no {parameter} of {instance}.{finger} in {path.name}")


def edit_data(path, name, value, row=-1):
    """Set one value of a wrdata file, by default in its last row."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = lines[1:]
    words = rows[row].split()
    words[names.index(name)] = f"{value:.8e}"
    rows[row] = " " + "  ".join(words)
    path.write_text("\n".join([lines[0], *rows]) + "\n")


def near(found, expected, tolerance=1e-3):
    assert abs(found - expected) <= tolerance, f"{found} against {expected}"
