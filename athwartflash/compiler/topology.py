"""Slice circuit: devices and their nets."""

from dataclasses import dataclass

# Slice ports, in the order of the pin table
PORTS = ("vinp", "vinn", "refp", "refn", "clk", "ri", "rq", "y", "vdd", "vss")

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
RPPD = "rppd"


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    nets: tuple  # (d, g, s, b) for MOS, (plus, minus, bulk) for rppd

    @property
    def terminals(self):
        if self.kind == RPPD:
            return dict(zip(("plus", "minus", "bulk"), self.nets))
        return dict(zip(("d", "g", "s", "b"), self.nets))


def _mos(name, kind, d, g, s):
    return Device(name, kind, (d, g, s, "vss" if kind == NMOS else "vdd"))


def _gate(name, a, b, gate_n, gate_p):
    """Transmission gate between a and b."""
    return [_mos(name + "_n", NMOS, a, gate_n, b), _mos(name + "_p", PMOS, a, gate_p, b)]


def _inverter(name, a, y):
    return [_mos(name + "_n", NMOS, y, a, "vss"), _mos(name + "_p", PMOS, y, a, "vdd")]


def _nand(name, a, b, y, mid):
    # input a drives the upper nmos, b the lower one
    return [_mos(name + "_na", NMOS, y, a, mid), _mos(name + "_nb", NMOS, mid, b, "vss"),
            _mos(name + "_pa", PMOS, y, a, "vdd"), _mos(name + "_pb", PMOS, y, b, "vdd")]


def slice_devices():
    """Every device of flash_slice, in netlist order."""
    devices = []

    # input filters: equal RC on both sides of each pair
    for pin in ("vinp", "vinn", "refp", "refn"):
        devices.append(Device(f"filter_{pin}_r", RPPD, (pin, pin + "_f", "vss")))
        devices.append(Device(f"filter_{pin}_c", NMOS, ("vss", pin + "_f", "vss", "vss")))

    # input swapper, direct at ri = 1 and crossed at ri = 0
    devices += _gate("swap_a1_direct", "vinp_f", "ga1", "ri", "rib")
    devices += _gate("swap_a2_direct", "refp_f", "ga2", "ri", "rib")
    devices += _gate("swap_a1_cross", "refp_f", "ga1", "rib", "ri")
    devices += _gate("swap_a2_cross", "vinp_f", "ga2", "rib", "ri")
    devices += _gate("swap_b1_direct", "refn_f", "gb1", "ri", "rib")
    devices += _gate("swap_b2_direct", "vinn_f", "gb2", "ri", "rib")
    devices += _gate("swap_b1_cross", "vinn_f", "gb1", "rib", "ri")
    devices += _gate("swap_b2_cross", "refn_f", "gb2", "rib", "ri")

    # strongarm with two input pairs and separate tails
    devices += [
        _mos("tail_a", NMOS, "tail_a", "clk", "vss"),
        _mos("tail_b", NMOS, "tail_b", "clk", "vss"),
        _mos("in_a1", NMOS, "xn", "ga1", "tail_a"),
        _mos("in_a2", NMOS, "xp", "ga2", "tail_a"),
        _mos("in_b1", NMOS, "xn", "gb1", "tail_b"),
        _mos("in_b2", NMOS, "xp", "gb2", "tail_b"),
        _mos("regen_n1", NMOS, "outn", "outp", "xn"),
        _mos("regen_n2", NMOS, "outp", "outn", "xp"),
        _mos("regen_p1", PMOS, "outn", "outp", "vdd"),
        _mos("regen_p2", PMOS, "outp", "outn", "vdd"),
        _mos("reset_out1", PMOS, "outn", "clk", "vdd"),
        _mos("reset_out2", PMOS, "outp", "clk", "vdd"),
        _mos("reset_int1", PMOS, "xn", "clk", "vdd"),
        _mos("reset_int2", PMOS, "xp", "clk", "vdd"),
    ]

    # tail precharge, so the reset phase starts every pair from the same state
    devices += [_mos("precharge_a", PMOS, "tail_a", "clk", "vdd"),
                _mos("precharge_b", PMOS, "tail_b", "clk", "vdd")]

    # isolation and buffer inverters, so the latch state never loads the strongarm
    devices += _inverter("iso1", "outn", "outn_b")
    devices += _inverter("iso2", "outp", "outp_b")
    devices += _inverter("buf1", "outn_b", "setn")
    devices += _inverter("buf2", "outp_b", "resetn")

    # nand sr latch, q = 1 for a positive decision
    devices += _nand("nand_q", "setn", "qb", "q", "latch_q")
    devices += _nand("nand_qb", "resetn", "q", "qb", "latch_qb")

    # output swapper: mux = qb at rq = 1 and q at rq = 0, y = not mux
    devices += _gate("mux_qb", "qb", "mux", "rq", "rqb")
    devices += _gate("mux_q", "q", "mux", "rqb", "rq")
    devices += _inverter("out", "mux", "y")

    # local complements of ri and rq
    devices += _inverter("ri_inv", "ri", "rib")
    devices += _inverter("rq_inv", "rq", "rqb")
    return devices
