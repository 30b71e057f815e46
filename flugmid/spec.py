"""The block's operating environment, its process corners and the locked limits."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from flugmid import FlugmidError, read_yaml
from flugmid.blocks import load_block
from flugmid.kit import load_kit


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str


@dataclass(frozen=True)
class Limit:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str
    stretch: bool


@dataclass(frozen=True)
class Spec:
    path: Path
    cell: str
    kit: object
    source_ohm: float
    differential_ohm: float
    band_ghz: tuple
    load_ff: float
    supply_v: tuple
    test_vdd_v: float
    test_temp_c: float
    replica_target_ua: float
    temperatures_c: tuple
    trim_bits: int
    corners: tuple
    limits: tuple


# Kinds of value: a plain type, "range" for [low, high], "list" for a list of
# numbers, or a nested mapping of the same form.
SCHEMA = {
    "cell": str,
    "kit": str,
    "corners": str,
    "limits": str,
    "source": {"single_ended_ohm": float, "differential_ohm": float},
    "band_ghz": "range",
    "load_ff": float,
    "supply_v": "range",
    "test": {"vdd_v": float, "temp_c": float, "replica_target_ua": float},
    "temperatures_c": "list",
    "trim_bits": int,
}


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _check(data, schema, prefix, problems):
    for key in data:
        if key not in schema:
            problems.append(f"{prefix}{key}: unknown key")

    for key, kind in schema.items():
        where = f"{prefix}{key}"
        if key not in data:
            problems.append(f"{where}: missing")
            continue
        value = data[key]

        if isinstance(kind, dict):
            if isinstance(value, dict):
                _check(value, kind, f"{where}.", problems)
            else:
                problems.append(f"{where}: must be a mapping")
        elif kind is str:
            if not isinstance(value, str) or not value:
                problems.append(f"{where}: {value!r} is not a name")
        elif kind is int:
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                problems.append(f"{where}: {value!r} is not a whole number of 1 or more")
        elif kind is float:
            if not is_number(value):
                problems.append(f"{where}: {value!r} is not a number")
        elif kind == "range":
            if (not isinstance(value, list) or len(value) != 2
                    or not all(is_number(item) for item in value) or value[0] >= value[1]):
                problems.append(f"{where}: {value!r} is not a range [low, high]")
        elif kind == "list":
            if not isinstance(value, list) or not value or not all(is_number(item) for item in value):
                problems.append(f"{where}: {value!r} is not a list of numbers")


def _read_referenced(reader, spec_path, key, reference, root):
    try:
        return reader(root / reference)
    except FlugmidError as error:
        raise FlugmidError(*(f"{spec_path}: {key}: {line}" for line in error.lines)) from None


def _read_toml(path):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise FlugmidError(f"{path}: no such file") from None
    except OSError as error:
        raise FlugmidError(f"{path}: cannot be read ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise FlugmidError(f"{path}: not valid TOML ({error})") from None


def load_corners(path, kit):
    data = read_yaml(path)
    problems = [f"{path}: {key}: unknown key" for key in data if key != "corners"]
    table = data.get("corners")
    if not isinstance(table, dict) or not table:
        raise FlugmidError(*problems, f"{path}: corners: must be a mapping of corner names")

    corners = []
    for name, sections in table.items():
        where = f"{path}: corners.{name}"
        if not isinstance(sections, dict):
            problems.append(f"{where}: must map mos, res and cap to model sections")
            continue
        for key in sections:
            if key not in kit.CORNER_SECTIONS:
                problems.append(f"{where}.{key}: unknown key")
        for kind, known in kit.CORNER_SECTIONS.items():
            if kind not in sections:
                problems.append(f"{where}.{kind}: missing")
            elif sections[kind] not in known:
                library = kit.CORNER_LIBRARIES[kind]
                problems.append(f"{where}.{kind}: {sections[kind]!r} is no section of {library}")
        corners.append(Corner(str(name), sections.get("mos"), sections.get("res"), sections.get("cap")))

    if problems:
        raise FlugmidError(*problems)
    return tuple(corners)


def locked_corners(path, limits):
    """Corners of the limits file's [[corner]] tables, as model sections."""
    corners = []
    for index, table in enumerate(limits.get("corner", [])):
        try:
            corners.append(Corner(
                name=table["name"],
                mos=f"mos_{table['process']}",
                res=f"res_{table.get('res', 'typ')}",
                cap=f"cap_{table.get('cap', 'typ')}"))
        except (KeyError, TypeError) as error:
            raise FlugmidError(f"{path}: corner[{index}]: cannot read {error}") from None
    return tuple(corners)


def _locked_limits(path, limits):
    rows = []
    for index, row in enumerate(limits.get("spec", [])):
        where = f"{path}: spec[{index}]"
        if not isinstance(row, dict) or not isinstance(row.get("name"), str) \
                or not isinstance(row.get("figure"), str):
            raise FlugmidError(f"{where}: needs a name and a figure")
        low, high = row.get("min"), row.get("max")
        if (low is None and high is None) or not all(v is None or is_number(v) for v in (low, high)):
            raise FlugmidError(f"{where}: {row['name']}: needs a numeric min or max")
        rows.append(Limit(row["name"], row["figure"], low, high, str(row.get("unit", "")),
                          bool(row.get("stretch", False))))
    if not rows:
        raise FlugmidError(f"{path}: spec: no [[spec]] rows")
    return tuple(rows)


def _compare_corners(corners_path, corners, limits_path, locked):
    mine = {corner.name: corner for corner in corners}
    theirs = {corner.name: corner for corner in locked}
    problems = []
    for name in theirs.keys() - mine.keys():
        problems.append(f"{corners_path}: corners.{name}: missing, but {limits_path} has it")
    for name in mine.keys() - theirs.keys():
        problems.append(f"{corners_path}: corners.{name}: not a corner of {limits_path}")
    for name in mine.keys() & theirs.keys():
        if mine[name] != theirs[name]:
            locked_sections = f"{theirs[name].mos} {theirs[name].res} {theirs[name].cap}"
            problems.append(f"{corners_path}: corners.{name}: {limits_path} gives {locked_sections}")
    return sorted(problems)


def load(path, root=None):
    """The spec at path; path and the files that the spec names are taken from root when it is given."""
    root = Path(root) if root is not None else Path()
    path = Path(path)
    data = read_yaml(root / path)

    problems = []
    _check(data, SCHEMA, "", problems)
    if problems:
        raise FlugmidError(*(f"{path}: {line}" for line in problems))

    kit = load_kit(data["kit"], where=f"{path}: kit")
    load_block(data["cell"], where=f"{path}: cell")

    # environment
    supply = tuple(data["supply_v"])
    test = data["test"]
    temperatures = tuple(data["temperatures_c"])
    if data["source"]["single_ended_ohm"] <= 0 or data["source"]["differential_ohm"] <= 0:
        problems.append("source: impedances must be positive")
    if data["band_ghz"][0] <= 0:
        problems.append(f"band_ghz: {data['band_ghz']!r} must lie above 0 GHz")
    if data["load_ff"] < 0:
        problems.append(f"load_ff: {data['load_ff']!r} must not be negative")
    if supply[0] <= 0:
        problems.append(f"supply_v: {data['supply_v']!r} must lie above 0 V")
    if not supply[0] <= test["vdd_v"] <= supply[1]:
        problems.append(f"test.vdd_v: {test['vdd_v']!r} lies outside supply_v {list(supply)!r}")
    if test["replica_target_ua"] <= 0:
        problems.append(f"test.replica_target_ua: {test['replica_target_ua']!r} is not a current above 0 uA")
    if not min(temperatures) <= test["temp_c"] <= max(temperatures):
        problems.append(f"test.temp_c: {test['temp_c']!r} lies outside temperatures_c {list(temperatures)!r}")
    if problems:
        raise FlugmidError(*(f"{path}: {line}" for line in problems))

    # corners and locked limits
    corners = _read_referenced(lambda corners_path: load_corners(corners_path, kit),
                               path, "corners", data["corners"], root)
    limits_path = data["limits"]
    limits = _read_referenced(_read_toml, path, "limits", limits_path, root)
    if limits.get("kit") != kit.NAME:
        raise FlugmidError(f"{path}: limits: {limits_path} is for kit {limits.get('kit')!r}, not {kit.NAME!r}")
    problems = _compare_corners(data["corners"], corners, limits_path,
                                locked_corners(limits_path, limits))
    if problems:
        raise FlugmidError(*(f"{path}: corners: {line}" for line in problems))

    return Spec(
        path=path,
        cell=data["cell"],
        kit=kit,
        source_ohm=data["source"]["single_ended_ohm"],
        differential_ohm=data["source"]["differential_ohm"],
        band_ghz=tuple(data["band_ghz"]),
        load_ff=data["load_ff"],
        supply_v=supply,
        test_vdd_v=test["vdd_v"],
        test_temp_c=test["temp_c"],
        replica_target_ua=test["replica_target_ua"],
        temperatures_c=temperatures,
        trim_bits=data["trim_bits"],
        corners=corners,
        limits=_locked_limits(limits_path, limits),
    )
