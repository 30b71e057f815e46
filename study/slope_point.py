"""After a sign-off run: whether the slope and floor rows at the worst point still sit at the worst point of the
iip3 row, and whether IM2 lies far enough above the floor of the fit on the sample that sets the iip2 row."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/osi_lna.toml")
VALUES = Path("build/signoff/osi_lna/spec/values.csv")
ROW = "iip3"
SLOPE_ROWS = ("im3_slope_worst", "im2_slope_worst", "im2_floor_worst")
# a row, and the row whose limit must hold where the first is worst
FLOOR = ("iip2", "iip2_floor")

# "ff_wcs temp=85 vdd=1.08" or "tt sample 18", as sign-off writes a point of a row
WHERE = re.compile(r"(?P<corner>\w+)((?: \w+=[-+.\w]+)*)(?: sample (?P<sample>\d+))?")


class PointError(RuntimeError):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise PointError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise PointError(f"{path}: not TOML ({error})") from None


def rows(config):
    """Every [[spec]] table of the configuration and of the files it includes, by name."""
    found = {}
    data = read_toml(config)
    includes = data.get("include", [])
    for path in [includes] if isinstance(includes, str) else includes:
        for table in read_toml(ROOT / path if not Path(path).is_absolute() else path).get("spec", []):
            found[table.get("name")] = table
    for table in data.get("spec", []):
        found[table.get("name")] = table
    return found


def point(where, text):
    """(corner, {parameter: number}) of a point such as 'ff_wcs temp=85 vdd=1.08', a sample as 'sample'."""
    match = WHERE.fullmatch(text.strip())
    if not match:
        raise PointError(f"{where}: cannot read the point {text!r}")
    values = {}
    for pair in match[2].split():
        name, _, value = pair.partition("=")
        try:
            values[name] = float(value)
        except ValueError:
            raise PointError(f"{where}: {value!r} of {name} is not a number") from None
    if match["sample"]:
        values["sample"] = float(match["sample"])
    return match["corner"], values


def readings(values_path, row):
    """Every (value, point) of the row in sign-off's values.csv."""
    try:
        with open(values_path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise PointError(f"{values_path}: no such file") from None
    found = []
    for number, line in enumerate(lines, 2):
        if line.get("row") != row:
            continue
        where = f"{values_path}: line {number}"
        try:
            value = float(line.get("value") or "")
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PointError(f"{where}: {line.get('value')!r} is not a number")
        found.append((value, point(where, line.get("where") or "")))
    if not found:
        raise PointError(f"{values_path}: no value of row {row}")
    return found


def worst_points(values_path, row, sense):
    """The points where the row is worst, the value there and the number of points read."""
    found = readings(values_path, row)
    worst = min(value for value, _ in found) if sense == "min" else max(value for value, _ in found)
    return [where for value, where in found if value == worst], worst, len(found)


def sense(table, name):
    """'min' when the row's worst is its least value, 'max' when its greatest."""
    limits = [key for key in ("min", "max") if key in table]
    if len(limits) != 1:
        raise PointError(f"row {name}: needs exactly one of min and max to tell its worst, not {limits or 'none'}")
    return limits[0]


def slope_point(table, name):
    """The one point that a slope row runs at."""
    corners = table.get("corners")
    if not isinstance(corners, list) or len(corners) != 1:
        raise PointError(f"row {name}: names {corners!r}, not one corner")
    values = {}
    for key, value in (table.get("at") or {}).items():
        if isinstance(value, list):
            if len(value) != 1:
                raise PointError(f"row {name}: at.{key} is {value!r}, not one value")
            value = value[0]
        values[key] = float(value)
    return corners[0], values


def label(found):
    corner, values = found
    words = [f"{key}={value:g}" for key, value in sorted(values.items()) if key != "sample"]
    if "sample" in values:
        words.append(f"sample {values['sample']:g}")
    return " ".join([corner, *words])


def check(config, values_path, row=ROW, slope_rows=SLOPE_ROWS):
    """The lines to print, and whether every slope row sits at a worst point of the row."""
    tables = rows(config)
    if row not in tables:
        raise PointError(f"{config}: no row {row}")
    worst, value, count = worst_points(values_path, row, sense(tables[row], row))
    lines = [f"{row}: worst {value:g} at {' or '.join(label(found) for found in worst)}, of {count} points"]
    held = True
    for name in slope_rows:
        if name not in tables:
            raise PointError(f"{config}: no row {name}")
        found = slope_point(tables[name], name)
        same = found in worst
        held &= same
        lines.append(f"{name}: at {label(found)}, {'the worst point' if same else 'NOT the worst point'}")
    return lines, held


def floor_check(config, values_path, row=FLOOR[0], floor_row=FLOOR[1]):
    """The lines to print, and whether floor_row meets its min at every point where row is worst."""
    tables = rows(config)
    for name in (row, floor_row):
        if name not in tables:
            raise PointError(f"{config}: no row {name}")
    if sense(tables[floor_row], floor_row) != "min":
        raise PointError(f"row {floor_row}: needs a min to be held")
    least = tables[floor_row]["min"]
    worst, value, _ = worst_points(values_path, row, sense(tables[row], row))
    floors = {where_of(found): number for number, found in readings(values_path, floor_row)}
    lines, held = [], True
    for found in worst:
        if where_of(found) not in floors:
            raise PointError(f"{values_path}: no value of row {floor_row} at {label(found)}")
        floor = floors[where_of(found)]
        held &= floor >= least
        lines.append(f"{floor_row}: {floor:g} at {label(found)}, where {row} is worst ({value:g}),"
                     f" {'at least' if floor >= least else 'BELOW'} {least:g}")
    return lines, held


def where_of(found):
    corner, values = found
    return corner, tuple(sorted(values.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=ROOT / CONFIG, help=f"default {CONFIG}")
    parser.add_argument("--values", type=Path, default=ROOT / VALUES, help=f"default {VALUES}")
    arguments = parser.parse_args(argv)
    try:
        lines, held = check(arguments.config, arguments.values)
        floor_lines, floor_held = floor_check(arguments.config, arguments.values)
        lines, held = lines + floor_lines, held and floor_held
    except PointError as error:
        print(f"slope_point: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
