"""IHP SG13G2 devices, grid, device limits and corner libraries."""

import json
import os
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from flugmid import FlugmidError

NAME = "ihp-sg13g2"

# devices
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
MOS_MODELS = (NMOS, PMOS)
RESISTOR_MODELS = ("rppd", "rsil")
CAPACITOR_MODELS = ("cap_cmim",)
MODELS = MOS_MODELS + RESISTOR_MODELS + CAPACITOR_MODELS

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

# The limits come from the parameter table of the kit's KLayout PCells, the
# same table that the layout script draws from.
TECH_TABLE = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
PCELLS = {NMOS: "nmos", PMOS: "pmos", "rppd": "rppd", "rsil": "rsil", "cap_cmim": "cmim"}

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

    return Rules(grid_nm=round(grid * 1000), limits=limits)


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
