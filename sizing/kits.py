import math
from dataclasses import dataclass


class SizingError(ValueError):
    pass


def positive(name, value, unit):
    """value, or SizingError where it is not a finite number above 0"""
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise SizingError(f"{name} = {value} {unit} must be above 0")
    return value


@dataclass(frozen=True)
class Resistor:
    """a poly resistor as its kit's model computes it: body over the effective width, plus two heads"""
    device: str
    width: float
    sheet: float
    width_loss: float
    length_loss: float
    narrow: float
    narrow_below: float
    head: float
    head_offset: float
    head_per_width: bool
    tc1: float
    tc2: float
    tnom: float
    corners: dict
    card_tc1: float = None
    card_tc2: float = None

    def effective_width(self):
        return self.width - self.width_loss - self.narrow * max(self.narrow_below - self.width, 0.0)

    def end(self):
        if self.head_per_width:
            return self.head / self.width
        return self.head / (self.effective_width() + self.head_offset)

    def resistance(self, length, sheet=None):
        if length <= self.length_loss:
            raise SizingError(f"l = {length} um is not longer than the model's length loss of {self.length_loss} um")
        sheet = self.sheet if sheet is None else sheet
        return sheet * (length - self.length_loss) / self.effective_width() + 2 * self.end()

    def length(self, resistance):
        if resistance <= 2 * self.end():
            raise SizingError(f"r = {resistance} ohm is not above the two heads of {self.device} ({2 * self.end():.0f} ohm)")
        return (resistance - 2 * self.end()) * self.effective_width() / self.sheet + self.length_loss

    def at(self, temp_c, card=False):
        """body resistance factor at temp_c against the typical value at tnom, as simulated or as the card states"""
        delta = temp_c - self.tnom
        tc1, tc2 = (self.tc1, self.tc2) if not card or self.card_tc1 is None else (self.card_tc1, self.card_tc2)
        return 1 + tc1 * delta + tc2 * delta * delta

    def lowest(self, temps):
        """the lowest body resistance against the typical one over temps, at the low corner, with the card's
        coefficients"""
        return min(self.corners.values()) / self.sheet * min(self.at(temp, card=True) for temp in temps)


# the figures of each kit's model files, in um and ohm
# sky130: res_xhigh_po in models_resistors.spice. Its card states tc1 = -1.47e-3 - 5e-7 * 2000 and tc2 = 2.7e-6, but
# ngspice drops them, since the body is a behavioural resistor, so the sizing follows the simulation with none, except
# where a current must stay under a budget in silicon too
# sg13g2: rhigh in resistors_mod.lib and cornerRES.lib; the subcircuit takes 0.04 um off w and the r3_cmc card
# another 0.04 um (xw), and each end adds rz = 80e-6 ohm m over w
KITS = {
    "sky130": {
        "process": "sky130",
        "nmos": "nfet_g5v0d10v5",
        "pmos": "pfet_g5v0d10v5",
        "pnp": "pnp_05v5_W3p40L3p40",
        "mim": "cap_mim_m3_1",
        "finger": 1000.0,
        "resistor": Resistor(
            device="res_xhigh_po", width=0.35, sheet=2000.0, width_loss=0.056, length_loss=0.0592,
            narrow=0.0672, narrow_below=0.69, head=188.2, head_offset=1.41, head_per_width=False,
            tc1=0.0, tc2=0.0, tnom=25.0, corners={"high": 2300.0, "low": 1700.0},
            card_tc1=-2.47e-3, card_tc2=2.7e-6),
        "units": "",
        # cap_mim_m3_1 in models_capacitors.spice: sw_cap_mim_ca in F/um2 times (w + dw)(l + dw), dw in um, by cap corner
        "mim_figures": {"nom": (2.0e-15, 0.15), "low": (1.78e-15, 0.055), "high": (2.23e-15, 0.245)},
        # matching constants of the SKY130 model library: the threshold's delvto and the resistor body's rbody take
        # A / sqrt(l w mult), l and w in um; nmos and pmos in V um, resistor relative in um
        "mismatch": {"nmos": 8.2e-3, "pmos": 12.0e-3, "resistor": 4.64e-2},
    },
    "sg13g2": {
        "process": "sg13g2",
        "nmos": "sg13_hv_nmos",
        "pmos": "sg13_hv_pmos",
        "pnp": "pnpMPA",
        "mim": "cap_cmim",
        "finger": 10.0,
        "resistor": Resistor(
            device="rhigh", width=0.5, sheet=1360.0, width_loss=0.08, length_loss=0.0,
            narrow=0.0, narrow_below=0.0, head=80.0, head_offset=0.0, head_per_width=True,
            tc1=-2.3e-3, tc2=2.1e-6, tnom=27.0, corners={"wcs": 1700.0, "bcs": 1020.0}),
        "units": "u",
        # the HV MOS mismatch parameters of the SG13G2 models, delvto = A / sqrt(m l w) in um, and smm_rsh = 5 %um of
        # the rhigh card in the resistor mismatch models. r3_cmc divides it by sqrt(l w) with the width that the
        # subcircuit hands it, w - 0.04 um, and adds a width term smm_w = 0.01 um^1.5: together some 10 % more on a
        # 0.5 um rhigh, left out here. The current factor's factuo (0.5 and 0.4 %um) is left out too, since in weak
        # inversion it adds n V_T sigma_beta, about 0.02 mV
        "mismatch": {"nmos": 7e-3, "pmos": 4.5e-3, "resistor": 5e-2},
    },
}


def kit_figures(kit):
    try:
        return KITS[kit]
    except KeyError:
        raise SizingError(f"kit = {kit!r} has no sizing figures (known: {', '.join(KITS)})") from None
