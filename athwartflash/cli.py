"""Command line of the athwartflash tools."""

import argparse
import sys

from athwartflash.compiler.design import DesignError, load
from athwartflash.compiler.compact import FLOORPLAN, LayoutError
from athwartflash.kit import KitError


def _netlist(args):
    from athwartflash.compiler.netlist import write_slice
    out = write_slice(load(args.design), args.out)
    print(f"netlist: wrote {out}")


def _draw(args):
    from athwartflash.compiler.compact import write_slice_gds
    out = write_slice_gds(load(args.design), args.out, args.floorplan)
    print(f"draw: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="athwartflash", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the slice subcircuit")
    netlist.add_argument("--design", default="designs/flash_slice.toml")
    netlist.add_argument("--out", default="build/flash_slice.spice")
    netlist.set_defaults(run=_netlist)

    draw = commands.add_parser("draw", help="draw the slice into GDS")
    draw.add_argument("--design", default="designs/flash_slice.toml")
    draw.add_argument("--floorplan", default=FLOORPLAN)
    draw.add_argument("--out", default="build/gds/flash_slice.gds")
    draw.set_defaults(run=_draw)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (DesignError, KitError, LayoutError) as error:
        print(f"athwartflash: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
