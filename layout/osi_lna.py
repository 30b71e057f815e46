"""Layout of osi_lna on IHP SG13G2, drawn from the sizes file with the kit's PCells."""

import os
import sys

import klayout.db as db

# KLayout's Python does not read PYTHONPATH, so the project root is put on the path here
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from layout.draw import Box, Canvas, LayoutError, snap
from layout.rows import Group, Row, Unit, mos_params, res_params

GRID = 0.005
TOP = "osi_lna"


def load_sizes(path):
    """{device: {model, w, l, ng}} from the sizes file, checked by flugmid.sizes where it is present."""
    try:
        from flugmid import sizes as checked
    except ModuleNotFoundError as missing:
        if missing.name not in ("flugmid", "flugmid.sizes"):
            raise
        checked = None
    if checked is not None:
        found = checked.load(path).devices
        table = {name: {"model": item.model, "w": item.w, "l": item.l, "ng": item.ng} for name, item in found.items()}
    else:
        import yaml
        with open(path) as handle:
            data = yaml.safe_load(handle)
        if not isinstance(data, dict) or not isinstance(data.get("devices"), dict):
            raise LayoutError(f"{path}: no 'devices' table")
        table = {name: dict(entry) for name, entry in data["devices"].items()}
    for name, entry in table.items():
        for key in ("model", "w", "l"):
            if entry.get(key) is None:
                raise LayoutError(f"{path}: devices.{name}.{key}: missing")
        if entry["model"].startswith("sg13_"):
            if entry.get("ng") is None:
                entry["ng"] = 1
            finger = entry["w"] / entry["ng"]
            steps = round(finger / GRID)
            if abs(finger - steps * GRID) > 1e-9:
                raise LayoutError(f"{path}: devices.{name}: finger width {finger:g} um is off the {GRID:g} um grid")
            if finger < 0.3 and steps % 2:
                raise LayoutError(f"{path}: devices.{name}: finger width {finger:g} um under 0.3 um must be a multiple of 10 nm")
    return table


def kind_of(size):
    model = size["model"]
    if model.endswith("nmos"):
        return "nmos"
    if model.endswith("pmos"):
        return "pmos"
    if model in ("rppd", "rsil"):
        return model
    if model == "cap_cmim":
        return "cmim"
    raise LayoutError(f"no PCell for the model {model}")


def mos(name, size, nets, fingers=None, tie=False):
    return Unit(name, kind_of(size), mos_params(size, fingers), nets, tie)


def split(ng, parts):
    """Finger counts of the parts of a device, as even as they go."""
    if ng < parts:
        raise LayoutError(f"{ng} fingers cannot make {parts} common-centroid parts")
    return [ng // parts + (1 if index < ng % parts else 0) for index in range(parts)]


# common-centroid pairs
def pair(canvas, table, first, second, nets_first, nets_second, bulk, tap, widths, sides, external):
    """Two devices as ABBA over BAAB, a dummy finger at each end of each row, in a tap ring on the bulk net."""
    a, b = table[first], table[second]
    if (a["w"], a["l"], a["ng"]) != (b["w"], b["l"], b["ng"]):
        raise LayoutError(f"{first} and {second} must be the same size to be paired")
    parts_a, parts_b = split(a["ng"], 4), split(b["ng"], 4)
    dummy = {"S": bulk, "D": bulk, "G": bulk}

    def unit(name, fingers, nets):
        return mos(name, table[name], nets, fingers)

    def row(order, flip):
        units = [mos(first, a, dummy, 1, tie=True)]
        for name, fingers, nets in order:
            units.append(unit(name, fingers, nets))
        units.append(mos(first, a, dummy, 1, tie=True))
        return Row(units, flip=flip)

    lower = row([(first, parts_a[0], nets_first), (second, parts_b[0], nets_second),
                 (second, parts_b[1], nets_second), (first, parts_a[1], nets_first)], False)
    upper = row([(second, parts_b[2], nets_second), (first, parts_a[2], nets_first),
                 (first, parts_a[3], nets_first), (second, parts_b[3], nets_second)], True)
    return Group(canvas, f"{first}{second}", [lower, upper], tap=tap, tap_net=bulk, widths=widths, sides=sides,
                 external=external)


def build(table):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(TOP)
    canvas = Canvas(layout, top)
    core(canvas, table)
    return layout


def core(canvas, table):
    wide = {"INP": 0.8, "INN": 0.8, "OUTP": 0.8, "OUTN": 0.8, "VDD": 0.8}
    inputs = pair(canvas, table, "M1", "M2", {"S": "INP", "D": "OUTP", "G": "G1"}, {"S": "INN", "D": "OUTN", "G": "G2"},
                  "VSS", "ptap", wide, {"INN": "left", "OUTP": "left", "G1": "left", "INP": "right", "OUTN": "right", "G2": "right"},
                  {"G1", "G2", "INP", "INN", "OUTP", "OUTN"})
    inputs.draw(0, 0)
    loads = pair(canvas, table, "M3", "M4", {"S": "VDD", "D": "OUTP", "G": "G3"}, {"S": "VDD", "D": "OUTN", "G": "G4"},
                 "VDD", "ntap", wide, {"OUTP": "left", "G3": "left", "OUTN": "right", "G4": "right"},
                 {"G3", "G4", "OUTP", "OUTN", "VDD"})
    loads.draw(0, -25)
    return inputs, loads


def write(layout, path):
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    temporary = os.path.join(folder, f".{os.path.basename(path)}.{os.getpid()}.tmp")
    try:
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        layout.write(temporary, options)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)


def main(sizes_path, out_path):
    if os.path.exists(out_path):
        os.remove(out_path)
    table = load_sizes(sizes_path)
    write(build(table), out_path)


if __name__ == "__main__":
    missing = [name for name in ("sizes", "out") if name not in globals()]
    if missing:
        print(f"osi_lna.py: give -rd {missing[0]}=...", file=sys.stderr)
        sys.exit(2)
    try:
        main(globals()["sizes"], globals()["out"])
    except Exception as problem:
        # flugmid's errors are already one line per problem
        if type(problem).__name__ == "FlugmidError" or isinstance(problem, (LayoutError, OSError)):
            print(f"osi_lna.py: {problem}", file=sys.stderr)
            sys.exit(1)
        raise
