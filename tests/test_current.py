"""The op bench's supply current against the sum of the block's own supply branches."""
import re
from pathlib import Path

import pytest

from flugmid import benches, ngspice

ROOT = Path(__file__).resolve().parents[1]
BRANCHES = ROOT / "tests/cases/osi_lna_branches.sp"
SUPPLY_PINS = ("VDD", "IREP")

# The old sum of op.sp took the replica away again and read 0.8 % low at this
# point, so the two decks must agree far more closely than that.
TOLERANCE = 1e-4


def with_ammeters(text, pins=SUPPLY_PINS):
    """The netlist with a 0 V source between each pin and every instance terminal on it.

    Returns the new text and the pin of each source.
    """
    lines, ammeters, inside = [], {}, False
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = True
        elif words[:1] and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "Xx":
            # terminals run up to the model, the word before the first parameter
            first_parameter = next((index for index, word in enumerate(words) if "=" in word), None)
            if first_parameter is None or first_parameter < 3:
                raise ValueError(f"cannot tell the terminals from the model in {line!r}")
            for index in range(1, first_parameter - 1):
                if words[index].upper() in pins:
                    source = f"vsupply_{words[0].lower()}_{index}"
                    node = f"{words[index]}_{words[0]}_{index}"
                    lines.append(f"{source} {words[index]} {node} 0")
                    ammeters[source] = words[index].upper()
                    words[index] = node
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n", ammeters


def deck(text, corner, temp, vdd, netlist):
    return benches.standalone(text, netlist, temp, vdd, ngspice.models(corner.mos, corner.res, corner.cap))


def test_with_ammeters_breaks_every_supply_terminal():
    text, ammeters = with_ammeters(".subckt a VDD IREP VSS\n"
                                   "XM1 OUT G VDD VDD sg13_lv_pmos w=1u l=1u ng=1\n"
                                   "XR1 IREP OUT VSS rppd w=1u l=1u b=0\n"
                                   "XC1 G OUT cap_cmim w=7u l=7u\n"
                                   ".ends a\n")
    assert ammeters == {"vsupply_xm1_3": "VDD", "vsupply_xm1_4": "VDD", "vsupply_xr1_1": "IREP"}
    assert text.splitlines()[1:6] == [
        "vsupply_xm1_3 VDD VDD_XM1_3 0",
        "vsupply_xm1_4 VDD VDD_XM1_4 0",
        "XM1 OUT G VDD_XM1_3 VDD_XM1_4 sg13_lv_pmos w=1u l=1u ng=1",
        "vsupply_xr1_1 IREP IREP_XR1_1 0",
        "XR1 IREP_XR1_1 OUT VSS rppd w=1u l=1u b=0",
    ]


@pytest.mark.parametrize("line", ["XM1 OUT G VDD VDD sg13_lv_pmos", "XM1 sg13_lv_pmos w=1u"])
def test_with_ammeters_refuses_an_unreadable_instance(line):
    with pytest.raises(ValueError, match="cannot tell the terminals"):
        with_ammeters(f".subckt a VDD\n{line}\n.ends a\n")


def test_op_current_counts_the_replica_once(block_spec, netlist, tmp_path):
    corner = next(corner for corner in block_spec.corners if corner.name == "ss_bcs")
    temp, vdd = min(block_spec.temperatures_c), block_spec.supply_v[1]

    op = ngspice.run(deck(benches.render("op", block_spec), corner, temp, vdd, netlist), tmp_path / "op",
                     want=("idd_ma", "replica_ua", "trim_code"))
    # the branch deck holds the code that the op bench's calibration found
    code = round(op["trim_code"])
    levels = {f"vtrim{bit}": "{vdd}" if code >> bit & 1 else "0" for bit in range(block_spec.trim_bits)}
    branch_text = re.sub(r"^(vtrim\d) (trim\d) 0 \S+$", lambda line: f"{line[1]} {line[2]} 0 {levels[line[1]]}",
                         BRANCHES.read_text(), flags=re.M)
    assert branch_text != BRANCHES.read_text() or code == 8

    text, ammeters = with_ammeters(netlist.read_text())
    assert sorted(set(ammeters.values())) == sorted(SUPPLY_PINS), ammeters
    metered = tmp_path / "osi_lna_ammeters.spice"
    metered.write_text(text)
    total = " + ".join(f"i(v.xdut.{name})" for name in ammeters)
    control = f"let branches_ma = ({total}) * 1e3\nprint branches_ma\n.endc"
    branch_deck = re.sub(r"^\.endc$", lambda _: control, deck(branch_text, corner, temp, vdd, metered),
                         count=1, flags=re.M | re.I)
    branches = ngspice.run(branch_deck, tmp_path / "branches", want=("branches_ma",))["branches_ma"]

    assert op["idd_ma"] == pytest.approx(branches, rel=TOLERANCE)
    # the old sum, supply less replica, must fall outside the tolerance
    assert op["idd_ma"] - op["replica_ua"] * 1e-3 != pytest.approx(branches, rel=TOLERANCE)
