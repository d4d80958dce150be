"""Decision bench: deck writer and decision-time measurement."""

import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

from athwartflash.benches.command import bench_main
from athwartflash.benches.dut import BIAS_A, bias_lines, instance
from athwartflash.benches.ladder import NOMINAL, ladder_lines, midpoint, tap_node
from athwartflash.benches.waves import MeasureError, crossings, pwl, read_columns, step, value_at

PERIOD = 2.5e-9
EDGE = 50e-12
CLOCK_TO_Q = 100e-12  # ri and rq flip-flops in the array's driver block
FULL_SCALE = 0.4  # differential amplitude, half of 0.8 Vpp
OVERDRIVE = 1e-3
SOURCE_OHM = 300.0  # integrator output resistance
SOURCE_CAP = 200e-15  # input bus and integrator load at the slice input
WARMUP = 2
STEP = 5e-12
NO_DECISION_NS = 99.0
WAVES = "decision.txt"


@dataclass(frozen=True)
class Trial:
    overdrive: int  # +1 or -1: sign of the input less the threshold
    previous: int   # sign of the full-scale input of the cycle before
    r_before: int
    r_now: int
    edge: float     # nominal rising edge at which the slice decides

    @property
    def expected(self):
        return 1 if self.overdrive > 0 else 0

    def describe(self):
        return (f"overdrive {self.overdrive:+d} mV after {'+' if self.previous > 0 else '-'}FS, "
                f"r {self.r_before:+d} to {self.r_now:+d}")


def trials():
    """Every case once: both overdrive signs, both full-scale signs before, r held and r changed."""
    cases = itertools.product((1, -1), (1, -1), ((1, 1), (-1, -1), (1, -1), (-1, 1)))
    result = []
    for index, (overdrive, previous, (before, now)) in enumerate(cases):
        test_fall = (WARMUP + 2 * index + 1) * PERIOD
        result.append(Trial(overdrive, previous, before, now, test_fall + PERIOD / 2))
    return result


def stop_time():
    return trials()[-1].edge + PERIOD + PERIOD / 2


def _step(points, t, value):
    step(points, t, value, EDGE)


def clock_lines(r_in, r_out):
    """The clock and the ri and rq drives, from the 0/1 points of r_in and r_out."""
    return [
        "* clock, rising edges sample; ri and rq as the driver's flip-flops make them",
        f"vclk clk 0 pulse(0 {{vdd}} {PERIOD / 2 * 1e9:g}n {EDGE * 1e9:g}n {EDGE * 1e9:g}n "
        f"{(PERIOD / 2 - EDGE) * 1e9:g}n {PERIOD * 1e9:g}n)",
        f"vrin rin 0 pwl({pwl(r_in)})",
        f"vrout rout 0 pwl({pwl(r_out)})",
        "bri ri 0 v=v(rin)*v(vdd)",
        "brq rq 0 v=v(rout)*v(vdd)",
    ]


def deck(slice_index=1, measure_trial=None, segment=NOMINAL, shift=0.0, bias=BIAS_A):
    """The decision bench as ngspice text; the slice sits at the taps of slice_index."""
    pattern, select, r_in, r_out = [(0, -FULL_SCALE)], [(0, 0)], [(0, 0)], [(0, 0)]
    for trial in trials():
        prep_fall = trial.edge - PERIOD / 2 - PERIOD
        test_fall = prep_fall + PERIOD
        _step(pattern, prep_fall, trial.previous * FULL_SCALE)
        _step(select, prep_fall, 0)
        _step(pattern, test_fall, trial.overdrive * OVERDRIVE)
        _step(select, test_fall, 1)
        _step(r_in, prep_fall + CLOCK_TO_Q, 1 if trial.r_before > 0 else 0)
        _step(r_in, test_fall + CLOCK_TO_Q, 1 if trial.r_now > 0 else 0)
        _step(r_out, prep_fall + PERIOD / 2 + CLOCK_TO_Q, 1 if trial.r_before > 0 else 0)
        _step(r_out, trial.edge + CLOCK_TO_Q, 1 if trial.r_now > 0 else 0)

    tap_p, tap_n = tap_node("p", slice_index), tap_node("n", slice_index)
    lines = [
        f"* decision time of flash_slice at the taps of slice {slice_index}",
        "* written by athwartflash bench decision; edit the generator, not this file",
        "",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "",
        *ladder_lines(segment, shift),
        "",
        *clock_lines(r_in, r_out),
        "",
        "* input: full scale in the cycle before, threshold plus overdrive in the test cycle",
        "vthr thr 0 dc 0",
        f"vmid mid 0 dc {midpoint(shift):g}",
        f"vpattern pattern 0 pwl({pwl(pattern)})",
        f"vselect select 0 pwl({pwl(select)})",
        "bdiff diff 0 v=v(pattern)+v(select)*v(thr)",
        "binp vinp_src 0 v=v(mid)+v(diff)/2",
        "binn vinn_src 0 v=v(mid)-v(diff)/2",
        f"rsrcp vinp_src vinp {SOURCE_OHM:g}",
        f"rsrcn vinn_src vinn {SOURCE_OHM:g}",
        f"cinp vinp 0 {SOURCE_CAP * 1e15:g}f",
        f"cinn vinn 0 {SOURCE_CAP * 1e15:g}f",
        "",
        *bias_lines(current=bias),
        instance("dut", refp=tap_p, refn=tap_n),
        "cy y 0 5f",
        "",
        ".control",
        "set num_threads=1",
        "* thresholds come from the taps with the clock stopped",
        "op",
        f"let threshold = v({tap_p}) - v({tap_n})",
        "let midpoint = v(lp16)",
        "alter vthr dc = threshold",
        "alter vmid dc = midpoint",
        "echo bench threshold at slice taps $&threshold V, midpoint $&midpoint V",
        f"tran {STEP * 1e12:g}p {stop_time() * 1e9:.4f}n",
        f"wrdata {WAVES} v(clk) v(y) v(vdd)",
    ]
    if measure_trial is not None:
        trial = trials()[measure_trial]
        start, end = trial.edge - PERIOD / 4, trial.edge + PERIOD - 0.05e-9
        lines += [
            f"meas tran clock_edge when v(clk)=0.5*v(vdd) rise=1 from={start * 1e9:.4f}n to={end * 1e9:.4f}n",
            f"meas tran output_edge when v(y)=0.5*v(vdd) cross=last from={trial.edge * 1e9:.4f}n "
            f"to={(trial.edge + PERIOD) * 1e9:.4f}n",
            "let crosscheck_ns = (output_edge - clock_edge) * 1e9",
            "echo crosscheck $&crosscheck_ns",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# measurement
def read_waves(path):
    """Columns time, clk, y and vdd from ngspice wrdata output."""
    time, (clk, y, vdd) = read_columns(path, 3)
    return time, clk, y, vdd


def decision_time(time, clk, y, vdd, trial):
    """Decision time of one trial in ns, or NO_DECISION_NS if y is not right at the next edge."""
    supply = value_at(time, vdd, trial.edge)
    half = supply / 2
    edges = crossings(time, clk, half, trial.edge - PERIOD / 4, trial.edge + PERIOD / 4)
    edges = [t for t in edges if value_at(time, clk, t + EDGE) > half]
    if len(edges) != 1:
        raise MeasureError(f"no single rising clock edge near {trial.edge * 1e9:.3f} ns")
    start = edges[0]
    end = start + PERIOD
    level = value_at(time, y, end)
    if (level > half) != (trial.expected == 1):
        return NO_DECISION_NS
    moves = crossings(time, y, half, start, end)
    return (moves[-1] - start) * 1e9 if moves else 0.0


def measure(path):
    """Per-trial decision times and the worst one."""
    waves = read_waves(path)
    results = [(trial, decision_time(*waves, trial)) for trial in trials()]
    return results, max(value for _, value in results)


def post(folder):
    results, worst = measure(Path(folder) / WAVES)
    for trial, value in results:
        print(f"decision: {trial.describe()}: {value:.3f} ns")
    print(f"tdec_ns = {worst:.4f}")


def main(argv=None):
    return bench_main("decision", deck, post, argv)


if __name__ == "__main__":
    sys.exit(main())
