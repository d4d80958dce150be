"""Threshold bench: deck writer and threshold measurement."""

import sys
from dataclasses import dataclass
from pathlib import Path

from athwartflash.benches.command import bench_main
from athwartflash.benches.dut import BIAS_A, bias_lines, instance
from athwartflash.benches.decision import CLOCK_TO_Q, EDGE, PERIOD, SOURCE_CAP, SOURCE_OHM, clock_lines
from athwartflash.benches.ladder import NOMINAL, TAP_CAP_F, midpoint, thevenin
from athwartflash.benches.waves import MeasureError, pwl, read_columns, step, value_at

WARMUP = 2
CM_OFFSET = 1e-3  # input common mode against vmid, both signs
FIRST_STEP = 32e-3
BISECTION_STEPS = 9
WINDOW = 64e-3  # a bisection that finds no crossing prints this edge
RAMP_START = -1e-3
RAMP_STEP = 0.25e-3
RAMP_STEPS = 12
NO_CROSSING_MV = 99.0
ACC_CAP = 1e-12
UPDATE_LEAD = 150e-12  # the accumulator moves this long before the next rising edge
UPDATE_WIDTH = 80e-12
UPDATE_RAMP = 10e-12
READ_LEAD = 100e-12
MAX_STEP = 50e-12
WAVES = "threshold.txt"


@dataclass(frozen=True)
class Search:
    key: str
    r: int
    cm: int  # sign of the common-mode offset

    def describe(self):
        return f"r {self.r:+d}, common mode {self.cm * CM_OFFSET * 1e3:+g} mV"


SEARCHES = (Search("pp", 1, 1), Search("pm", 1, -1), Search("np", -1, 1), Search("nm", -1, -1))
BY_KEY = {search.key: search for search in SEARCHES}


@dataclass(frozen=True)
class Slot:
    """One rising edge of the bench: which search it serves and what follows the decision."""
    edge: int
    search: Search | None
    stage: str  # warmup, bisection or ramp
    r: int
    cm: int
    update: float = 0.0  # step after the decision, signed by it
    offset: float = 0.0  # fixed move after the decision

    @property
    def time(self):
        return PERIOD / 2 + self.edge * PERIOD


def schedule():
    """Every rising edge of the bench in order."""
    slots = []

    def add(search, stage, update=0.0, offset=0.0, r=None, cm=None):
        slots.append(Slot(len(slots), search, stage, search.r if search else r, search.cm if search else cm,
                          update, offset))

    # warmup with r toggling and the input at the taps
    for index in range(WARMUP):
        add(None, "warmup", r=1 if index % 2 == 0 else -1, cm=1)

    # static bisections, r held, the two common modes interleaved
    for r in (1, -1):
        pair = [search for search in SEARCHES if search.r == r]
        for index in range(BISECTION_STEPS):
            last = index == BISECTION_STEPS - 1
            for search in pair:
                add(search, "bisection", FIRST_STEP / 2 ** index, RAMP_START if last else 0.0)

    # slow ramps from 1 mV below each result, r toggling every cycle
    order = [BY_KEY["pp"], BY_KEY["np"], BY_KEY["pm"], BY_KEY["nm"]]
    for index in range(RAMP_STEPS):
        for search in order:
            add(search, "ramp", RAMP_STEP if index < RAMP_STEPS - 1 else 0.0)
    return slots


def stop_time():
    return schedule()[-1].time + PERIOD + READ_LEAD


def _window(points, start, height):
    points += [(start, 0.0), (start + UPDATE_RAMP, height), (start + UPDATE_RAMP + UPDATE_WIDTH, height),
               (start + 2 * UPDATE_RAMP + UPDATE_WIDTH, 0.0)]


def tap_lines(slice_index=1, segment=NOMINAL, shift=0.0):
    """Both taps of a slice through the ladder's Thevenin resistance, with the tap capacitance."""
    tap_p, tap_n = thevenin("p", slice_index, segment, shift), thevenin("n", slice_index, segment, shift)
    return [
        f"vtapp tapp_src 0 {tap_p[0]:.6f}",
        f"rtapp tapp_src tapp {tap_p[1]:.3f}",
        f"ctapp tapp 0 {TAP_CAP_F * 1e15:g}f",
        f"vtapn tapn_src 0 {tap_n[0]:.6f}",
        f"rtapn tapn_src tapn {tap_n[1]:.3f}",
        f"ctapn tapn 0 {TAP_CAP_F * 1e15:g}f",
    ]


def deck(slice_index=1, segment=NOMINAL, shift=0.0, bias=BIAS_A):
    """The threshold bench as ngspice text; the slice sits at the taps of slice_index."""
    slots = schedule()
    r_in, r_out, cm = [(0, 1)], [(0, 1)], [(0, 1)]
    select = {search.key: [(0, 0)] for search in SEARCHES}
    update = {search.key: [(0, 0)] for search in SEARCHES}
    offset = {search.key: [(0, 0)] for search in SEARCHES}
    for slot in slots:
        applied = slot.time - PERIOD / 2
        step(r_in, applied + CLOCK_TO_Q, 1 if slot.r > 0 else 0, EDGE)
        step(r_out, slot.time + CLOCK_TO_Q, 1 if slot.r > 0 else 0, EDGE)
        step(cm, applied, slot.cm, EDGE)
        for search in SEARCHES:
            step(select[search.key], applied, 1 if slot.search == search else 0, EDGE)
        if slot.search is None:
            continue
        start = slot.time + PERIOD - UPDATE_LEAD
        if slot.update:
            _window(update[slot.search.key], start, slot.update)
        if slot.offset:
            _window(offset[slot.search.key], start, slot.offset)

    gain = ACC_CAP / (UPDATE_WIDTH + UPDATE_RAMP)
    sense = "tanh(50*(v(y)-0.5*v(vdd)))"
    lines = [
        f"* threshold pair of flash_slice at the taps of slice {slice_index}",
        "* written by athwartflash bench threshold; edit the generator, not this file",
        "",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "",
        "* taps through the ladder's Thevenin resistance, with the tap capacitance",
        *tap_lines(slice_index, segment, shift),
        "",
        *clock_lines(r_in, r_out),
        "",
        "* searches: each accumulator steps after its own decision, down when y is high",
    ]
    for search in SEARCHES:
        key = search.key
        lines += [
            f"vsel_{key} sel_{key} 0 pwl({pwl(select[key])})",
            f"vupd_{key} upd_{key} 0 pwl({pwl(update[key])})",
            f"vofs_{key} ofs_{key} 0 pwl({pwl(offset[key])})",
            f"cacc_{key} acc_{key} 0 {ACC_CAP * 1e12:g}p",
            f"racc_{key} acc_{key} 0 1e15",
            f"bacc_{key} 0 acc_{key} i={gain:.6g}*(v(ofs_{key})-v(upd_{key})*{sense})",
        ]
    applied = "+".join(f"v(sel_{search.key})*v(acc_{search.key})" for search in SEARCHES)
    lines += [
        "",
        "* input around the tap difference, common mode 1 mV above or below vmid",
        "vthr thr 0 dc 0",
        f"vcm cm 0 pwl({pwl(cm)})",
        f"bdiff diff 0 v=v(thr)+{applied}",
        f"binp vinp_src 0 v={midpoint(shift):g}+{CM_OFFSET:g}*v(cm)+v(diff)/2",
        f"binn vinn_src 0 v={midpoint(shift):g}+{CM_OFFSET:g}*v(cm)-v(diff)/2",
        f"rsrcp vinp_src vinp {SOURCE_OHM:g}",
        f"rsrcn vinn_src vinn {SOURCE_OHM:g}",
        f"cinp vinp 0 {SOURCE_CAP * 1e15:g}f",
        f"cinn vinn 0 {SOURCE_CAP * 1e15:g}f",
        "",
        *bias_lines(current=bias),
        instance("dut", refp="tapp", refn="tapn"),
        "cy y 0 5f",
        "",
        ".control",
        "set num_threads=1",
        "* the tap difference with the clock stopped",
        "op",
        "let threshold = v(tapp) - v(tapn)",
        "alter vthr dc = threshold",
        "echo bench tap difference $&threshold V",
        f"tran 10p {stop_time() * 1e9:.4f}n 0 {MAX_STEP * 1e12:g}p",
        f"wrdata {WAVES} v(clk) v(y) v(vdd) v(diff) v(thr)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# measurement
def read_waves(path):
    """Columns time, clk, y, vdd, diff and thr from ngspice wrdata output."""
    time, vectors = read_columns(path, 5)
    return (time, *vectors)


def decisions(time, clk, y, vdd, diff, thr):
    """Input less the tap difference, and the decision, at each edge of a search."""
    found = []
    for slot in schedule():
        if slot.search is None:
            continue
        supply = value_at(time, vdd, slot.time)
        if not value_at(time, clk, slot.time - EDGE) < supply / 2 < value_at(time, clk, slot.time + 2 * EDGE):
            raise MeasureError(f"no rising clock edge at {slot.time * 1e9:.3f} ns")
        applied = value_at(time, diff, slot.time) - value_at(time, thr, slot.time)
        high = value_at(time, y, slot.time + PERIOD - READ_LEAD) > supply / 2
        found.append((slot, applied, high))
    return found


def bracket(points):
    """Threshold from (input, decision) pairs: the middle of the highest low and the lowest high."""
    lows = [x for x, high in points if not high]
    highs = [x for x, high in points if high]
    if not highs:
        return WINDOW
    if not lows:
        return -WINDOW
    return (max(lows) + min(highs)) / 2


def ramp_crossing(points):
    """Mean of the midpoints where the decision changes along a ramp, or None."""
    middles = [(a[0] + b[0]) / 2 for a, b in zip(points, points[1:]) if a[1] != b[1]]
    return sum(middles) / len(middles) if middles else None


@dataclass
class Thresholds:
    static: dict   # search key to threshold less the tap difference, V
    ramp: dict     # search key to threshold under r toggling, V, or None

    def mean(self, cm):
        plus, minus = (self.ramp[key] for key in (("pp", "np") if cm > 0 else ("pm", "nm")))
        if plus is None or minus is None:
            return None
        return (plus + minus) / 2

    @property
    def vos_mv(self):
        return self.static["pp"] * 1e3

    @property
    def dem_mean_mv(self):
        """The mean of larger magnitude over both common modes, with its sign."""
        means = [self.mean(1), self.mean(-1)]
        if any(value is None for value in means):
            return NO_CROSSING_MV
        return max(means, key=abs) * 1e3


def measure(path):
    found = decisions(*read_waves(path))
    static, ramp = {}, {}
    for search in SEARCHES:
        mine = [(slot, x, high) for slot, x, high in found if slot.search == search]
        static[search.key] = bracket([(x, high) for slot, x, high in mine if slot.stage == "bisection"])
        ramp[search.key] = ramp_crossing([(x, high) for slot, x, high in mine if slot.stage == "ramp"])
    return Thresholds(static, ramp)


def report(result):
    for search in SEARCHES:
        static, ramp = result.static[search.key], result.ramp[search.key]
        static_text = f"{static * 1e3:.4f} mV" + (" (window edge)" if abs(static) >= WINDOW else "")
        ramp_text = "no crossing" if ramp is None else f"{ramp * 1e3:.4f} mV"
        print(f"threshold: {search.describe()}: r held {static_text}, r toggling {ramp_text}")
    for cm in (1, -1):
        mean = result.mean(cm)
        text = "no crossing" if mean is None else f"{mean * 1e3:.4f} mV"
        print(f"threshold: DEM mean at common mode {cm * CM_OFFSET * 1e3:+g} mV: {text}")
    print(f"vos_mv = {result.vos_mv:.4f}")
    print(f"dem_mean_mv = {result.dem_mean_mv:.4f}")


def post(folder):
    report(measure(Path(folder) / WAVES))


def main(argv=None):
    return bench_main("threshold", deck, post, argv)


if __name__ == "__main__":
    sys.exit(main())
