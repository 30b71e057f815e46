"""IHP SG13G2 devices, grid, device limits, corner libraries, unit values of the passives and the MOS gate oxide."""

import json
import math
import os
import re
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from flugmid import FlugmidError, read_lines

NAME = "ihp-sg13g2"

# devices
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
MOS_MODELS = (NMOS, PMOS)
RESISTOR_MODELS = ("rppd", "rsil")
CAPACITOR_MODELS = ("cap_cmim",)
MODELS = MOS_MODELS + RESISTOR_MODELS + CAPACITOR_MODELS

# every MOS that an extracted netlist can hold
ANY_MOS_MODELS = MOS_MODELS + ("sg13_hv_nmos", "sg13_hv_pmos")

# corner libraries
MODEL_FOLDER = "ihp-sg13g2/libs.tech/ngspice/models"
CORNER_LIBRARIES = {
    "mos": "cornerMOSlv.lib",
    "res": "cornerRES.lib",
    "cap": "cornerCAP.lib",
}
CORNER_SECTIONS = {
    "mos": ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"),
    "res": ("res_typ", "res_bcs", "res_wcs"),
    "cap": ("cap_typ", "cap_bcs", "cap_wcs"),
}

# model files behind the gm/ID tables
MOS_MODEL_FILES = (
    f"{MODEL_FOLDER}/cornerMOSlv.lib",
    f"{MODEL_FOLDER}/sg13g2_moslv_mod.lib",
    f"{MODEL_FOLDER}/sg13g2_moslv_parm.lib",
    "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi",
)
MOS_OSDI_INSTANCE = {NMOS: "nsg13_lv_nmos", PMOS: "nsg13_lv_pmos"}

# The gate oxide is read from the PSP model that each device subcircuit places
# unless rfmode is set. Its toxo is a thickness times a .param of the MOS corner.
MOS_PARAMETER_LIBRARY = "sg13g2_moslv_parm.lib"
MOS_PSP_MODEL = {NMOS: "sg13g2_lv_nmos_psp", PMOS: "sg13g2_lv_pmos_psp"}

# Unit values of the passives are read where the models state them: cap_carea
# and rsh_rppd in each section of the corner libraries, and CJSW of cmim_core in
# ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod.lib, which no corner scales.
CAPACITOR_LIBRARY = "capacitors_mod.lib"
MIM_MODEL = "cmim_core"

# The rppd subcircuit of resistors_mod.lib widens the body by a fixed offset,
# its r3_cmc model widens it again by xw (in um), and each end adds rzspec/w.
RESISTOR_LIBRARY = "resistors_mod.lib"
RPPD_SUBCIRCUIT = "rppd"
RPPD_MODEL = "res_rppd"

# device limits, from the PCell table
TECH_TABLE = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
PCELLS = {NMOS: "nmos", PMOS: "pmos", "rppd": "rppd", "rsil": "rsil", "cap_cmim": "cmim"}

# Magic's extraction rules give the wire resistance that the extracted netlist
# carries. Magic calls TopMetal1 and TopMetal2 metal6 and metal7, and TopVia1
# and TopVia2 via5 and via6.
MAGIC_EXTRACT_RULES = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
MAGIC_STYLE = "ngspice"
MAGIC_METALS = {"Metal1": "metal1", "Metal2": "metal2", "Metal3": "metal3", "Metal4": "metal4",
                "Metal5": "metal5", "TopMetal1": "metal6", "TopMetal2": "metal7"}
MAGIC_VIAS = {"Cont": "alldiffcont", "Via1": "via1", "Via2": "via2", "Via3": "via3", "Via4": "via4",
              "TopVia1": "via5", "TopVia2": "via6"}

# The PCells draw a finger narrower than 0.3 um without contacts unless its
# width is a multiple of 10 nm, and KLayout does not complain.
NARROW_FINGER_UM = 0.3
NARROW_FINGER_STEP_NM = 10

_UNITS = {"": 1.0, "u": 1.0, "m": 1000.0, "n": 0.001}


@dataclass(frozen=True)
class Limits:
    min_w: float
    max_w: float
    min_l: float
    max_l: float
    max_ng: int | None = None
    min_area: float | None = None
    max_area: float | None = None


@dataclass(frozen=True)
class Rules:
    grid_nm: int
    limits: dict
    substrate_tie_um: float  # LU.b: any part of N+Activ outside NWell at most this far from a substrate tie
    well_tie_um: float       # LU.a: any part of P+Activ in NWell at most this far from an NWell tie


@dataclass(frozen=True)
class GateOxide:
    relative_permittivity: float  # epsroxo
    thickness: float              # m, toxo with the corner's factor


@dataclass(frozen=True)
class WireValues:
    sheet: dict    # ohm per square, by metal
    cut: dict      # ohm per cut, by via


@dataclass(frozen=True)
class UnitValues:
    mim_area: float        # F/um2
    mim_perimeter: float   # F/um
    rppd_sheet: float      # ohm per square


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FlugmidError(f"PDK_ROOT is not set, so the {NAME} kit cannot be found")
    return Path(root)


def corner_library(kind):
    return pdk_root() / MODEL_FOLDER / CORNER_LIBRARIES[kind]


def _micrometres(text, where):
    text = str(text).strip()
    suffix = text[-1] if text and text[-1].isalpha() else ""
    try:
        return float(text[: len(text) - len(suffix)]) * _UNITS[suffix]
    except (KeyError, ValueError):
        raise FlugmidError(f"{where}: cannot read the length {text!r}") from None


@cache
def rules():
    path = pdk_root() / TECH_TABLE
    try:
        table = json.loads(path.read_text(encoding="utf-8"))
        parameters = table["pcells"]
        drc = table["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise FlugmidError(f"{path}: cannot read the kit's PCell parameters ({error})") from None

    def value(key):
        if key not in parameters:
            raise FlugmidError(f"{path}: pcells.{key}: missing")
        return _micrometres(parameters[key], f"{path}: pcells.{key}")

    limits = {}
    for model in MOS_MODELS:
        cell = PCELLS[model]
        limits[model] = Limits(
            min_w=value(f"{cell}_minW"), max_w=value(f"{cell}_maxW"),
            min_l=value(f"{cell}_minL"), max_l=value(f"{cell}_maxL"),
            max_ng=int(value(f"{cell}_maxNG")))
    for model in RESISTOR_MODELS:
        cell = PCELLS[model]
        limits[model] = Limits(
            min_w=value(f"{cell}_minW"), max_w=value(f"{cell}_maxW"),
            min_l=value(f"{cell}_minL"), max_l=value(f"{cell}_maxL"))

    # MIM area per device, rules MIM.f and MIM.g of the SG13G2 Layout Rules, section 6.11
    try:
        min_area, max_area, grid = float(drc["Mim_f"]), float(drc["Mim_g"]), float(drc["grid"])
    except (KeyError, TypeError, ValueError) as error:
        raise FlugmidError(f"{path}: drc_rules: cannot read {error}") from None
    side_min, side_max = value("cmim_minLW"), value("cmim_maxLW")
    limits["cap_cmim"] = Limits(min_w=side_min, max_w=side_max, min_l=side_min, max_l=side_max,
                                min_area=min_area, max_area=max_area)

    # latch-up, rules LU.a and LU.b of the SG13G2 Layout Rules, section 7.2
    ties = {}
    for key in ("LU_a", "LU_b"):
        try:
            ties[key] = float(drc[key])
        except KeyError:
            raise FlugmidError(f"{path}: drc_rules.{key}: missing") from None
        except (TypeError, ValueError):
            raise FlugmidError(f"{path}: drc_rules.{key}: {drc[key]!r} is not a length in um") from None
        if not ties[key] > 0:
            raise FlugmidError(f"{path}: drc_rules.{key}: {drc[key]!r} is not a positive length in um")

    return Rules(grid_nm=round(grid * 1000), limits=limits, substrate_tie_um=ties["LU_b"], well_tie_um=ties["LU_a"])


def _on_step(value_um, step_nm):
    steps = value_um * 1000 / step_nm
    return abs(steps - round(steps)) < 1e-6


def _show(value):
    return f"{value:.10g}"


def _range_problems(field, value, low, high):
    if value < low - 1e-9:
        return [(field, f"{_show(value)} is below the kit's minimum {_show(low)} um")]
    if value > high + 1e-9:
        return [(field, f"{_show(value)} is above the kit's maximum {_show(high)} um")]
    return []


def device_problems(model, w, l, ng=None):
    """Return (field, message) pairs for every rule that a device breaks, fields '' for the device."""
    kit_rules = rules()
    limits = kit_rules.limits[model]
    grid = kit_rules.grid_nm
    problems = []

    for field, value, low, high in (("w", w, limits.min_w, limits.max_w),
                                    ("l", l, limits.min_l, limits.max_l)):
        if not _on_step(value, grid):
            problems.append((field, f"{_show(value)} is off the {grid} nm grid"))
        elif model not in MOS_MODELS or field == "l":
            problems += _range_problems(field, value, low, high)

    if model in MOS_MODELS:
        if ng > limits.max_ng:
            problems.append(("ng", f"{ng} is above the kit's maximum {limits.max_ng}"))

        # the PCell draws w as ng fingers of w/ng each, rounded to the grid
        finger = w / ng
        if _on_step(w, grid):
            if not _on_step(finger, grid):
                problems.append(("", f"finger width w/ng = {_show(finger)} um is off the {grid} nm grid,"
                                     " so the PCell would draw a narrower device"))
            elif finger < NARROW_FINGER_UM - 1e-9 and not _on_step(finger, NARROW_FINGER_STEP_NM):
                problems.append(("", f"finger width w/ng = {_show(finger)} um is under"
                                     f" {_show(NARROW_FINGER_UM)} um and no multiple of"
                                     f" {NARROW_FINGER_STEP_NM} nm, so the PCell draws it without contacts"))
            else:
                problems += [("", f"finger width w/ng = {message}")
                             for _, message in _range_problems("", finger, limits.min_w, limits.max_w)]

    if limits.min_area is not None and not problems:
        area = w * l
        if area < limits.min_area - 1e-9:
            problems.append(("", f"area w*l = {_show(area)} um2 is below the kit's minimum"
                                 f" {_show(limits.min_area)} um2 (MIM.f)"))
        elif area > limits.max_area + 1e-9:
            problems.append(("", f"area w*l = {_show(area)} um2 is above the kit's maximum"
                                 f" {_show(limits.max_area)} um2 (MIM.g)"))

    return problems


# unit values of the passives
def _spice_value(text, where, parameter=None):
    """A product of numbers, as the bcs and wcs sections scale the typical value (0.9*1.5E-15); a name among
    the factors is read through parameter(name) when that is given."""
    value = 1.0
    for factor in text.split("*"):
        factor = factor.strip()
        if parameter is not None and re.fullmatch(r"[A-Za-z_]\w*", factor):
            value *= parameter(factor)
            continue
        try:
            value *= float(factor)
        except ValueError:
            value = math.nan
    if not math.isfinite(value):
        raise FlugmidError(f"{where}: cannot read the value {text!r}")
    return value


def _statements(path):
    """The SPICE statements of a file, + lines joined and comments dropped."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
    except FileNotFoundError:
        raise FlugmidError(f"{path}: no such file") from None
    except OSError as error:
        raise FlugmidError(f"{path}: cannot be read ({error})") from None

    statements = []
    for line in lines:
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def _assigned_text(text, name, where):
    # a quoted expression is taken whole, quotes dropped
    assignments = re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s=()]+)", text)
    values = [value for key, value in assignments if key.lower() == name.lower()]
    if not values:
        raise FlugmidError(f"{where}: missing")
    if len(values) > 1:
        raise FlugmidError(f"{where}: set {len(values)} times")
    return values[0].strip("'").strip()


def _assignment(text, name, where):
    return _spice_value(_assigned_text(text, name, where), where)


def _parameters_between(path, opening, closing, name, missing):
    """The .param text between an opening statement of NAME and its closing one, every statement joined.

    A .lib that opens a section has the section's name alone, so a .lib that loads a file is passed by.
    """
    inside, found, text = False, False, []
    for statement in _statements(path):
        words = statement.split()
        keyword = words[0].lower()
        named = len(words) > 1 and words[1].lower() == name.lower()
        if keyword == opening and named and (opening != ".lib" or len(words) == 2):
            inside = found = True
        elif keyword == closing:
            inside = False
        elif inside and keyword == ".param":
            text.append(statement[len(words[0]):])
    if not found:
        raise FlugmidError(missing)
    return " ".join(text)


def library_parameter(path, section, name):
    """The .param NAME of the .LIB SECTION block of a corner library."""
    text = _parameters_between(path, ".lib", ".endl", section, f"{path}: {section}: no such section")
    return _assignment(text, name, f"{path}: {section}: {name}")


def _model_statement(path, model):
    found = [statement for statement in _statements(path)
             if re.match(rf"\.model\s+{re.escape(model)}\s", statement, re.I)]
    if not found:
        raise FlugmidError(f"{path}: .model {model}: missing")
    if len(found) > 1:
        raise FlugmidError(f"{path}: .model {model}: stated {len(found)} times")
    return found[0]


def model_parameter(path, model, name):
    """Parameter NAME of the .model statement of MODEL."""
    return _assignment(_model_statement(path, model), name, f"{path}: .model {model}: {name}")


def model_product(path, model, name, library, section):
    """Parameter NAME of MODEL written as a product of numbers and .param names of a corner section.

    toxo of the lv MOS reads '2.2404e-09*sg13g2_lv_nmos_toxo', whose factor each MOS corner sets.
    """
    where = f"{path}: .model {model}: {name}"
    text = _assigned_text(_model_statement(path, model), name, where)
    return _spice_value(text, where, lambda factor: library_parameter(library, section, factor))


def gate_oxide(device, corner="tt"):
    """epsroxo and toxo of an lv MOS device at one MOS corner, such as tt."""
    if device not in MOS_PSP_MODEL:
        raise FlugmidError(f"device {device!r} is not an lv MOS of {NAME} (known: {', '.join(MOS_PSP_MODEL)})")
    folder = pdk_root() / MODEL_FOLDER
    section = f"mos_{corner}"
    if section not in CORNER_SECTIONS["mos"]:
        known = ", ".join(name.removeprefix("mos_") for name in CORNER_SECTIONS["mos"])
        raise FlugmidError(f"corner {corner!r} is not a MOS corner of {NAME} (known: {known})")

    path = folder / MOS_PARAMETER_LIBRARY
    model = MOS_PSP_MODEL[device]
    oxide = GateOxide(
        relative_permittivity=model_parameter(path, model, "epsroxo"),
        thickness=model_product(path, model, "toxo", folder / CORNER_LIBRARIES["mos"], section))
    for field, value in vars(oxide).items():
        if not value > 0:
            raise FlugmidError(f"{path}: .model {model}: {field} at {corner} is {value!r}, not a positive value")
    return oxide


@cache
def unit_values(res="res_typ", cap="cap_typ"):
    """MIM and rppd unit values of one resistor and one capacitor corner, as the models state them.

    The cap_cmim subcircuit hands its core model w and l in um, so the model's CJ and CJSW are
    per um2 and per um.
    """
    folder = pdk_root() / MODEL_FOLDER
    values = UnitValues(
        mim_area=library_parameter(folder / CORNER_LIBRARIES["cap"], cap, "cap_carea"),
        mim_perimeter=model_parameter(folder / CAPACITOR_LIBRARY, MIM_MODEL, "CJSW"),
        rppd_sheet=library_parameter(folder / CORNER_LIBRARIES["res"], res, "rsh_rppd"))
    for field, value in vars(values).items():
        if value <= 0:
            raise FlugmidError(f"{folder}: {field} of {res} and {cap} is {value!r}, not a positive value")
    return values


def subcircuit_parameters(path, name):
    """The .param text of the subcircuit NAME, every statement joined."""
    return _parameters_between(path, ".subckt", ".ends", name, f"{path}: .subckt {name}: missing")


@cache
def rppd_geometry():
    """(width offset in um, end resistance in ohm um) of the rppd subcircuit and its model."""
    path = pdk_root() / MODEL_FOLDER / RESISTOR_LIBRARY
    where = f"{path}: .subckt {RPPD_SUBCIRCUIT}"
    text = subcircuit_parameters(path, RPPD_SUBCIRCUIT)
    offset = re.findall(r"\bweff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", text)
    end = re.findall(r"\brzspec\s*=\s*([0-9.eE+-]+)", text)
    if len(offset) != 1:
        raise FlugmidError(f"{where}: weff: not of the form w+offset")
    if len(end) != 1:
        raise FlugmidError(f"{where}: rzspec: missing")
    width_offset = _spice_value(offset[0], f"{where}: weff") * 1e6
    width_offset += model_parameter(path, RPPD_MODEL, "xw")
    return width_offset, _spice_value(end[0], f"{where}: rzspec") * 1e6


def rppd_resistance(w, l, res="res_typ"):
    """Resistance in ohm of an rppd of w by l um at the models' nominal temperature."""
    width_offset, end = rppd_geometry()
    return unit_values(res).rppd_sheet * l / (w + width_offset) + 2 * end / w


def mim_capacitance(w, l, cap="cap_typ"):
    """Capacitance in F of a cap_cmim of w by l um."""
    units = unit_values(cap=cap)
    return units.mim_area * w * l + units.mim_perimeter * 2 * (w + l)


# wire resistance
def _rule_lines(path):
    """(line number, words) of the rules, comments dropped."""
    lines = read_lines(path)
    return [(number, words) for number, line in enumerate(lines, 1) if (words := line.split("#")[0].split())]


def _nominal_style(path):
    """Lines of the first ngspice style of the extract section that hold for the nominal variant ()."""
    section, style, variants, found = None, None, None, []
    for number, words in _rule_lines(path):
        keyword = words[0]
        if section is None:
            section = "extract" if words == ["extract"] else "other"
        elif keyword == "end":
            if section == "extract" and style:
                return found
            section, style = None, None
        elif section == "extract" and keyword == "style":
            if style:
                return found
            style = len(words) > 1 and words[1] == MAGIC_STYLE
            variants = None
        elif style and keyword == "variants":
            variants = "".join(words[1:]).split(",")
        elif style and (variants is None or "()" in variants or "*" in variants):
            found.append((number, words))
    if style:
        raise FlugmidError(f"{path}: the {MAGIC_STYLE} style has no end")
    raise FlugmidError(f"{path}: extract: no style {MAGIC_STYLE}")


def _milliohm(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not value > 0 or not math.isfinite(value):
        raise FlugmidError(f"{where}: {text!r} is not a positive resistance")
    return value / 1000


@cache
def _wire_values(path):
    sheet, cut = {}, {}
    metals = {f"(allm{magic[-1]})/{magic}": name for name, magic in MAGIC_METALS.items()}
    vias = {magic: name for name, magic in MAGIC_VIAS.items()}
    for number, words in _nominal_style(path):
        where = f"{path}: line {number}"
        if words[0] == "resist" and len(words) > 1 and words[1] in metals:
            table, name = sheet, metals[words[1]]
        elif words[0] == "contact" and len(words) > 1 and words[1] in vias:
            table, name = cut, vias[words[1]]
        else:
            continue
        # resist takes a corner fraction as an optional third word
        if len(words) != 3 and not (words[0] == "resist" and len(words) == 4):
            raise FlugmidError(f"{where}: cannot read {' '.join(words)!r}")
        if name in table:
            raise FlugmidError(f"{where}: {name} given twice in the {MAGIC_STYLE} style")
        table[name] = _milliohm(words[2], where)

    missing = [name for name in MAGIC_METALS if name not in sheet] + [name for name in MAGIC_VIAS if name not in cut]
    if missing:
        raise FlugmidError(f"{path}: the {MAGIC_STYLE} style gives no resistance of {', '.join(missing)}")
    return WireValues({name: sheet[name] for name in MAGIC_METALS}, {name: cut[name] for name in MAGIC_VIAS})


def wire_values(path=None):
    """Sheet resistance of each metal and resistance of one cut of each via, in ohm, as Magic extracts them in
    the nominal variant of its first ngspice style."""
    return _wire_values(Path(path) if path else pdk_root() / MAGIC_EXTRACT_RULES)


def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def path_resistance(parts, values=None):
    """Resistance in ohm of a path in series: wire segments (metal, length um, width um) and via arrays
    (via, cuts), such as [("Metal1", 12, 0.5), ("Via1", 4), ("Metal2", 30, 2)]."""
    values = values or wire_values()
    total = 0.0
    for part in parts:
        if len(part) == 3 and part[0] in values.sheet:
            metal, length, width = part
            if not (_positive(length) and _positive(width)):
                raise FlugmidError(f"path part {part!r}: length and width must be positive numbers in um")
            total += values.sheet[metal] * length / width
        elif len(part) == 2 and part[0] in values.cut:
            via, cuts = part
            if not isinstance(cuts, int) or isinstance(cuts, bool) or cuts < 1:
                raise FlugmidError(f"path part {part!r}: the cut count must be a whole number of 1 or more")
            total += values.cut[via] / cuts
        else:
            raise FlugmidError(f"path part {part!r}: neither (metal, length um, width um) nor (via, cuts);"
                               f" metals {', '.join(values.sheet)}, vias {', '.join(values.cut)}")
    return total
