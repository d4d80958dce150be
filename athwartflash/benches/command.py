"""Command line shared by the slice benches."""

import argparse
import os
import sys
from pathlib import Path

from athwartflash.benches.waves import MeasureError


def bench_main(name, deck, post, argv=None):
    """Write a bench's deck for one slice, or measure a run folder with its post script."""
    parser = argparse.ArgumentParser(prog=f"python3 -m athwartflash.benches.{name}")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("deck", help="write the bench")
    write.add_argument("--slice", type=int, default=1)
    write.add_argument("--out", default=f"benches/{name}.sp")
    read = commands.add_parser("post", help="print the bench's figures from a run folder")
    read.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    if args.command == "deck":
        if not 1 <= args.slice <= 16:
            parser.error("--slice must be 1 to 16")
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(deck(args.slice))
        print(f"{name}: wrote {args.out}")
        return 0
    try:
        post(args.dir)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
