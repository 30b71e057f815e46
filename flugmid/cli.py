"""Command line of flugmid."""

import argparse
import sys

from flugmid import FlugmidError, netlist, sizes, spec

DEFAULT_SPEC = "specs/osi_lna.yaml"
DEFAULT_SIZES = "specs/osi_lna_sizes.yaml"
DEFAULT_NETLIST = "build/netlist/osi_lna.spice"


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
    return parser


def run(arguments):
    block_spec = spec.load(arguments.spec)
    block_sizes = sizes.load(arguments.sizes)
    sizes.match_spec(block_sizes, block_spec)

    if arguments.command == "check":
        print(f"{arguments.sizes}: {len(block_sizes.devices)} devices of {block_sizes.cell}"
              f" within the {block_sizes.kit.NAME} rules")
    elif arguments.command == "netlist":
        netlist.build(block_sizes, arguments.out, sizes_path=arguments.sizes, template=arguments.template)
        print(f"{arguments.out}: written")


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        run(arguments)
    except FlugmidError as error:
        for line in error.lines:
            print(f"flugmid: {line}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"flugmid: {error}", file=sys.stderr)
        return 2
    return 0
