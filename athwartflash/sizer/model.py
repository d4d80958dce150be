"""Slice equations: bias, offset, gain in the window, release, settling and decision time."""

import math
from dataclasses import dataclass, field

from athwartflash.compiler.topology import NMOS, PMOS

# Reference ladders: the input common mode is their mean, 0.80 V (Design review R15)
VREFP = 1.00
VREFN = 0.60
SEGMENTS = 32
SEGMENT_OHM = 50.0
BUFFER_OHM = 50.0
CLOCK_TO_Q = 100e-12   # ri and rq flip-flops of the array's driver block
OVERDRIVE = 1e-3       # decision row
SLICES = 16
Y_LOAD = 5e-15         # what the decision bench hangs on y
SETTLE_STEP = 2e-12
RAMP_STEP = 10e-12
HORIZON = 5e-9         # a delay ramp that runs past this never releases within a period
CLOCK_EDGE = 50e-12    # the benches' clock transition


def tap(ladder, slice_index):
    """Tap voltage of ladder 'p' (rising from vrefn) or 'n' at slice k, unloaded."""
    fraction = (2 * slice_index - 1) / SEGMENTS
    return VREFN + fraction * (VREFP - VREFN) if ladder == "p" else VREFP - fraction * (VREFP - VREFN)


def tap_resistance(slice_index):
    """Thevenin resistance of ladder P at slice k, with the reference buffers' output resistance."""
    below = BUFFER_OHM + (2 * slice_index - 1) * SEGMENT_OHM
    above = BUFFER_OHM + (SEGMENTS - 2 * slice_index + 1) * SEGMENT_OHM
    return below * above / (below + above)


@dataclass(frozen=True)
class Mos:
    kind: str
    w: float   # um
    l: float   # um
    fingers: int = 1


@dataclass
class Slice:
    """The sizes that the equations need, in um, and the bias current of each tail in A."""
    devices: dict            # name -> Mos
    load_w: float
    load_l: float
    tail_current: float
    wiring: dict = field(default_factory=dict)
    well_area: float = 0.0       # um2 on each gate node
    well_perimeter: float = 0.0  # um

    def __getitem__(self, name):
        return self.devices[name]

    def wire(self, net):
        return self.wiring.get(net, 0.0)


class Equations:
    """Equations of one sized slice on one kit."""

    def __init__(self, kit, design):
        self.kit, self.s = kit, design

    # device pieces
    def per_um(self, name, quantity, condition, vgs, vds, vsb=0.0):
        device = self.s[name]
        return self.kit.look(quantity, device.kind, condition, device.l, vgs, vds, vsb)

    def total(self, name, quantity, condition, vgs, vds, vsb=0.0):
        return self.per_um(name, quantity, condition, vgs, vds, vsb) * self.s[name].w

    def junction(self, name, condition, reverse, terminal="drain"):
        device = self.s[name]
        return self.kit.junction(device.kind, condition, device.w, device.fingers, reverse, terminal)

    def overlap(self, name, condition):
        """Gate overlap of one side, a device whose gate sits on a rail."""
        device = self.s[name]
        return self.kit.look("cgdol", device.kind, condition, device.l, 0.0, 0.6) * device.w

    def gates(self, names, condition, vgs=None):
        """Gate capacitance of inverter or gate inputs, taken at half the supply."""
        level = condition.vdd / 2 if vgs is None else vgs
        return sum(self.total(name, "cgg_total", condition, level, condition.vdd / 2) for name in names)

    def saturated(self, name, condition, series=1):
        """Drive current of a switching device with its gate at the rail and half the supply across it."""
        return self.total(name, "ids", condition, condition.vdd, condition.vdd / 2) / series

    def stage(self, condition, load, driver, series=1):
        """Delay of one logic stage, half the swing over the driver's current."""
        return load * condition.vdd / 2 / self.saturated(driver, condition, series)

    # preamplifier bias
    def bias_gate(self, condition):
        """Gate of the bench's diode, which is the tails' size, at the bias current."""
        tail = self.s["tail_a"]
        key = ("bias", condition, tail.w, tail.l, self.s.tail_current)
        if key not in self.kit.memo:
            vgs = 0.5
            for _ in range(4):
                vgs = self.kit.gate_for(NMOS, condition, tail.l, vgs, 0.0, self.s.tail_current / tail.w)
            self.kit.memo[key] = vgs
        return self.kit.memo[key]

    def mirrored(self, name, condition, vds, kick=0.0):
        """Current of a device on the bias line, at its own drain voltage, with the bias kicked down by kick."""
        return self.total(name, "ids", condition, self.bias_gate(condition) - kick, vds)

    def bias_gm_id(self, condition):
        vgs = self.bias_gate(condition)
        return self.per_um("tail_a", "gm", condition, vgs, vgs) / self.per_um("tail_a", "ids", condition, vgs, vgs)

    def bias_kick(self, condition):
        """Drop of the bias line as the clock falls: its coupling to clk over everything on the line, the
        gates of both tails, the bench's diode of their size and the delay source."""
        vgs, vdd = self.bias_gate(condition), condition.vdd
        gates = 3 * self.total("tail_a", "cgg_total", condition, vgs, 0.3) + \
            self.total("delay_source", "cgg_total", condition, vgs, vdd / 2)
        coupling = self.s.wire("bias_clk")
        total = coupling + self.s.wire("bias") + gates
        diode = self.total("tail_a", "gm", condition, vgs, vgs)
        return coupling * vdd / total, total / diode

    def load_ohm(self, condition):
        return self.kit.rppd_ohm(condition, self.s.load_w, self.s.load_l)

    def pair(self, side, condition, gate, output):
        """Common source, tail current, and gm of one device of pair A or B."""
        device, tail = self.s[f"pre_{side}1"], f"tail_{side}"
        key = ("pair", condition, device, self.s[tail], self.s.tail_current, round(gate, 6), round(output, 6))
        if key not in self.kit.memo:
            self.kit.memo[key] = self._pair(side, condition, gate, output)
        return self.kit.memo[key]

    def _pair(self, side, condition, gate, output):
        device, tail = self.s[f"pre_{side}1"], f"tail_{side}"
        current = self.s.tail_current
        source = 0.2
        for _ in range(6):
            vgs = self.kit.gate_for(NMOS, condition, device.l, output - source, source, current / 2 / device.w)
            source = max(gate - vgs, 0.0)
            current = self.mirrored(tail, condition, source)
        vgs = gate - source
        gm = self.total(f"pre_{side}1", "gm", condition, vgs, output - source, source)
        return source, current, gm

    def preamp(self, condition, slice_index):
        """Bias of both pairs at the taps of slice k with the input at the threshold."""
        resistance = self.load_ohm(condition)
        output = condition.vdd - resistance * self.s.tail_current
        for _ in range(4):
            a = self.pair("a", condition, tap("p", slice_index), output)
            b = self.pair("b", condition, tap("n", slice_index), output)
            output = condition.vdd - resistance * (a[1] + b[1]) / 2
        return Preamp(output, resistance, a, b)

    # preamplifier output
    def latch_input_gate(self, condition, output):
        """The latch input's gate with the latch off: its tail floats a threshold below."""
        device = self.s["latch_in1"]
        threshold = self.kit.look("vth", NMOS, condition, device.l, 0.5, 0.6)
        return self.total("latch_in1", "cgg_total", condition, threshold, condition.vdd - output + threshold)

    def output_capacitance(self, condition, bias):
        out = bias.output
        c = self.kit.rppd_cap(condition, self.s.load_w, self.s.load_l)
        for side, (source, _, _) in (("a", bias.a), ("b", bias.b)):
            gate = tap("p" if side == "a" else "n", 1)
            c += self.total(f"pre_{side}1", "cgd_total", condition, gate - source, out - source, source)
            c += self.junction(f"pre_{side}1", condition, out)
        for name in ("equalizer_pn", "equalizer_pp"):
            c += self.junction(name, condition, condition.vdd - out) + self.overlap(name, condition)
        for name in ("equalizer_nn", "equalizer_np"):
            c += self.junction(name, condition, out) + self.overlap(name, condition)
        c += self.latch_input_gate(condition, out)
        return c + self.s.wire("pn")

    def gain(self, condition, bias, window):
        """Gain reached by the rising edge after the release, with the latch's kick counted."""
        if window <= 0:
            return 0.0
        capacitance = self.output_capacitance(condition, bias)
        gm = (bias.a[2] + bias.b[2]) / 2
        settled = gm * bias.resistance
        reached = settled * (1 - math.exp(-window / (bias.resistance * capacitance)))
        latch = self.latch(condition, bias.output)
        kick = capacitance / (capacitance + latch.cgd * latch.integration)
        return reached * kick

    # offset
    def offset(self, condition, slice_index, window):
        """Offset sigma referred to vinp - vinn, V, and its three parts."""
        bias = self.preamp(condition, slice_index)
        pairs = {}
        for side, (source, current, gm) in (("a", bias.a), ("b", bias.b)):
            device = self.s[f"pre_{side}1"]
            pairs[side] = (gm, self.kit.sigma_pair(NMOS, device.w, device.l, gm / (current / 2)))
        (gm_a, sigma_a), (gm_b, sigma_b) = pairs["a"], pairs["b"]
        # each pair sees half of the input, so each counts twice
        pair_term = 2 * math.hypot(gm_a * sigma_a, gm_b * sigma_b) / (gm_a + gm_b)

        # one load high by dR/R shows as its current times dR at the output
        load_current = (bias.a[1] + bias.b[1]) / 2
        spread = self.kit.rppd_sigma(self.s.load_w, self.s.load_l)
        load_term = 2 * load_current * math.sqrt(2) * spread / (gm_a + gm_b)

        latch = self.latch(condition, bias.output)
        gain = self.gain(condition, bias, window)
        latch_term = latch.sigma / gain if gain > 0 else math.inf
        return Offset(pair_term, load_term, latch_term, gain)

    # strongarm
    def latch(self, condition, output):
        """Operating point of the latch as it starts to integrate."""
        key = ("latch", condition, round(output, 4), *(self.s[name] for name in
                                                      ("latch_in1", "latch_tail", "regen_n1", "regen_p1")))
        cache = self.kit.memo
        if key in cache:
            return cache[key]
        vdd = condition.vdd
        low, high = 0.005, output - 0.05

        # settle the tail node where the tail carries both input devices
        def excess(node):
            inputs = 2 * self.total("latch_in1", "ids", condition, output - node, vdd - node, node)
            return inputs - self.total("latch_tail", "ids", condition, vdd, node)

        if excess(low) < 0:
            node = low
        else:
            for _ in range(24):
                middle = (low + high) / 2
                low, high = (middle, high) if excess(middle) > 0 else (low, middle)
            node = (low + high) / 2
        current = self.total("latch_tail", "ids", condition, vdd, node)
        vgs, vds = output - node, vdd - node
        gm = self.total("latch_in1", "gm", condition, vgs, vds, node)
        cgd = self.total("latch_in1", "cgd_total", condition, vgs, vds, node)
        threshold_n = self.kit.look("vth", NMOS, condition, self.s["regen_n1"].l, 0.5, 0.6, 0.6)
        threshold_p = self.kit.look("vth", PMOS, condition, self.s["regen_p1"].l, 0.5, 0.6)

        # mismatch of the input pair, and of the regeneration devices over the integration gain
        integration = threshold_n * gm / (current / 2)
        sizes = {name: self.s[name] for name in ("latch_in1", "latch_in2", "regen_n1", "regen_n2",
                                                   "regen_p1", "regen_p2")}
        sigma = {name: self.kit.sigma_device(size.kind, size.w, size.l) for name, size in sizes.items()}
        regeneration = math.hypot(*(sigma[name] for name in ("regen_n1", "regen_n2", "regen_p1", "regen_p2")))
        found = Latch(current, gm, cgd, threshold_n, threshold_p, integration,
                      math.hypot(sigma["latch_in1"], sigma["latch_in2"], regeneration / integration))
        cache[key] = found
        return found

    def latch_nodes(self, condition):
        """Capacitance of xn and of outn."""
        vdd = condition.vdd
        half = vdd / 2
        x = (self.junction("latch_in1", condition, half) + self.junction("regen_n1", condition, half, "source")
             + self.junction("reset_int1", condition, half) + self.overlap("latch_in1", condition)
             + self.total("regen_n1", "cgs_total", condition, half, half) + self.s.wire("xn"))
        out = (self.junction("regen_n1", condition, half) + self.junction("regen_p1", condition, half)
               + self.junction("reset_out1", condition, half)
               + self.gates(("regen_n2", "regen_p2", "iso1_n", "iso1_p"), condition)
               + self.overlap("regen_n1", condition) + self.overlap("regen_p1", condition)
               + self.overlap("reset_out1", condition) + self.s.wire("outn"))
        return x, out

    def regeneration(self, condition):
        """Gm of one side's cross-coupled inverter at its balance point, half the supply on every terminal."""
        half = condition.vdd / 2
        return sum(self.total(name, "gm", condition, half, half) for name in ("regen_n1", "regen_p1"))

    def logic(self, condition):
        """From outn at half the supply to y: isolation, buffer, nand latch, output swapper and driver."""
        half = condition.vdd / 2

        def both(load, n, p, series_n=1, series_p=1):
            return (self.stage(condition, load, n, series_n) + self.stage(condition, load, p, series_p)) / 2

        outn_b = (self.gates(("buf1_n", "buf1_p"), condition) + self.junction("iso1_n", condition, half)
                  + self.junction("iso1_p", condition, half) + self.s.wire("outn_b"))
        setn = (self.gates(("nand_q_na", "nand_q_pa"), condition) + self.junction("buf1_n", condition, half)
                + self.junction("buf1_p", condition, half) + self.s.wire("setn"))
        q = (self.gates(("nand_qb_nb", "nand_qb_pb"), condition) + self.junction("nand_q_na", condition, half)
             + self.junction("nand_q_pa", condition, half) + self.junction("nand_q_pb", condition, half)
             + self.junction("mux_q_n", condition, half) + self.junction("mux_q_p", condition, half)
             + self.s.wire("q"))
        mux = (self.gates(("out_n", "out_p"), condition) + sum(
            self.junction(name, condition, half) for name in ("mux_q_n", "mux_q_p", "mux_qb_n", "mux_qb_p"))
            + self.s.wire("mux"))
        y = Y_LOAD + self.junction("out_n", condition, half) + self.junction("out_p", condition, half) + self.s.wire("y")
        switch = self.mux_ohm(condition)
        return (both(outn_b, "iso1_n", "iso1_p") + both(setn, "buf1_n", "buf1_p")
                + both(q, "nand_q_na", "nand_q_pa", series_n=2) + math.log(2) * switch * mux
                + both(y, "out_n", "out_p"))

    def mux_ohm(self, condition):
        """The output swapper passes rails: a fall through the nmos at the low end, a rise through the pmos at
        the high end of the switch table, averaged."""
        widths = self.s["mux_q_n"].w, self.s["mux_q_p"].w
        low, high = 0.3, min(condition.vdd - 0.2, 1.0)
        return (self.kit.switch_ohm(condition, low, *widths) + self.kit.switch_ohm(condition, high, *widths)) / 2

    def decision(self, condition, slice_index, window, residue=0.0):
        """Time from the rising edge to y for an overdrive of 1 mV less the swapper's residue, s."""
        bias = self.preamp(condition, slice_index)
        latch = self.latch(condition, bias.output)
        gain = self.gain(condition, bias, window)
        if gain <= 0:
            return math.inf, None
        drive = gain * (OVERDRIVE - abs(residue))
        if drive <= 0:
            return math.inf, None
        x, out = self.latch_nodes(condition)
        half = latch.current / 2
        integrate = x * latch.threshold_n / half
        follow = (x + out) * latch.threshold_p / half
        start = latch.gm * drive * (integrate + follow) / (x + out)
        tau = out / self.regeneration(condition)
        regenerate = tau * max(math.log(condition.vdd / 2 / start), 0.0)
        logic = self.logic(condition)
        return integrate + follow + regenerate + logic, Decision(integrate, follow, regenerate, logic, gain, tau)

    # equalizer release
    def release(self, condition):
        """Time from the falling clock edge to the equalizer's release, s."""
        vdd, half = condition.vdd, condition.vdd / 2
        clkb = (self.gates(("delay_precharge", "delay_switch", "nand_eq_na", "nand_eq_pa"), condition)
                + self.junction("clk_inv_n", condition, half) + self.junction("clk_inv_p", condition, half)
                + self.s.wire("clkb"))
        delay = (self.junction("delay_precharge", condition, half) + self.junction("delay_switch", condition, half)
                 + self.gates(("delay_inv1_n", "delay_inv1_p"), condition) + self.s.wire("delay"))
        source = (self.junction("delay_switch", condition, half, "source")
                  + self.junction("delay_source", condition, half) + self.s.wire("delay_source"))
        delay_b = (self.gates(("delay_inv2_n", "delay_inv2_p"), condition) + self.junction("delay_inv1_n", condition, half)
                   + self.junction("delay_inv1_p", condition, half) + self.s.wire("delay_b"))
        delay_d = (self.gates(("nand_eq_nb", "nand_eq_pb"), condition) + self.junction("delay_inv2_n", condition, half)
                   + self.junction("delay_inv2_p", condition, half) + self.s.wire("delay_d"))
        eqb = (self.gates(("equalizer_pn", "equalizer_pp", "eq_inv_n", "eq_inv_p"), condition)
               + self.junction("nand_eq_na", condition, half) + self.junction("nand_eq_pa", condition, half)
               + self.junction("nand_eq_pb", condition, half) + self.s.wire("eqb"))

        # the delay node shares its charge with the source node, then the mirrored current takes it to half
        # the ramp runs on the kicked bias as the bench's diode pulls it back
        kick, settle = self.bias_kick(condition)
        shared = vdd * delay / (delay + source)
        charge = max(shared - half, 0.0) * (delay + source)
        ramp, current = 0.0, self.mirrored("delay_source", condition, half, kick)
        while charge > 0 and ramp < HORIZON:
            current = self.mirrored("delay_source", condition, half,
                                    kick * math.exp(-(ramp + RAMP_STEP / 2) / settle))
            charge -= current * RAMP_STEP
            ramp += RAMP_STEP
        slope = current / (delay + source)

        # each stage adds a sixth of its input's full-swing transition to its step delay
        total, transition = ramp, vdd / slope
        for load, driver in ((delay_b, "delay_inv1_p"), (delay_d, "delay_inv2_n"), (eqb, "nand_eq_pb")):
            step = self.stage(condition, load, driver)
            total += step + transition / 6
            transition = 2 * step
        return self.stage(condition, clkb, "clk_inv_p") + CLOCK_EDGE / 6 + total

    def swap(self, condition):
        """Time from the falling clock edge to the new pmos gate turning on: ri, nor, driver, nand."""
        half = condition.vdd / 2
        cn = (self.gates(("drive_cp_n", "drive_cp_p"), condition) + self.junction("nor_cn_na", condition, half)
              + self.junction("nor_cn_nb", condition, half) + self.junction("nor_cn_pb", condition, half)
              + self.s.wire("cn"))
        cp = (self.gates(("nand_dp_nb", "nand_dp_pb"), condition) + self.junction("drive_cp_n", condition, half)
              + self.junction("drive_cp_p", condition, half) + 4 * self.overlap("swap_a1_cross_p", condition)
              + self.s.wire("cp"))
        dp = (self.gates(("drive_dn_n", "drive_dn_p"), condition) + self.junction("nand_dp_na", condition, half)
              + self.junction("nand_dp_pa", condition, half) + self.junction("nand_dp_pb", condition, half)
              + 4 * self.overlap("swap_a1_direct_p", condition) + self.s.wire("dp"))
        return (CLOCK_TO_Q + self.stage(condition, cn, "nor_cn_na") + self.stage(condition, cp, "drive_cp_p")
                + self.stage(condition, dp, "nand_dp_na", series=2))

    # input swapper
    def gate_node(self, condition, level):
        """Capacitance of a gate node at level: the pair's gate, the nmos junctions, the pmos overlaps
        to their controls, the well and the wiring. The pmos junctions sit in the node's own well."""
        device = self.s["pre_a1"]
        c = self.kit.look("cgg_total", NMOS, condition, device.l, 0.45, 0.4, 0.15) * device.w
        c += self.junction("swap_a1_direct_n", condition, level) + self.junction("swap_a1_cross_n", condition, level)
        c += self.overlap("swap_a1_direct_p", condition) + self.overlap("swap_a1_cross_p", condition)
        c += self.overlap("swap_a1_direct_n", condition) + self.overlap("swap_a1_cross_n", condition)
        c += self.kit.well_cap(condition, self.s.well_area, self.s.well_perimeter, level)
        return c + self.s.wire("ga1")

    def residue(self, condition, slice_index=1):
        """Gate of pair A at slice k less its tap when the equalizer lets go, after it held the full-scale
        input in the cycle before, V."""
        final = tap("p", slice_index)
        voltage = VREFP
        start = self.swap(condition)
        end = self.release(condition)
        capacitance = self.gate_node(condition, final)
        wn, wp = self.s["swap_a1_direct_n"].w, self.s["swap_a1_direct_p"].w
        source = tap_resistance(slice_index)
        time = start
        while time < end:
            level = (voltage + final) / 2
            resistance = self.kit.switch_ohm(condition, level, wn, wp, own_well=True) + source
            step = min(SETTLE_STEP, end - time)
            voltage = final + (voltage - final) * math.exp(-step / (resistance * capacitance))
            time += step
        return voltage - final

    # common source recovery
    def recovery(self, condition, slice_index=1):
        """Time from the falling edge until pair A's common source recovers from the full-scale input.
        The falling gate carries its own gate-source charge along and the other device is off, so only
        the junctions, the off device's overlap and the wiring load the tail."""
        bias = self.preamp(condition, slice_index)
        source, current, gm = bias.a
        before = self.pair("a", condition, VREFP, bias.output)[0]
        fall = before - source
        c = self.s.wire("sa") + self.junction("tail_a", condition, source)
        for name in ("pre_a1", "pre_a2"):
            c += self.junction(name, condition, source, "source")
        c += self.overlap("pre_a2", condition)
        slew = c * max(fall, 0.0) / current
        return self.swap(condition) + slew + 3 * c / (2 * gm), source

    def tail_headroom(self, condition, slice_index=1):
        """Tail drain voltage less its saturation voltage at the lowest gate, V."""
        bias = self.preamp(condition, slice_index)
        source, current, _ = bias.a
        tail = self.s["tail_a"]
        ratio = self.kit.look("gm", NMOS, condition, tail.l, self.bias_gate(condition), source) / \
            self.kit.look("ids", NMOS, condition, tail.l, self.bias_gate(condition), source)
        return source - 2 / ratio

    # currents
    def static_current(self, condition, slice_index=1):
        bias = self.preamp(condition, slice_index)
        return bias.a[1] + bias.b[1]


@dataclass(frozen=True)
class Preamp:
    output: float
    resistance: float
    a: tuple  # source, tail current, gm of one device
    b: tuple


@dataclass(frozen=True)
class Latch:
    current: float
    gm: float
    cgd: float
    threshold_n: float
    threshold_p: float
    integration: float
    sigma: float


@dataclass(frozen=True)
class Offset:
    pairs: float
    loads: float
    latch: float
    gain: float

    @property
    def total(self):
        return math.hypot(self.pairs, self.loads, self.latch)


@dataclass(frozen=True)
class Decision:
    integrate: float
    follow: float
    regenerate: float
    logic: float
    gain: float
    tau: float
