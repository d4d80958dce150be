"""Sizing of the slice against the specification rows."""

import math
from dataclasses import dataclass

from athwartflash.compiler.topology import NMOS, PMOS, RPPD, slice_devices
from athwartflash.sizer import devices as geometry
from athwartflash.sizer.inputs import SizerError
from athwartflash.sizer.model import Equations, Mos, Slice, SLICES

# Design figures against the rows (Design review R12 and the budget of the architecture)
OFFSET_SHARE = 0.8        # offset sigma by hand at most 8 mV of the 10 mV row
DECISION_SHARE = {"tt": 0.8, "ss_hot": 0.8, "ff_cold": 0.8, "ss_cold": 1.0}
PREAMP_POWER_SHARE = 0.16  # sixteen preamplifiers' static power at tt, 0.4 mW of the 2.5 mW row
ARRAY_SLICES = 18          # sixteen slices and two dummies
RESIDUE = 0.2e-3           # swapper residue at the release, V
WINDOW = 0.55              # of the reset phase, left to the preamplifier after the release at tt
LOAD_DROP = 0.2            # across each load at tt, V
HEADROOM = 0.1             # tail drain above its saturation voltage at the cold crossing, V (R19)
LATCH_RATIOS = {"regen_n": 2 / 3, "regen_p": 1 / 2, "latch_tail": 4 / 3}
RPPD_W = 0.5
GRID = 0.005

# Search grids, um and A
CURRENTS = [step * 0.5e-6 for step in range(10, 41)]
PAIR_WIDTHS = [float(width) for width in range(2, 25)]
TAIL_WIDTHS = [float(width) for width in range(2, 25)]
SOURCE_WIDTHS = [float(width) for width in range(1, 65)]
SWITCH_WIDTHS = [float(width) for width in range(2, 25, 2)]
LATCH_WIDTHS = [float(width) for width in range(2, 17)]
EQUALIZER_WIDTHS = [0.5 * step for step in range(1, 17)]
MUX_WIDTHS = [0.5 * step for step in range(1, 9)]


def fingers_for(width, largest, even=False):
    """Fewest fingers of at most largest um, each on the 10 nm grid, and an even count if asked."""
    count = max(1, math.ceil(width / largest - 1e-9))
    while abs(round(width / count * 100) - width / count * 100) > 1e-6 or (even and count % 2):
        count += 1
    return count


PASSES = 12
OFFSET_SLICES = (1, 8)  # the taps of the offset rows, the lowest and the middle


class ShortOfPower(SizerError):
    """The preamplifier misses the offset figure within its power share; a wider latch may help."""


@dataclass
class Result:
    slice: Slice
    window: float
    predictions: dict
    notes: list
    pitch: float
    choice: dict


class Sizer:
    def __init__(self, kit, spec, drawing):
        self.kit, self.spec, self.drawing = kit, spec, drawing
        self.conditions = spec.conditions
        self.tt = spec.conditions["tt"]
        self.period = 1 / spec.f_clk
        self._slices, self._areas, self._wells = {}, {}, {}

    # slice assembly
    def mos(self, kind, width, length, largest=None, name=""):
        if largest is None:
            largest = self.drawing.pmos_finger_um if kind == PMOS else self.drawing.nmos_finger_um
        return Mos(kind, width, length, fingers_for(width, largest, name in self.drawing.even))

    def assemble(self, choice):
        key = tuple(sorted((name, value) for name, value in choice.items() if name != "reason"))
        if key not in self._slices:
            self._slices[key] = self._assemble(choice)
        return self._slices[key]

    def _assemble(self, choice):
        lengths = self.drawing.lengths
        devices = {name: Mos(NMOS if name.endswith(("_n", "_na", "_nb")) or name in ("delay_switch",) else PMOS,
                             width, lengths["switch_um"], fingers)
                   for name, (width, fingers) in self.drawing.fixed.items()}
        kinds = {device.name: device.kind for device in slice_devices()}
        devices = {name: Mos(kinds[name], mos.w, mos.l, mos.fingers) for name, mos in devices.items()}
        for side in ("a", "b"):
            for index in (1, 2):
                devices[f"pre_{side}{index}"] = self.mos(NMOS, choice["pair"], lengths["pair_um"],
                                                         self.drawing.pair_finger_um)
            devices[f"tail_{side}"] = self.mos(NMOS, choice["tail"], lengths["tail_um"], name=f"tail_{side}")
        devices["delay_source"] = self.mos(NMOS, choice["source"], lengths["delay_source_um"])
        for node in ("a1", "a2", "b1", "b2"):
            for path in ("direct", "cross"):
                devices[f"swap_{node}_{path}_n"] = self.mos(NMOS, self.drawing.switch_nmos_um, lengths["switch_um"])
                devices[f"swap_{node}_{path}_p"] = self.mos(PMOS, choice["switch"], lengths["switch_um"])
        latch = choice["latch"]
        for index in (1, 2):
            devices[f"latch_in{index}"] = self.mos(NMOS, latch, lengths["latch_um"])
            devices[f"regen_n{index}"] = self.mos(NMOS, self.snap(latch * LATCH_RATIOS["regen_n"]), lengths["latch_um"])
            devices[f"regen_p{index}"] = self.mos(PMOS, self.snap(latch * LATCH_RATIOS["regen_p"]), lengths["latch_um"])
        devices["latch_tail"] = self.mos(NMOS, self.snap(latch * LATCH_RATIOS["latch_tail"]), lengths["switch_um"],
                                         name="latch_tail")
        for name in ("equalizer_pn", "equalizer_pp"):
            devices[name] = self.mos(PMOS, choice["equalizer"], lengths["switch_um"])
        for name in ("equalizer_nn", "equalizer_np"):
            devices[name] = self.mos(NMOS, choice["equalizer"], lengths["switch_um"])
        for name in ("mux_q_n", "mux_q_p", "mux_qb_n", "mux_qb_p"):
            devices[name] = self.mos(NMOS if name.endswith("_n") else PMOS, choice["mux"], lengths["switch_um"])
        missing = set(kinds) - set(devices) - {name for name, kind in kinds.items() if kind == RPPD}
        if missing:
            raise SizerError(f"{self.drawing.path}: no size for {', '.join(sorted(missing))}")
        if choice["switch"] not in self._wells:
            self._wells[choice["switch"]] = geometry.well_geometry(devices)
        area, perimeter = self._wells[choice["switch"]]
        return Slice(devices, RPPD_W, choice["load"], choice["current"], dict(self.drawing.wiring), area, perimeter)

    @staticmethod
    def snap(width):
        return max(round(width * 10) / 10, 0.5)

    def load_length(self, current):
        """rppd model length whose drop at tt is LOAD_DROP."""
        target = LOAD_DROP / current
        length = self.kit.rppd_length(self.tt, RPPD_W, target)
        return round(round(length / GRID) * GRID, 3)

    # sizing passes
    def size(self):
        """Size in passes until nothing changes. The latch starts at the narrowest that meets the decision
        row and grows while the preamplifier cannot meet the offset figure within its power share."""
        choice = {"latch": LATCH_WIDTHS[0], "equalizer": 2.0, "mux": 1.0, "switch": 8.0, "source": 8.0,
                  "tail": 8.0, "pair": 6.0, "current": 10e-6, "load": 38.0}
        notes, floor, passes, seen = [], LATCH_WIDTHS[0], 0, []
        while passes < PASSES:
            before = dict(choice)
            notes.clear()
            try:
                self.size_preamplifier(choice, notes)
            except ShortOfPower as error:
                wider = [width for width in LATCH_WIDTHS if width > choice["latch"]]
                if not wider:
                    raise SizerError(str(error)) from None
                choice["latch"] = floor = wider[0]
                continue
            self.size_switch(choice, notes)
            self.size_latch(choice, floor)
            self.size_equalizer(choice)
            self.size_mux(choice)
            if choice == before:
                return self.finish(choice, notes)
            passes += 1

            # two passes that undo each other settle on the larger of each size
            if choice in seen:
                cycle = seen[seen.index(choice):]
                choice.update({key: max(state[key] for state in cycle) for key in choice})
                choice["load"] = self.load_length(choice["current"])
                notes.append(f"sizes alternated over {len(cycle)} passes; the larger of each is kept")
                return self.finish(choice, notes)
            seen.append(dict(choice))
        raise SizerError(f"the sizes did not settle in {PASSES} passes")

    def size_preamplifier(self, choice, notes):
        """The smallest tail current whose common source recovers before the release at every condition,
        with the narrowest pair that meets the offset figure in the window the release leaves. If none
        recovers within the preamplifiers' share of the power row, the hand-sized slice's current, or the
        largest inside the share below it, with the miss noted."""
        limit = self.spec.offset_mv * 1e-3 * OFFSET_SHARE
        power_limit = self.spec.power_mw * 1e-3 * PREAMP_POWER_SHARE
        last, reason = None, "no pair fits"
        for current in CURRENTS:
            trial = dict(choice, current=current, load=self.load_length(current))
            if not self.offset_pair(trial):
                reason = trial.get("reason", reason)
                continue
            equations = Equations(self.kit, self.assemble(trial))
            power = SLICES * equations.static_current(self.tt) * self.tt.vdd
            if power > power_limit:
                if last is None:
                    raise ShortOfPower(f"power: sixteen preamplifiers draw {power * 1e3:.3f} mW of static power "
                                     f"at tt, past {power_limit * 1e3:.3f} mW, the preamplifiers' share of the "
                                     f"{self.spec.power_mw:g} mW row")
                break
            if current <= self.drawing.hand_current + 1e-12:
                last = trial
            if all(equations.recovery(condition)[0] <= equations.release(condition)
                   for condition in self.conditions.values()):
                choice.update(trial)
                return
        if last is None:
            raise ShortOfPower(f"offset_sigma: no tail current and pair meet {limit * 1e3:.2f} mV within the "
                             f"area row ({reason})")
        choice.update(last)
        equations = Equations(self.kit, self.assemble(choice))
        late = [f"{name} {equations.recovery(condition)[0] * 1e9:.3f} ns against a release at "
                f"{equations.release(condition) * 1e9:.3f} ns" for name, condition in self.conditions.items()
                if equations.recovery(condition)[0] > equations.release(condition)]
        notes.append(f"miss: pair A's common source recovers after the release ({'; '.join(late)})")

    def offset_pair(self, trial):
        """The delay source that releases the equalizer WINDOW of the reset phase before the rising edge at
        tt, then the narrowest pair and its tail that meet the offset figure in that window; False if none."""
        limit = self.spec.offset_mv * 1e-3 * OFFSET_SHARE
        trial["tail"] = self.tail_width(trial)
        source = self.source_width(trial, self.period / 2 * (1 - WINDOW))
        if source is None:
            trial["reason"] = "no delay source releases the equalizer early enough"
            return False
        trial["source"] = source

        # the offset falls as the pair widens, so search the widths by halves
        def meets(width):
            trial["pair"] = width
            equations = Equations(self.kit, self.assemble(trial))
            window = self.period / 2 - equations.release(self.tt)
            return all(equations.offset(self.tt, index, window).total <= limit for index in OFFSET_SLICES)

        fitting = [width for width in PAIR_WIDTHS if self.area_fits(dict(trial, pair=width))]
        if not fitting:
            trial["reason"] = "no pair fits the area row"
            return False
        if not meets(fitting[-1]):
            trial["reason"] = f"the widest pair within the area row, {fitting[-1]:g} um, falls short"
            return False
        low, high = 0, len(fitting) - 1
        while low < high:
            middle = (low + high) // 2
            low, high = (low, middle) if meets(fitting[middle]) else (middle + 1, high)
        trial["pair"] = fitting[low]
        return True

    def tail_width(self, choice):
        """Narrowest tail that keeps HEADROOM above its saturation voltage at the lowest gate at the cold
        crossing."""
        cold = self.conditions["ss_cold"]
        for width in TAIL_WIDTHS:
            choice["tail"] = width
            if Equations(self.kit, self.assemble(choice)).tail_headroom(cold) >= HEADROOM:
                return width
        return TAIL_WIDTHS[-1]

    def source_width(self, choice, deadline):
        """Narrowest delay source whose release at tt comes by the deadline; a wider one releases sooner."""

        def early(width):
            choice["source"] = width
            return Equations(self.kit, self.assemble(choice)).release(self.tt) <= deadline

        if not early(SOURCE_WIDTHS[-1]):
            return None
        low, high = 0, len(SOURCE_WIDTHS) - 1
        while low < high:
            middle = (low + high) // 2
            low, high = (low, middle) if early(SOURCE_WIDTHS[middle]) else (middle + 1, high)
        return SOURCE_WIDTHS[low]

    def size_switch(self, choice, notes):
        """Narrowest swapper pmos whose residue at the release stays within RESIDUE at every condition;
        failing that, the hand-sized slice's width, with the miss noted."""
        for width in SWITCH_WIDTHS:
            choice["switch"] = width
            equations = Equations(self.kit, self.assemble(choice))
            if all(abs(equations.residue(condition)) <= RESIDUE for condition in self.conditions.values()):
                return
        choice["switch"] = self.drawing.hand_switch_um
        equations = Equations(self.kit, self.assemble(choice))
        worst = max(abs(equations.residue(condition)) for condition in self.conditions.values())
        notes.append(f"miss: no swapper up to {SWITCH_WIDTHS[-1]:g} um settles within {RESIDUE * 1e3:g} mV by "
                     f"the release; the hand-sized slice's {choice['switch']:g} um leaves {worst * 1e3:.2f} mV")

    def size_latch(self, choice, floor):
        """Narrowest latch from floor up that decides a settled 1 mV within its share of the row."""
        limit = self.spec.decision_ns * 1e-9
        for width in [width for width in LATCH_WIDTHS if width >= floor]:
            choice["latch"] = width
            equations = Equations(self.kit, self.assemble(choice))
            if all(self.decision(equations, name, settled=True)[0] <= limit * share
                   for name, share in DECISION_SHARE.items()):
                return
        raise SizerError(f"decision_time: no latch up to {LATCH_WIDTHS[-1]:g} um decides 1 mV within its "
                         f"share of the {self.spec.decision_ns:g} ns row")

    def decision(self, equations, name, slice_index=1, settled=False):
        """Decision time at 1 mV, less the swapper's residue unless settled."""
        condition = self.conditions[name]
        window = self.period / 2 - equations.release(condition)
        residue = 0.0 if settled else equations.residue(condition, slice_index)
        return equations.decision(condition, slice_index, window, residue)

    def size_equalizer(self, choice):
        """Narrowest halves that bring the largest output difference within the residue figure while the
        equalizer is on."""
        for width in EQUALIZER_WIDTHS:
            choice["equalizer"] = width
            equations = Equations(self.kit, self.assemble(choice))
            if all(self.equalized(equations, condition) for condition in self.conditions.values()):
                return
        raise SizerError("decision_time: no equalizer clears the previous cycle before its release")

    def equalized(self, equations, condition):
        bias = equations.preamp(condition, 1)
        capacitance = equations.output_capacitance(condition, bias)
        device = equations.s["equalizer_pn"]
        conductance = 2 * self.kit.look("gds", PMOS, condition, device.l, bias.output, 0.1) * device.w
        on = equations.release(condition) - equations.stage(condition, 1e-15, "clk_inv_p")
        # the largest difference the outputs carry is the whole drop of one load
        return math.log(LOAD_DROP / RESIDUE) * capacitance / conductance <= on

    def size_mux(self, choice):
        """Narrowest output swapper no slower than the nand latch stage that drives it."""
        for width in MUX_WIDTHS:
            choice["mux"] = width
            equations = Equations(self.kit, self.assemble(choice))
            tt = self.tt
            switch = equations.mux_ohm(tt)
            load = equations.gates(("out_n", "out_p"), tt) + 4 * equations.junction("mux_q_n", tt, tt.vdd / 2)
            if math.log(2) * switch * load <= equations.stage(tt, load, "nand_q_na", series=2):
                return
        choice["mux"] = MUX_WIDTHS[-1]

    def area_fits(self, choice):
        """Active footprint of the array's slices within the area row."""
        design = self.assemble(choice)
        if id(design) not in self._areas:
            footprint = sum(geometry.footprint(device) for device in design.devices.values())
            self._areas[id(design)] = footprint + 2 * geometry.rppd_footprint(design.load_w, design.load_l)
        return ARRAY_SLICES * self._areas[id(design)] <= self.spec.area_um2

    # predictions
    def finish(self, choice, notes):
        design = self.assemble(choice)
        window, predictions = self.predict(design)
        return Result(design, window, predictions, notes, self.drawing.pitch_um, dict(choice))

    def predict(self, design):
        """The window at tt and every predicted figure of a slice."""
        equations = Equations(self.kit, design)
        window = self.period / 2 - equations.release(self.tt)
        offset = {f"slice{index}": equations.offset(self.tt, index, window).total * 1e3 for index in OFFSET_SLICES}

        # a decision that the residue turns wrong has no time; JSON writes it as null
        decision = {name: self.decision(equations, name)[0] * 1e9 for name in self.conditions}
        decision = {name: value if math.isfinite(value) else None for name, value in decision.items()}
        settled = {name: self.decision(equations, name, settled=True)[0] * 1e9 for name in self.conditions}
        return window, {
            "offset_sigma_mv": offset,
            "decision_ns": decision,
            "decision_settled_ns": settled,
            "residue_mv": {"ss_cold": equations.residue(self.conditions["ss_cold"]) * 1e3},
            "static_ua": {name: equations.static_current(self.conditions[name]) * 1e6 for name in
                          ("tt", "ss_hot", "ff_cold")},
        }

    def from_design(self, sized):
        """The equations' view of a design file: its sizes with the drawing's wiring and wells."""
        devices, load = {}, None
        for name, size in sized.sizes.items():
            if size.kind == RPPD:
                load = load or (size.w, size.l)
                if (size.w, size.l) != load:
                    raise SizerError(f"{sized.path}: the two loads differ")
            else:
                devices[name] = Mos(size.kind, size.w, size.l, size.fingers)
        area, perimeter = geometry.well_geometry(devices)
        return Slice(devices, load[0], load[1], sized.tail_current_ua * 1e-6, dict(self.drawing.wiring), area,
                     perimeter)
