"""Receiver link budgets: the chains of a budget file and their cascaded gain, noise figure and IIP3."""

import math
from dataclasses import dataclass

from flugmid import FlugmidError, equations, read_yaml

DEFAULT_FILE = "tests/fixtures/thesis_link_budget.yaml"
FIGURES = ("gain_db", "nf_db", "iip3_dbm")
INFINITY_WORDS = ("inf", "+inf", "infinity", "+infinity")


@dataclass(frozen=True)
class Stage:
    name: str
    gain_db: float
    nf_db: float
    iip3_dbm: float


@dataclass(frozen=True)
class Chain:
    name: str
    stages: tuple
    cascaded: dict
    specification: dict | None


def _figure(value, figure, where, problems):
    # IIP3 alone may be infinite, as the duplexer's is; YAML writes it .inf
    if figure == "iip3_dbm" and isinstance(value, str) and value.strip().lower() in INFINITY_WORDS:
        return math.inf
    if not isinstance(value, (int, float)) or isinstance(value, bool) or math.isnan(value):
        problems.append(f"{where}: {value!r} is not a number")
        return None
    value = float(value)
    if figure == "iip3_dbm":
        if value == -math.inf:
            problems.append(f"{where}: {value!r} is no intercept point")
            return None
    elif not math.isfinite(value):
        problems.append(f"{where}: {value!r} is not a finite number")
        return None
    if figure == "nf_db" and value < 0:
        problems.append(f"{where}: {value:g} dB is below 0 dB")
        return None
    return value


def _figures(data, where, problems, extra=()):
    if not isinstance(data, dict):
        problems.append(f"{where}: must be a mapping of {', '.join(FIGURES)}")
        return None
    for key in data:
        if key not in (*extra, *FIGURES):
            problems.append(f"{where}.{key}: unknown key")
    values = {}
    for figure in FIGURES:
        if figure not in data:
            problems.append(f"{where}.{figure}: missing")
        else:
            values[figure] = _figure(data[figure], figure, f"{where}.{figure}", problems)
    if len(values) < len(FIGURES) or None in values.values():
        return None
    return values


def _chain(name, data, where, problems):
    if not isinstance(data, dict):
        problems.append(f"{where}: must map stages, cascaded and specification")
        return None
    for key in data:
        if key not in ("stages", "cascaded", "specification"):
            problems.append(f"{where}.{key}: unknown key")

    stages = []
    listed = data.get("stages")
    if not isinstance(listed, list) or not listed:
        problems.append(f"{where}.stages: must be a list of stages, first stage first")
    else:
        for index, item in enumerate(listed):
            at = f"{where}.stages[{index}]"
            values = _figures(item, at, problems, extra=("name",))
            if isinstance(item, dict) and (not isinstance(item.get("name"), str) or not item["name"]):
                problems.append(f"{at}.name: {item.get('name')!r} is not a name")
            elif values is not None:
                stages.append(Stage(item["name"], **values))

    if "cascaded" not in data:
        problems.append(f"{where}.cascaded: missing")
    cascaded = _figures(data.get("cascaded"), f"{where}.cascaded", problems) if "cascaded" in data else None
    specification = None
    if "specification" in data:
        specification = _figures(data["specification"], f"{where}.specification", problems)
    return Chain(str(name), tuple(stages), cascaded, specification)


def load(path):
    """Every chain of a budget file; each problem of the file is one line of the error."""
    data = read_yaml(path)
    if not data:
        raise FlugmidError(f"{path}: no chains")
    problems = []
    chains = [_chain(name, chain, f"{path}: {name}", problems) for name, chain in data.items()]
    if problems:
        raise FlugmidError(*problems)
    return tuple(chains)


def cascade(stages):
    return {
        "gain_db": equations.cascade_gain_db(stage.gain_db for stage in stages),
        "nf_db": equations.friis_nf_db((stage.gain_db, stage.nf_db) for stage in stages),
        "iip3_dbm": equations.cascade_iip3_dbm((stage.gain_db, stage.iip3_dbm) for stage in stages),
    }


def lines(path):
    """One line a cascaded figure: the value found, the file's own and their difference."""
    result = []
    for chain in load(path):
        found = cascade(chain.stages)
        for figure in FIGURES:
            stated = chain.cascaded[figure]
            # adding 0.0 turns a rounded -0.0 into 0.0
            difference = round(found[figure] - stated, 2) + 0.0
            result.append(f"{chain.name} {figure} {found[figure]:.2f} thesis {stated:g}"
                          f" difference {difference:+.2f}")
    return result
