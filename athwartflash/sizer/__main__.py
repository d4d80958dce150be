"""Size the slice from the specification and the tables."""

import argparse
import json
import sys
import time
from pathlib import Path

from athwartflash.compiler.design import DesignError, load
from athwartflash.compiler.topology import RPPD, slice_devices
from athwartflash.sizer.devices import Kit
from athwartflash.sizer.inputs import SizerError, read_drawing, read_spec
from athwartflash.sizer.size import Sizer

GENERATOR = "python3 -m athwartflash.sizer"
GROUPS = (
    ("input swapper", "swap_"),
    ("swapper controls", ("nand_dp", "drive_dn", "nor_cn", "drive_cp")),
    ("preamplifier", ("pre_", "tail_", "load_", "equalizer_")),
    ("equalizer timing", ("clk_inv", "delay_", "nand_eq", "eq_inv")),
    ("strongarm", ("latch_", "regen_", "reset_")),
    ("isolation and latch buffers", ("iso", "buf")),
    ("nand latch", "nand_q"),
    ("output swapper and driver", ("mux_", "out_")),
    ("rq complement", "rq_inv"),
)


def design_text(result, sources):
    """designs/flash_slice.toml as the sizer writes it, in the circuit's own device order."""
    design = result.slice
    lines = [f"# Written by {GENERATOR} from {', '.join(sources)}; edit those, not this file.",
             'kit = "ihp-sg13g2"', 'cell = "flash_slice"', f"pitch_um = {result.pitch:g}",
             f"tail_current_ua = {design.tail_current * 1e6:g}"]
    group = None
    for device in slice_devices():
        heading = next(title for title, prefix in GROUPS if device.name.startswith(prefix))
        if heading != group:
            lines += ["", f"# {heading}"]
            group = heading
        lines.append(f"[devices.{device.name}]")
        lines.append(f'type = "{device.kind}"')
        if device.kind == RPPD:
            lines += [f"w_um = {design.load_w:g}", f"l_um = {design.load_l:g}"]
        else:
            size = design[device.name]
            lines += [f"w_um = {size.w:g}", f"l_um = {size.l:g}", f"fingers = {size.fingers}"]
    return "\n".join(lines) + "\n"


def report(result):
    print(f"sizer: tail current {result.slice.tail_current * 1e6:g} uA a pair, window {result.window * 1e9:.3f} ns "
          f"at tt")
    report_figures(result.predictions)
    for note in result.notes:
        print(f"sizer: {note}")


def report_figures(predictions):
    print("sizer: offset sigma " + ", ".join(f"{where} {value:.2f} mV" for where, value in
                                              predictions["offset_sigma_mv"].items()))
    print("sizer: decision time at slice 1 " + ", ".join(
        f"{name} {'wrong' if value is None else f'{value:.3f} ns'}" for name, value in predictions["decision_ns"].items()))
    print("sizer: decision time of a settled input " + ", ".join(
        f"{name} {value:.3f} ns" for name, value in predictions["decision_settled_ns"].items()))
    print(f"sizer: swapper residue at the release, ss_cold {predictions['residue_mv']['ss_cold']:.3f} mV")
    print("sizer: static current of one slice " + ", ".join(f"{name} {value:.2f} uA" for name, value in
                                                              predictions["static_ua"].items()))


def predict(sizer, path, out):
    """Write the predicted figures of a design file."""
    design = load(path)
    window, predictions = sizer.predict(sizer.from_design(design))
    print(f"sizer: predictions for {path}, window {window * 1e9:.3f} ns at tt")
    report_figures(predictions)
    write_predictions(out, path, predictions)
    print(f"sizer: wrote {out}")
    return 0


def write_predictions(out, design, predictions):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"generator": GENERATOR, "design": str(design), **predictions}, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--limits", default="signoff/flash17.limits.toml")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--drawing", default="designs/slice_drawing.toml")
    parser.add_argument("--out", default="designs/flash_slice_sized.toml", help="the sizer's slice")
    parser.add_argument("--predictions", default="build/sizer/proposal.json")
    parser.add_argument("--design", help="predict the figures of this design file instead of sizing")
    parser.add_argument("--bench", action="store_true", help="print the time that sizing from the tables takes")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        spec = read_spec(args.limits)
        drawing = read_drawing(args.drawing)
        kit = Kit(args.tables)
        sizer = Sizer(kit, spec, drawing)
        if args.design:
            return predict(sizer, args.design, args.predictions)
        result = sizer.size()
    except (SizerError, DesignError) as error:
        print(f"sizer: {error}", file=sys.stderr)
        print("sizer: nothing written", file=sys.stderr)
        return 1
    elapsed = time.monotonic() - started
    report(result)

    # write the design and the predictions only once every row is sized
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(design_text(result, (args.limits, args.tables, args.drawing)))
    write_predictions(args.predictions, out, result.predictions)
    print(f"sizer: wrote {out} and {args.predictions}")
    if args.bench:
        print(f"sizer: sized from the tables in {elapsed:.2f} s, limit 5 s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
