"""Command line of flugmid."""

import argparse
import importlib
import math
import sys

from pathlib import Path

from flugmid import FlugmidError, benches, budget, buffer, gmid, netlist, sizes, spec, trim, verify
from flugmid.blocks import load_block

DEFAULT_SPEC = "specs/osi_lna.yaml"
DEFAULT_SIZES = "specs/osi_lna_sizes.yaml"
DEFAULT_NETLIST = "build/netlist/osi_lna.spice"
DEFAULT_WORK = "build/predict"
DEFAULT_EXTRACTED = "build/extracted/osi_lna.spice"
DEFAULT_WIRING_WORK = "build/wiring"
DEFAULT_BENCHES = "build/benches"


def _parser():
    parser = argparse.ArgumentParser(prog="flugmid", description="Sizing of analog blocks.")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    check = commands.add_parser("check", help="read and check the spec and the sizes")
    netlisting = commands.add_parser("netlist", help="write the block's SPICE netlist")
    for command in (check, netlisting):
        command.add_argument("--spec", default=DEFAULT_SPEC, help=f"default {DEFAULT_SPEC}")
        command.add_argument("--sizes", default=DEFAULT_SIZES, help=f"default {DEFAULT_SIZES}")
    netlisting.add_argument("--out", default=DEFAULT_NETLIST, help=f"default {DEFAULT_NETLIST}")
    netlisting.add_argument("--template", help="a Jinja2 template in place of the block's own")

    predicting = commands.add_parser(
        "predict", help="the block's equations beside ngspice at every corner",
        description="Rin, gain and NF at 2 GHz from the gm/ID tables at the bias point of the schematic, in the thesis"
                    " forms and the extended forms, beside ngspice on the schematic netlist at every corner at the"
                    " test temperature and supply. A miss is printed and the command still exits 0.")
    predicting.add_argument("--spec", default=DEFAULT_SPEC, help=f"default {DEFAULT_SPEC}")
    predicting.add_argument("--sizes", default=DEFAULT_SIZES, help=f"default {DEFAULT_SIZES}")
    predicting.add_argument("--netlist", default=DEFAULT_NETLIST, help=f"default {DEFAULT_NETLIST}")
    predicting.add_argument("--tables", default=gmid.DEFAULT_FOLDER, help=f"default {gmid.DEFAULT_FOLDER}")
    predicting.add_argument("--work", default=DEFAULT_WORK, help=f"run folders, default {DEFAULT_WORK}")
    predicting.add_argument("--jobs", type=int, help="corners run side by side, default the usable cores")

    lookup = commands.add_parser(
        "lookup", help="quantities of one device from the gm/ID tables",
        description="Quantities per unit width in SI units, at gm/ID or at VGS. For the PMOS, VGS, VDS and VSB"
                    f" are VSG, VSD and VBS. Known quantities: {', '.join(gmid.QUANTITIES)}.")
    lookup.add_argument("--device", required=True, help="sg13_lv_nmos or sg13_lv_pmos")
    lookup.add_argument("--corner", required=True, help="MOS corner, such as tt")
    lookup.add_argument("--temp", required=True, help="temperature in C, a grid value")
    lookup.add_argument("--l", required=True, help="length in um, a grid value")
    lookup.add_argument("--vds", required=True, help="V")
    lookup.add_argument("--vsb", required=True, help="V")
    bias = lookup.add_mutually_exclusive_group(required=True)
    bias.add_argument("--gm-id", help="S/A, on the falling branch above the peak")
    bias.add_argument("--vgs", help="V")
    lookup.add_argument("--kit", default=gmid.DEFAULT_KIT, help=f"default {gmid.DEFAULT_KIT}")
    lookup.add_argument("--tables", default=gmid.DEFAULT_FOLDER, help=f"default {gmid.DEFAULT_FOLDER}")
    lookup.add_argument("quantities", nargs="+", metavar="QUANTITY")

    chains = commands.add_parser(
        "budget", help="cascaded gain, NF and IIP3 of the chains of a link budget",
        description="One line a cascaded figure of every chain: the value found, the file's cascaded value"
                    " and their difference.")
    chains.add_argument("--file", default=budget.DEFAULT_FILE, help=f"default {budget.DEFAULT_FILE}")

    stage = commands.add_parser(
        "buffer", help="input capacitance of the buffer device, formula against ngspice",
        description=f"The thesis example, then a {buffer.WIDTH_UM:g} um {buffer.kit.NMOS} at"
                    f" L = {buffer.LENGTH_UM:g} um: the formula with the kit's Cox against one ngspice"
                    " operating point. Capacitances in fF.")
    stage.add_argument("--corner", default="tt", help="MOS corner, default tt")
    stage.add_argument("--work", default=buffer.DEFAULT_WORK,
                       help=f"ngspice runs in WORK/CORNER, default {buffer.DEFAULT_WORK}")

    wires = commands.add_parser(
        "wiring", help="wire resistance from the input pins to the input devices, on the extracted netlist",
        description="One operating point of the extracted netlist at the test temperature and supply, trim word"
                    " 1000, each input pin held at 0 V through its own ammeter. For each pin the largest"
                    " V(finger)/I(pin) over every MOS finger with a drain or source on the pin's net is printed"
                    " in ohm. Exits 1 when a pin is above the block's limit.")
    wires.add_argument("--spec", default=DEFAULT_SPEC, help=f"default {DEFAULT_SPEC}")
    wires.add_argument("--netlist", default=DEFAULT_EXTRACTED, help=f"default {DEFAULT_EXTRACTED}")
    wires.add_argument("--corner", default="tt", help="a corner of the spec, default tt")
    wires.add_argument("--work", default=DEFAULT_WIRING_WORK,
                        help=f"ngspice runs in WORK/CORNER, default {DEFAULT_WIRING_WORK}")

    calibration = commands.add_parser(
        "calibrate", help="trim code of every corner at the test condition, and the calibration table",
        description="The trim bench at every corner at the test temperature and supply, on the extracted netlist"
                    " unless told otherwise. For each corner the smallest trim code whose replica current reaches"
                    " the spec's target is printed, then the table is written.")
    calibration.add_argument("--spec", default=DEFAULT_SPEC, help=f"default {DEFAULT_SPEC}")
    calibration.add_argument("--netlist", help=f"default {DEFAULT_EXTRACTED}")
    calibration.add_argument("--schematic", action="store_true", help=f"use {DEFAULT_NETLIST} instead")
    calibration.add_argument("--work", default=trim.DEFAULT_WORK,
                             help=f"ngspice runs in WORK/CORNER, default {trim.DEFAULT_WORK}")
    calibration.add_argument("--out", default=trim.DEFAULT_TABLE, help=f"default {trim.DEFAULT_TABLE}")
    calibration.add_argument("--jobs", type=int, help="corners run side by side, default the usable cores")

    decks = commands.add_parser(
        "benches", help="write the testbench decks",
        description="Every deck of benches/ with the supply, trim word, balun and loads of the spec, as OUT/NAME.sp.")
    decks.add_argument("--spec", default=DEFAULT_SPEC, help=f"default {DEFAULT_SPEC}")
    decks.add_argument("--out", default=DEFAULT_BENCHES, help=f"default {DEFAULT_BENCHES}")
    return parser


def _number(option, text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise FlugmidError(f"{option}: {text!r} is not a number")
    return value


def look_up(arguments):
    numbers = {}
    problems = []
    for option in ("temp", "l", "vds", "vsb", "gm_id", "vgs"):
        text = getattr(arguments, option)
        if text is None:
            continue
        try:
            numbers[option] = _number("--" + option.replace("_", "-"), text)
        except FlugmidError as error:
            problems += error.lines
    if problems:
        raise FlugmidError(*problems)

    values = gmid.lookup(arguments.quantities, arguments.device, arguments.corner, numbers["temp"], numbers["l"],
                         numbers["vds"], numbers["vsb"], gm_id=numbers.get("gm_id"), vgs=numbers.get("vgs"),
                         kit=arguments.kit, folder=arguments.tables)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def run(arguments):
    if arguments.command == "lookup":
        look_up(arguments)
        return
    if arguments.command == "budget":
        print("\n".join(budget.lines(arguments.file)))
        return
    if arguments.command == "buffer":
        print("\n".join(buffer.lines(arguments.corner, arguments.work)))
        return
    if arguments.command == "wiring":
        return wiring(arguments)
    if arguments.command == "calibrate":
        calibrate(arguments)
        return
    if arguments.command == "benches":
        for path in benches.build(spec.load(arguments.spec), arguments.out):
            print(f"{path}: written")
        return

    block_spec = spec.load(arguments.spec)
    block_sizes = sizes.load(arguments.sizes)
    sizes.match_spec(block_sizes, block_spec)

    if arguments.command == "check":
        print(f"{arguments.sizes}: {len(block_sizes.devices)} devices of {block_sizes.cell}"
              f" within the {block_sizes.kit.NAME} rules")
    elif arguments.command == "netlist":
        netlist.build(block_sizes, arguments.out, sizes_path=arguments.sizes, template=arguments.template)
        print(f"{arguments.out}: written")
    elif arguments.command == "predict":
        predict(arguments, block_spec, block_sizes)


def _block_module(cell, name, what):
    block = load_block(cell)
    try:
        return importlib.import_module(f"{block.__name__}.{name}")
    except ModuleNotFoundError as error:
        if error.name != f"{block.__name__}.{name}":
            raise
        raise FlugmidError(f"block {cell!r} has no {what}") from None


def wiring(arguments):
    block_spec = spec.load(arguments.spec)
    corners = {corner.name: corner for corner in block_spec.corners}
    if arguments.corner not in corners:
        raise FlugmidError(f"--corner: {arguments.corner!r} is not a corner of {arguments.spec}"
                           f" (known: {', '.join(corners)})")
    module = _block_module(block_spec.cell, "wiring", "wiring check")
    results = module.measure(arguments.netlist, corners[arguments.corner], block_spec.test_temp_c,
                             block_spec.test_vdd_v, block_spec.load_ff, arguments.work, block_spec)
    print(f"{block_spec.cell} input wiring at {arguments.corner}, {block_spec.test_temp_c:g} C and"
          f" {block_spec.test_vdd_v:g} V, extracted {arguments.netlist}")
    for line in module.lines(results):
        print(line)
    return 0 if all(result.passed for result in results) else 1


def calibrate(arguments):
    if arguments.jobs is not None and arguments.jobs < 1:
        raise FlugmidError(f"--jobs: {arguments.jobs} is not a whole number of 1 or more")
    if arguments.schematic and arguments.netlist is not None:
        raise FlugmidError("--schematic and --netlist: give one of the two")
    if arguments.schematic:
        path, hint = DEFAULT_NETLIST, "run make netlist"
    elif arguments.netlist is None:
        path, hint = DEFAULT_EXTRACTED, "run make netlist layout, then signoff extract signoff/osi_lna.toml osi_lna"
    else:
        path, hint = arguments.netlist, None
    block_spec = spec.load(arguments.spec)
    if not Path(path).is_file():
        raise FlugmidError(f"{path}: no such netlist" + (f"; {hint}" if hint else ""))
    results = trim.calibrate(block_spec, path, arguments.work, arguments.jobs)
    for result in results:
        print(trim.line(result))
    trim.write_table(results, path, block_spec, arguments.out)
    print(f"{arguments.out}: written")


def predict(arguments, block_spec, block_sizes):
    if arguments.jobs is not None and arguments.jobs < 1:
        raise FlugmidError(f"--jobs: {arguments.jobs} is not a whole number of 1 or more")
    module = _block_module(block_spec.cell, "predict", "predictions")
    comparisons, notes = module.predict(block_spec, block_sizes, arguments.netlist, tables=arguments.tables,
                                        work=arguments.work, jobs=arguments.jobs)
    print(f"{block_spec.cell} at {block_spec.test_temp_c:g} C and {block_spec.test_vdd_v:g} V, {module.FREQUENCY / 1e9:g} GHz,"
          f" schematic {arguments.netlist}")
    lines = verify.report(comparisons)
    table = len(comparisons) + 1
    for line in lines[:table] + notes + lines[table:]:
        print(line)


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        status = run(arguments)
    except FlugmidError as error:
        for line in error.lines:
            print(f"flugmid: {line}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"flugmid: {error}", file=sys.stderr)
        return 2
    return status or 0
