"""Device sizes of a block, checked against the kit's grid and limits."""

import re
from dataclasses import dataclass
from pathlib import Path

from flugmid import FlugmidError, read_yaml
from flugmid.blocks import load_block
from flugmid.kit import load_kit


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    kind: str
    w: float
    l: float
    ng: int | None = None


@dataclass(frozen=True)
class Sizes:
    path: Path
    cell: str
    kit: object
    devices: dict


TOP_KEYS = ("cell", "kit", "devices")
DEVICE_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _kind(kit, model):
    if model in kit.MOS_MODELS:
        return "mos"
    if model in kit.RESISTOR_MODELS:
        return "resistor"
    return "capacitor"


def _device(kit, name, entry, problems):
    where = f"devices.{name}"
    if not isinstance(entry, dict):
        problems.append(f"{where}: must be a mapping such as {{model: ..., w: ..., l: ...}}")
        return None

    model = entry.get("model")
    if "model" not in entry:
        problems.append(f"{where}.model: missing")
        return None
    if model not in kit.MODELS:
        problems.append(f"{where}.model: {model!r} is not a device of {kit.NAME}"
                        f" (known: {', '.join(kit.MODELS)})")
        return None

    kind = _kind(kit, model)
    keys = ("model", "w", "l", "ng") if kind == "mos" else ("model", "w", "l")
    count = len(problems)
    for key in entry:
        if key not in keys:
            problems.append(f"{where}.{key}: not a parameter of {model}")
    for key in keys[1:]:
        if key not in entry:
            problems.append(f"{where}.{key}: missing")
    for key in ("w", "l"):
        value = entry.get(key)
        if key in entry and (not _is_number(value) or value <= 0):
            problems.append(f"{where}.{key}: {value!r} is not a positive length in um")
    if "ng" in keys and "ng" in entry:
        ng = entry["ng"]
        if not isinstance(ng, int) or isinstance(ng, bool) or ng < 1:
            problems.append(f"{where}.ng: {ng!r} is not a whole number of 1 or more")
    if len(problems) > count:
        return None

    device = Device(name, model, kind, float(entry["w"]), float(entry["l"]), entry.get("ng"))
    for field, message in kit.device_problems(model, device.w, device.l, device.ng):
        problems.append(f"{where}.{field}: {message}" if field else f"{where}: {message}")
    return device


def load(path):
    """Read and check a sizes file, or raise FlugmidError with one line per problem."""
    path = Path(path)
    data = read_yaml(path)

    problems = [f"{key}: unknown key" for key in data if key not in TOP_KEYS]
    problems += [f"{key}: missing" for key in TOP_KEYS if key not in data]
    if problems:
        raise FlugmidError(*(f"{path}: {line}" for line in problems))

    load_block(data["cell"], where=f"{path}: cell")
    kit = load_kit(data["kit"], where=f"{path}: kit")
    entries = data["devices"]
    if not isinstance(entries, dict) or not entries:
        raise FlugmidError(f"{path}: devices: must be a mapping of device names")

    devices = {}
    spice_names = {}
    for name, entry in entries.items():
        if not isinstance(name, str) or not DEVICE_NAME.fullmatch(name):
            problems.append(f"devices.{name}: not a device name (a letter, then letters, digits or _)")
            continue

        # SPICE folds case, so M1 and m1 would be one instance
        other = spice_names.setdefault(name.lower(), name)
        if other != name:
            problems.append(f"devices.{name}: clashes with {other}, since SPICE ignores case")
            continue

        device = _device(kit, name, entry, problems)
        if device:
            devices[name] = device

    if problems:
        raise FlugmidError(*(f"{path}: {line}" for line in problems))
    return Sizes(path=path, cell=data["cell"], kit=kit, devices=devices)


def match_spec(sizes, spec):
    """Raise FlugmidError where the sizes are for another cell or kit than the spec."""
    problems = []
    if sizes.cell != spec.cell:
        problems.append(f"{sizes.path}: cell: {sizes.cell!r} differs from {spec.cell!r} in {spec.path}")
    if sizes.kit is not spec.kit:
        problems.append(f"{sizes.path}: kit: {sizes.kit.NAME!r} differs from {spec.kit.NAME!r} in {spec.path}")
    if problems:
        raise FlugmidError(*problems)
