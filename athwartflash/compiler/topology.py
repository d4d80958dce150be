"""Slice circuit: devices and their nets."""

from dataclasses import dataclass

# Slice ports, in the order of the pin table
PORTS = ("vinp", "vinn", "refp", "refn", "clk", "ri", "bias", "rq", "y", "vdd", "vss")

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
RPPD = "rppd"

# Gate nodes of the preamplifier's pairs, each with the PMOS devices of its switches in a well of its own
GATES = ("ga1", "ga2", "gb1", "gb2")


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


def _mos(name, kind, d, g, s, b=None):
    return Device(name, kind, (d, g, s, b or ("vss" if kind == NMOS else "vdd")))


def _gate(name, a, b, gate_n, gate_p, well="vdd"):
    """Transmission gate between a and b."""
    return [_mos(name + "_n", NMOS, a, gate_n, b), _mos(name + "_p", PMOS, a, gate_p, b, well)]


def _inverter(name, a, y):
    return [_mos(name + "_n", NMOS, y, a, "vss"), _mos(name + "_p", PMOS, y, a, "vdd")]


def _nand(name, a, b, y, mid):
    # input a drives the upper nmos, b the lower one
    return [_mos(name + "_na", NMOS, y, a, mid), _mos(name + "_nb", NMOS, mid, b, "vss"),
            _mos(name + "_pa", PMOS, y, a, "vdd"), _mos(name + "_pb", PMOS, y, b, "vdd")]


def _nor(name, a, b, y, mid):
    # input a drives the upper pmos, b the lower one
    return [_mos(name + "_na", NMOS, y, a, "vss"), _mos(name + "_nb", NMOS, y, b, "vss"),
            _mos(name + "_pa", PMOS, mid, a, "vdd"), _mos(name + "_pb", PMOS, y, b, mid)]


def slice_devices():
    """Every device of flash_slice, in netlist order."""
    devices = []

    # input swapper: direct at ri = 1, crossed at ri = 0; each gate node's pmos sit in its own well
    devices += _gate("swap_a1_direct", "vinp", "ga1", "dn", "dp", "ga1")
    devices += _gate("swap_a2_direct", "refp", "ga2", "dn", "dp", "ga2")
    devices += _gate("swap_a1_cross", "refp", "ga1", "cn", "cp", "ga1")
    devices += _gate("swap_a2_cross", "vinp", "ga2", "cn", "cp", "ga2")
    devices += _gate("swap_b1_direct", "refn", "gb1", "dn", "dp", "gb1")
    devices += _gate("swap_b2_direct", "vinn", "gb2", "dn", "dp", "gb2")
    devices += _gate("swap_b1_cross", "vinn", "gb1", "cn", "cp", "gb1")
    devices += _gate("swap_b2_cross", "refn", "gb2", "cn", "cp", "gb2")

    # swapper controls that never overlap: a side turns on only once the other's last line is off
    devices += _nand("nand_dp", "ri", "cp", "dp", "nand_dp_mid")
    devices += _inverter("drive_dn", "dp", "dn")
    devices += _nor("nor_cn", "ri", "dn", "cn", "nor_cn_mid")
    devices += _inverter("drive_cp", "cn", "cp")

    # static preamplifier: two pairs with mirrored tails, summed on two rppd loads
    devices += [
        _mos("pre_a1", NMOS, "pn", "ga1", "sa"),
        _mos("pre_a2", NMOS, "pp", "ga2", "sa"),
        _mos("pre_b1", NMOS, "pn", "gb1", "sb"),
        _mos("pre_b2", NMOS, "pp", "gb2", "sb"),
        _mos("tail_a", NMOS, "sa", "bias", "vss"),
        _mos("tail_b", NMOS, "sb", "bias", "vss"),
        Device("load_n", RPPD, ("vdd", "pn", "vss")),
        Device("load_p", RPPD, ("vdd", "pp", "vss")),
        # each switch is two halves with drain and source exchanged, so both outputs carry the same
        # junctions; the nmos gate falls as the pmos gate rises, so their charges cancel on both outputs
        _mos("equalizer_pn", PMOS, "pn", "eqb", "pp"),
        _mos("equalizer_pp", PMOS, "pp", "eqb", "pn"),
        _mos("equalizer_nn", NMOS, "pn", "eq", "pp"),
        _mos("equalizer_np", NMOS, "pp", "eq", "pn"),
    ]

    # equalizer timing: x falls on a mirrored current from the falling edge, eqb rises as it trips
    devices += _inverter("clk_inv", "clk", "clkb")
    devices += [
        _mos("delay_precharge", PMOS, "delay", "clkb", "vdd"),
        _mos("delay_switch", NMOS, "delay", "clkb", "delay_source"),
        _mos("delay_source", NMOS, "delay_source", "bias", "vss"),
    ]
    devices += _inverter("delay_inv1", "delay", "delay_b")
    devices += _inverter("delay_inv2", "delay_b", "delay_d")
    devices += _nand("nand_eq", "clkb", "delay_d", "eqb", "nand_eq_mid")
    devices += _inverter("eq_inv", "eqb", "eq")

    # strongarm latch with one input pair
    devices += [
        _mos("latch_tail", NMOS, "tail", "clk", "vss"),
        _mos("latch_in1", NMOS, "xn", "pp", "tail"),
        _mos("latch_in2", NMOS, "xp", "pn", "tail"),
        _mos("regen_n1", NMOS, "outn", "outp", "xn"),
        _mos("regen_n2", NMOS, "outp", "outn", "xp"),
        _mos("regen_p1", PMOS, "outn", "outp", "vdd"),
        _mos("regen_p2", PMOS, "outp", "outn", "vdd"),
        _mos("reset_out1", PMOS, "outn", "clk", "vdd"),
        _mos("reset_out2", PMOS, "outp", "clk", "vdd"),
        _mos("reset_int1", PMOS, "xn", "clk", "vdd"),
        _mos("reset_int2", PMOS, "xp", "clk", "vdd"),
    ]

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

    # local complement of rq
    devices += _inverter("rq_inv", "rq", "rqb")
    return devices
