"""Plots of the tables report."""

import argparse
import math
import sys
from pathlib import Path

import numpy

from athwartflash.tables.columns import TableError
from athwartflash.tables.lookup import load
from athwartflash.tables.mismatch import load_fit
from athwartflash.tables.sweep import DEVICES

# the specification's sign-off corners
CORNERS = (("tt", 27, "tt, 27 C"), ("ss", 125, "ss, 125 C"), ("ff", -40, "ff, -40 C"))
LENGTHS_UM = (0.13, 0.5)
BIAS = {"vds": 0.6, "vsb": 0.0}
STYLE = {"sg13_lv_nmos": "o", "sg13_lv_pmos": "s"}


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise TableError("the report plots need matplotlib (pip install -e .[doc])") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def gm_id_plot(root, out):
    """gm/ID against ID/W of both devices at the three sign-off corners."""
    plt = pyplot()
    figure, panels = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for panel, device in zip(panels, DEVICES):
        table = load(root, device)
        for (corner, temp, label), colour in zip(CORNERS, ("k", "tab:blue", "tab:red")):
            for length, line in zip(LENGTHS_UM, ("-", "--")):
                current = table.curve("id_w", corner, temp, length, **BIAS)
                ratio = table.curve("gm_id", corner, temp, length, **BIAS)
                shown = current > 1e-10
                panel.semilogx(current[shown], ratio[shown], line, color=colour, linewidth=1,
                               label=f"{label}, L {length:g} um")
        panel.set_title(f"{device}, |VDS| {BIAS['vds']:g} V, VSB 0")
        panel.set_xlabel("ID/W (A/um)")
        panel.grid(True, which="both", linewidth=0.3)
    panels[0].set_ylabel("gm/ID (1/V)")
    panels[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90, metadata={"Software": None})
    plt.close(figure)


def pelgrom_plot(fit, out):
    """Sigma of the pair difference against 1/sqrt(WL), with the fit through the origin."""
    plt = pyplot()
    figure, panels = plt.subplots(1, 2, figsize=(9, 3.6))
    for device in DEVICES:
        entry = fit[device]
        x = numpy.array([1 / math.sqrt(size["w_um"] * size["l_um"]) for size in entry["sizes"]])
        line = numpy.linspace(0, x.max() * 1.05, 20)
        for panel, key, coefficient, unit in ((panels[0], "sigma_dvt_mv", "a_vt_mv_um", "mV um"),
                                              (panels[1], "sigma_dbeta_pct", "a_beta_pct_um", "% um")):
            y = [size[key] for size in entry["sizes"]]
            points = panel.plot(x, y, STYLE[device], fillstyle="none", label=device)[0]
            panel.plot(line, entry[coefficient] * line, "-", color=points.get_color(), linewidth=1,
                       label=f"fit {entry[coefficient]:.2f} {unit}")
    panels[0].set_ylabel("sigma of delta Vth (mV)")
    panels[1].set_ylabel("sigma of delta beta / beta (%)")
    for panel in panels:
        panel.set_xlabel("1 / sqrt(W L) (1/um)")
        panel.set_xlim(left=0)
        panel.set_ylim(bottom=0)
        panel.grid(True, linewidth=0.3)
        panel.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90, metadata={"Software": None})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m athwartflash.tables.report")
    parser.add_argument("--root", default="build/tables")
    parser.add_argument("--out", default="doc/tables")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        gm_id_plot(args.root, out / "gm_id.png")
        print(f"report: wrote {out / 'gm_id.png'}")
        pelgrom_plot(load_fit(Path(args.root) / "pelgrom.json"), out / "pelgrom.png")
        print(f"report: wrote {out / 'pelgrom.png'}")
    except TableError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
