"""Hand sizing of the current and voltage references, derived in the reference manual (Reference, section Sizing)."""
import argparse
import csv
import math
import pathlib
from dataclasses import dataclass, field

from sizing.kits import SizingError, kit_figures

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
KELVIN = 273.15
ROOT = pathlib.Path(__file__).resolve().parents[1]

# the design's choices, the same on both kits
DESIGN = {
    "current": 40e-9,
    "ratio": 8,
    "vref": 1.0,
    "outputs": 2,
    "cascode_drop": 0.30,
    "degeneration_drop": 0.10,
    "temps": (-40.0, 27.0, 85.0),
    "branches": 3,
    "hold_current": 18e-9,
    "hold_input": 3.3,
    "hold_segments": 10,
    "r1_strips": 4,
}

# device sizes in um, as (w, l); the pair units, the mirror, the cascode bias and the start-up
SIZES = {
    "unit": (20.0, 4.0),
    "cascode": (5.0, 2.0),
    "mirror": (16.0, 6.0),
    "mirror_cascode": (10.0, 4.0),
    "bias": (0.5, 16.0),
    "sense": (8.0, 6.0),
    "inject_cascode": (0.42, 20.0),
    "inject_bias": (0.42, 14.0),
}

# SG13G2: pair units of four times the area and a mirror of twice its first area, for the mismatch share, which its
# start-up still carries up in time at ss_cold and the SKY130 start-up does not; a bias diode, and injectors, within
# the model's 10 um length
KIT_SIZES = {"sg13g2": {"unit": (40.0, 8.0), "mirror": (14.0, 4.2), "bias": (0.3, 10.0), "sense": (3.5, 3.0),
                        "inject_cascode": (0.3, 10.0), "inject_bias": (0.3, 5.0)}}


def sizes(kit):
    kit_figures(kit)
    return dict(SIZES, **KIT_SIZES.get(kit, {}))


def fingers(kit, width):
    """gate fingers of a device of this total width, each within the model's stated width"""
    widest = kit_figures(kit)["finger"]
    return max(1, math.ceil(round(width / widest, 6)))


LIMITS = {"n": (0.5, 3.0), "temp": (-273.15, 200.0)}


def thermal_voltage(temp_c):
    if not LIMITS["temp"][0] < temp_c <= LIMITS["temp"][1]:
        raise SizingError(f"temp = {temp_c} C is outside {LIMITS['temp'][0]} C (exclusive) to {LIMITS['temp'][1]} C")
    return BOLTZMANN_OVER_CHARGE * (temp_c + KELVIN)


def _check_pair(n, ratio):
    low, high = LIMITS["n"]
    if not low <= n <= high:
        raise SizingError(f"n = {n} is outside the slope factor range {low} to {high}")
    if not ratio > 1:
        raise SizingError(f"ratio = {ratio} must be above 1, else the pair carries no current")


def pair_voltage(n, temp_c, ratio):
    """the drop n V_T ln(Q) across the reference resistor"""
    _check_pair(n, ratio)
    return n * thermal_voltage(temp_c) * math.log(ratio)


def reference_current(n, temp_c, ratio, resistance):
    """I = n V_T ln(Q) / R"""
    if not resistance > 0:
        raise SizingError(f"resistance = {resistance} ohm must be above 0")
    return pair_voltage(n, temp_c, ratio) / resistance


def slope_factor(voltage, temp_c, ratio):
    """n from a measured pair voltage"""
    if not ratio > 1:
        raise SizingError(f"ratio = {ratio} must be above 1, else the pair carries no current")
    if not voltage > 0:
        raise SizingError(f"pair voltage = {voltage} V must be above 0")
    return voltage / (thermal_voltage(temp_c) * math.log(ratio))


def reference_voltage(current, veb, r4, r5):
    """vref = R4 / (R4 + R5) (V_EB + I R5)"""
    if not (r4 > 0 and r5 > 0):
        raise SizingError(f"r4 = {r4} ohm and r5 = {r5} ohm must both be above 0")
    return r4 / (r4 + r5) * (veb + current * r5)


@dataclass
class Figures:
    """the device characterisation of one kit: pair voltage, emitter-base voltage and the gate-source voltage of
    each MOS diode against current"""
    kit: str
    pair: dict = field(default_factory=dict)
    emitter: dict = field(default_factory=dict)
    gate: dict = field(default_factory=dict)

    @staticmethod
    def _interpolate(points, current, what):
        points = sorted(points)
        if not points[0][0] <= current <= points[-1][0]:
            raise SizingError(f"{what}: {current:.3g} A is outside the characterised {points[0][0]:.3g} "
                              f"to {points[-1][0]:.3g} A")
        for (i0, v0), (i1, v1) in zip(points, points[1:]):
            if i0 <= current <= i1:
                share = math.log(current / i0) / math.log(i1 / i0)
                return v0 + share * (v1 - v0)
        raise SizingError(f"{what}: no interval holds {current:.3g} A")

    def pair_voltage(self, process, temp_c, current):
        key = (process, float(temp_c))
        if key not in self.pair:
            raise SizingError(f"{self.kit}: no pair voltage at {process}, {temp_c} C")
        return self._interpolate(self.pair[key], current, f"pair voltage at {process}, {temp_c} C")

    def emitter_base(self, corner, temp_c, current):
        key = (corner, float(temp_c))
        if key not in self.emitter:
            raise SizingError(f"{self.kit}: no emitter-base voltage at {corner}, {temp_c} C")
        return self._interpolate(self.emitter[key], current, f"emitter-base voltage at {corner}, {temp_c} C")

    def gate_source(self, device, size, process, temp_c, current):
        """V_GS of the diode-connected nmos or pmos of size (w, l)"""
        w, l = size
        key = (device, (float(w), float(l)), process, float(temp_c))
        what = f"{device} {w:g}/{l:g} gate-source voltage at {process}, {temp_c} C"
        if key not in self.gate:
            raise SizingError(f"{self.kit}: no {what}")
        return self._interpolate(self.gate[key], current, what)

    def gate_slope(self, device, size, temp_c, current):
        """the slope factor of the diode at tt around current, (V_GS(2 I) - V_GS(I / 2)) / (V_T ln 4)"""
        rise = (self.gate_source(device, size, "tt", temp_c, 2 * current)
                - self.gate_source(device, size, "tt", temp_c, current / 2))
        return rise / (thermal_voltage(temp_c) * math.log(4))


def read_figures(kit, path=None):
    figures_of_kit = kit_figures(kit)
    path = pathlib.Path(path or ROOT / "studies" / "devices" / f"{kit}.csv")
    if not path.exists():
        raise SizingError(f"{path} is missing: run the device characterisation first")
    figures = Figures(kit)
    unit = sizes(kit)["unit"]
    with open(path) as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        for number, row in enumerate(rows, start=2):
            try:
                quantity = row["quantity"]
                device = row["device"]
                temp = float(row["temp"])
                current = float(row["current_a"])
                volts = float(row["volts"])
                size_of_row = (float(row["w"]), float(row["l"])) if quantity != "veb" else None
            except (KeyError, TypeError, ValueError) as error:
                raise SizingError(f"{path}:{number}: unreadable row ({error})") from None
            if quantity == "pair_vr" and figures_of_kit["nmos"] in device and size_of_row == unit:
                figures.pair.setdefault((row["process"], temp), []).append((current, volts))
            elif quantity == "veb" and figures_of_kit["pnp"] in device:
                corner = row.get("hbt") or row["process"]
                points = figures.emitter.setdefault((corner, temp), [])
                if (current, volts) not in points:
                    points.append((current, volts))
            elif quantity == "vgs":
                for kind in ("nmos", "pmos"):
                    if figures_of_kit[kind] in device:
                        figures.gate.setdefault((kind, size_of_row, row["process"], temp), []).append((current, volts))
    if not figures.pair or not figures.emitter:
        raise SizingError(f"{path} holds no pair voltage or no emitter-base voltage of the design's devices")
    return figures


def hold_resistance(kit, current=None, input_v=None):
    """the start-up's hold resistor at its typical value, for at most current at input_v in its lowest case: the
    low-resistance corner at the end of the temperature range where the kit's card puts it lowest"""
    current = DESIGN["hold_current"] if current is None else current
    input_v = DESIGN["hold_input"] if input_v is None else input_v
    if not current > 0:
        raise SizingError(f"hold current = {current} A must be above 0")
    if not input_v > 0:
        raise SizingError(f"hold input = {input_v} V must be above 0")
    resistor = kit_figures(kit)["resistor"]
    cold, _, hot = DESIGN["temps"]
    return input_v / current / resistor.lowest((cold, hot))


def hold_current(kit, resistance, input_v, sheet, temp_c):
    """the current that the hold resistor carries with the start-up node at input_v, at a sheet and temperature"""
    if not resistance > 0:
        raise SizingError(f"hold resistance = {resistance} ohm must be above 0")
    resistor = kit_figures(kit)["resistor"]
    return input_v / (resistance * sheet / resistor.sheet * resistor.at(temp_c, card=True))


@dataclass
class Sizing:
    kit: str
    n: float
    r1: float
    r4: float
    r5: float
    current: float
    ptat_share: float
    corners: dict
    lengths: dict
    outputs: int
    hold: float
    design: dict = field(default_factory=dict)


def _emitter(figures, corner, temp, vref, r5):
    """the emitter-base voltage at its own current (vref - V_EB) / R5, by fixed-point iteration"""
    veb = figures.emitter_base(corner, temp, DESIGN["current"])
    for _ in range(20):
        veb = figures.emitter_base(corner, temp, (vref - veb) / r5)
    return veb


def size(kit, figures=None, design=None):
    design = dict(DESIGN, **(design or {}))
    figures = figures or read_figures(kit)
    resistor = kit_figures(kit)["resistor"]
    ratio, current, target, outputs = design["ratio"], design["current"], design["vref"], design["outputs"]
    cold, typical, hot = design["temps"]

    n = slope_factor(figures.pair_voltage("tt", typical, current), typical, ratio)
    r1 = pair_voltage(n, typical, ratio) / current

    # pair voltage at a temperature, at the current that it then drives through R1
    def ptat(process, temp, sheet=resistor.sheet):
        scale = sheet / resistor.sheet * resistor.at(temp) / resistor.at(typical)
        amps = current
        for _ in range(10):
            amps = figures.pair_voltage(process, temp, amps) / (r1 * scale)
        return figures.pair_voltage(process, temp, amps), amps, scale

    # gain of the PTAT term, k R5 / R1, for equal vref at the cold and hot ends
    gain = 10.0
    for _ in range(30):
        ends = []
        for temp in (cold, hot):
            vr, _, scale = ptat("tt", temp)
            ends.append((vr, _emitter(figures, _hbt(kit, "tt"), temp, target, gain * r1 / outputs * scale)))
        (vr_cold, veb_cold), (vr_hot, veb_hot) = ends
        gain = (veb_cold - veb_hot) / (vr_hot - vr_cold)
    r5 = gain * r1 / outputs
    vr_typical, _, _ = ptat("tt", typical)
    bracket = _emitter(figures, _hbt(kit, "tt"), typical, target, r5) + gain * vr_typical
    share = target / bracket
    r4 = r5 * share / (1 - share)

    # the locked corners by hand: R5 / R1 holds, the sheet and temperature move the currents
    corners = {}
    for name, process, temp, sheet in _corner_list(kit):
        vr, amps, scale = ptat(process, temp, sheet)
        veb = _emitter(figures, _hbt(kit, process), temp, target, r5 * scale)
        vref = reference_voltage(outputs * amps, veb, r4 * scale, r5 * scale)
        corners[name] = {"vref": vref, "current": amps,
                         "iq": (design["branches"] + outputs) * amps, "veb": veb, "pair": vr}

    ohms = {"r1": r1, "r4": r4, "r5": r5, "rc": design["cascode_drop"] / current,
            "rs": design["degeneration_drop"] / current}
    strips = design["r1_strips"]
    if not (isinstance(strips, int) and strips >= 1):
        raise SizingError(f"r1 strips = {strips} must be a whole number of at least 1")
    ohms["r1"] = r1 * strips
    lengths = {name: resistor.length(value) for name, value in ohms.items()}
    segments = design["hold_segments"]
    if not (isinstance(segments, int) and segments >= 1):
        raise SizingError(f"hold segments = {segments} must be a whole number of at least 1")
    hold = hold_resistance(kit, design["hold_current"], design["hold_input"])
    lengths["hold"] = resistor.length(hold / segments)
    return Sizing(kit, n, r1, r4, r5, current, share * gain * vr_typical / target, corners, lengths, outputs, hold,
                  design)


def _hbt(kit, process):
    if kit == "sg13g2":
        return {"tt": "typ", "ss": "wcs", "ff": "bcs"}[process]
    return process


def _corner_list(kit):
    resistor = kit_figures(kit)["resistor"]
    low, high = sorted(resistor.corners.values())
    return [
        ("tt", "tt", 27.0, resistor.sheet),
        ("ss_hot", "ss", 85.0, high),
        ("ff_cold", "ff", -40.0, low),
        ("ss_cold", "ss", -40.0, high),
        ("ff_hot", "ff", 85.0, low),
    ]


def locked_corner(kit, name):
    """(process, temp, sheet) of a locked corner"""
    corners = {corner: (process, temp, sheet) for corner, process, temp, sheet in _corner_list(kit)}
    if name not in corners:
        raise SizingError(f"corner = {name!r} is not a locked corner (known: {', '.join(corners)})")
    return corners[name]


# the groups of the mismatch spread, by the terms of vref_sigma
SPREAD_GROUPS = {
    "pair units": ("MNA", "MNB"),
    "PMOS mirror": ("MPA", "MPB", "MPO"),
    "source resistors": ("RSA", "RSB", "RSO"),
    "R1": ("R1",),
    "R4 and R5": ("R4", "R5"),
}


@dataclass
class Spread:
    """the first-order mismatch spread of vref: each term, each group and the total, as sigmas in V"""
    kit: str
    terms: dict
    groups: dict
    total: float

    def largest(self):
        return max(self.groups, key=self.groups.get)


def mismatch_figures(kit):
    figures = kit_figures(kit)
    if "mismatch" not in figures:
        raise SizingError(f"kit = {kit!r} has no mismatch figures")
    missing = [kind for kind in ("nmos", "pmos", "resistor") if kind not in figures["mismatch"]]
    if missing:
        raise SizingError(f"kit = {kit!r} has no mismatch figure for {', '.join(missing)}")
    return figures["mismatch"]


def matching(constant, w, l, what):
    """the sigma of one device, constant / sqrt(w l), w and l in um"""
    if not (w > 0 and l > 0):
        raise SizingError(f"{what}: w = {w} um and l = {l} um must both be above 0")
    return constant / math.sqrt(w * l)


def vref_sigma(kit, sizing=None, figures=None):
    """the mismatch spread of vref by hand, to first order in weak inversion at tt, 27 C and the design current.
    The PNP, the NMOS and PMOS cascodes and the start-up are left out, each below 0.1 mV in the mismatch study"""
    constants = mismatch_figures(kit)
    figures = figures or read_figures(kit)
    sizing = sizing or size(kit, figures)
    design = sizing.design or DESIGN
    resistor = kit_figures(kit)["resistor"]
    chosen = sizes(kit)
    ratio, outputs, current = design["ratio"], sizing.outputs, sizing.current
    typical = design["temps"][1]
    thermal = thermal_voltage(typical)
    ptat = sizing.ptat_share * design["vref"]
    terms = {}

    # pair units: a gate offset moves V_R by n_eff / n_n of itself
    unit = matching(constants["nmos"], *chosen["unit"], "unit")
    gain = ptat / (sizing.r1 * current) * sizing.n / figures.gate_slope("nmos", chosen["unit"], typical, current)
    terms["MNA"] = gain * unit
    terms["MNB"] = gain * unit / math.sqrt(ratio)

    # mirror, as relative current errors. x takes the body at the source, but it sits at vin, where the source
    # resistor works through gms, about 1.3 gm on SKY130 and 1.5 gm on SG13G2, so this leans to the PMOS
    slope = figures.gate_slope("pmos", chosen["mirror"], typical, current)
    x = design["degeneration_drop"] / (slope * thermal)
    threshold = matching(constants["pmos"], *chosen["mirror"], "mirror") / (slope * thermal * (1 + x))
    source = matching(constants["resistor"], resistor.width, sizing.lengths["rs"], "rs") * x / (1 + x)

    # MPB and MPA move V_R; MPO and RSO are the k outputs together, each PTAT / k
    routes = {"A": ptat / math.log(ratio), "B": ptat * (1 + 1 / math.log(ratio)),
              "O": ptat / outputs * math.sqrt(outputs)}
    for side, route in routes.items():
        terms[f"MP{side}"] = route * threshold
        terms[f"RS{side}"] = route * source

    # R1 in parallel strips
    strip = matching(constants["resistor"], resistor.width, sizing.lengths["r1"], "r1")
    terms["R1"] = ptat * strip / math.sqrt(design["r1_strips"])

    # R4 and R5, by the slope of vref in the log of each
    veb = _emitter(figures, _hbt(kit, "tt"), typical, design["vref"], sizing.r5)

    def vref_at(scale4, scale5):
        return reference_voltage(outputs * current, veb, sizing.r4 * scale4, sizing.r5 * scale5)

    step = 1e-4
    up, down = math.exp(step), math.exp(-step)
    slopes = {"r4": (vref_at(up, 1) - vref_at(down, 1)) / (2 * step),
              "r5": (vref_at(1, up) - vref_at(1, down)) / (2 * step)}
    for key, value in slopes.items():
        terms[key.upper()] = abs(value) * matching(constants["resistor"], resistor.width, sizing.lengths[key], key)

    groups = {group: math.sqrt(sum(terms[name] ** 2 for name in names)) for group, names in SPREAD_GROUPS.items()}
    return Spread(kit, terms, groups, math.sqrt(sum(value ** 2 for value in groups.values())))


def table(sizing):
    """the generated device table that the schematic and the layout read"""
    figures = kit_figures(sizing.kit)
    resistor = figures["resistor"]
    chosen = sizes(sizing.kit)
    lines = [
        f"# generated by sizing/reference.py from studies/devices/{sizing.kit}.csv; do not edit",
        f"kit = \"{sizing.kit}\"",
        f"ratio = {DESIGN['ratio']}",
        f"outputs = {sizing.outputs}",
        f"current = {sizing.current:.4g}",
        f"n = {sizing.n:.4f}",
        "",
    ]
    devices = [
        ("unit", figures["nmos"], chosen["unit"]),
        ("cascode", figures["nmos"], chosen["cascode"]),
        ("mirror", figures["pmos"], chosen["mirror"]),
        ("mirror_cascode", figures["pmos"], chosen["mirror_cascode"]),
        ("bias", figures["pmos"], chosen["bias"]),
        ("sense", figures["pmos"], chosen["sense"]),
        ("inject_cascode", figures["pmos"], chosen["inject_cascode"]),
        ("inject_bias", figures["pmos"], chosen["inject_bias"]),
    ]
    for name, device, (w, l) in devices:
        lines += [f"[{name}]", f"device = \"{device}\"", f"w = {w}", f"l = {l}", ""]
    for name in ("r1", "rc", "rs", "r4", "r5", "hold"):
        length = _grid(sizing.lengths[name])
        lines += [f"[{name}]", f"device = \"{resistor.device}\"", f"w = {resistor.width}", f"l = {length}",
                  f"ohms = {resistor.resistance(length):.0f}"]
        if name == "hold":
            lines += [f"segments = {DESIGN['hold_segments']}"]
        if name == "r1":
            lines += [f"strips = {sizing.design['r1_strips']}"]
        lines += [""]
    lines += ["[pnp]", f"device = \"{figures['pnp']}\"", ""]
    return "\n".join(lines)


def _grid(length):
    return round(length * 200) / 200


def report(sizing, spread=None):
    lines = [f"{sizing.kit}: n = {sizing.n:.3f}, R1 = {sizing.r1 / 1e6:.3f} Mohm, R4 = {sizing.r4 / 1e6:.2f} Mohm, "
             f"R5 = {sizing.r5 / 1e6:.2f} Mohm, PTAT share {sizing.ptat_share:.3f}, "
             f"hold {sizing.hold / 1e6:.1f} Mohm in {DESIGN['hold_segments']}"]
    for name, corner in sizing.corners.items():
        lines.append(f"  {name:8} vref {corner['vref']:.4f} V  I {corner['current'] * 1e9:.1f} nA  "
                     f"iq {corner['iq'] * 1e6:.3f} uA  V_EB {corner['veb']:.4f} V  V_R {corner['pair'] * 1e3:.2f} mV")
    if spread:
        largest = spread.largest()
        lines.append(f"  mismatch at tt by hand: sigma(vref) {spread.total * 1e3:.2f} mV, largest {largest} "
                     f"{spread.groups[largest] * 1e3:.2f} mV")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="size the references from the device characterisation")
    parser.add_argument("kit")
    parser.add_argument("--table", help="write the device table here")
    arguments = parser.parse_args()
    figures = read_figures(arguments.kit)
    sizing = size(arguments.kit, figures)
    if arguments.table:
        pathlib.Path(arguments.table).write_text(table(sizing))
    print(report(sizing, vref_sigma(arguments.kit, sizing, figures)))


if __name__ == "__main__":
    main()
