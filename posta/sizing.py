# ==============================================================================
#  sizing.py    Closed-form noise sizing of the LNA
# ==============================================================================
#
# Method of Kim and Kim, "Noise Performance Design of CMOS Preamplifier for the
# Active Semiconductor Neural Probe", Sections II-B and II-C.

import argparse
import math
import sys
from dataclasses import dataclass

from posta.tables import BOLTZMANN, CORNERS, DeviceTable, TableError

# ------------------------------------------------------------------------------
#  Fixed design data
# ------------------------------------------------------------------------------

SPIKE_BAND = (300.0, 5000.0)          # Hz
FIELD_BAND = (1.0, 100.0)             # Hz

C_ELECTRODE    = 200e-12              # F
C_FEEDBACK     = 0.15e-12             # F, one MIM unit
BOTTOM_PLATE   = 0.12                 # MIM bottom-plate share, on the vin side of Cin
C_PAD          = 0.3e-12              # F, vin wiring and pseudo-resistor
C_INPUT_WIRING = 0.1e-12              # F, on each OTA input besides the gate
GAIN_TARGET    = 100.0                # V/V from the tissue, 40 dB

I_TAIL     = 3e-6                     # A
I_SECOND   = 1e-6                     # A
C_LOAD     = 12e-12                   # F, band stage and wiring
F_CLOSED   = 20e3                     # Hz, closed-loop pole aimed at

# Headroom at the slow cold corner, 1.62 V, with the inputs at vdd/2
PAIR_FLAVOR           = "pfet_01v8_lvt"
VDD_LOW               = 1.62              # V
V_COMMON              = VDD_LOW / 2       # V, LNA inputs and output level
V_TAIL_DROP           = 0.20              # V, tail Vdsat and margin below vdd
RES_SPREAD            = 1.15              # high-resistance corner on kit poly
MARGIN                = 0.05              # V, Vds - Vdsat on every saturated device
V_SECOND_GATE         = 0.60              # V, second-stage gate, lowest over the corners
V_SECOND_GATE_TYPICAL = 0.64              # V, second-stage gate at tt
OFFSET_MAX            = 0.6e-3            # V, systematic offset from unequal pair drains, lvt gain
DRAIN_SPREAD          = 0.05              # V, drain mismatch left over the corners
MIRROR_FLAVORS        = ("nfet_01v8", "nfet_01v8_lvt")

PAIR_WIDTH_MAX   = 1000.0             # um, gate capacitance limit
MIRROR_WIDTH_MAX = 200.0              # um
MIRROR_POLE_MIN  = 5 * F_CLOSED       # Hz, keeps the mirror doublet out of the loop


# ------------------------------------------------------------------------------
#  Band integrals of a two-pole one-zero response
# ------------------------------------------------------------------------------
#
# |H(f)|^2 = (1 + (f/z)^2) / ((1 + (f/p1)^2) (1 + (f/p2)^2)), with poles and zero
# in Hz, splits into a / (1 + (f/p1)^2) + b / (1 + (f/p2)^2) with a + b = 1.

def _fractions(p1, p2, z):
    if math.isclose(p1, p2, rel_tol=1e-9):
        raise ValueError("the two poles must differ")
    a = (1 - (p1 / z) ** 2) / (1 - (p1 / p2) ** 2)
    b = (1 - (p2 / z) ** 2) / (1 - (p2 / p1) ** 2)
    return a, b


def thermal_integral(f_low, f_high, p1, p2=math.inf, z=math.inf):
    """Integral of |H(f)|^2 df from f_low to f_high (Hz)."""
    if math.isinf(p2):
        return p1 * (math.atan(f_high / p1) - math.atan(f_low / p1))
    a, b = _fractions(p1, p2, z)
    return (a * p1 * (math.atan(f_high / p1) - math.atan(f_low / p1))
            + b * p2 * (math.atan(f_high / p2) - math.atan(f_low / p2)))


def flicker_integral(f_low, f_high, p1, p2=math.inf, z=math.inf):
    """Integral of |H(f)|^2 / f df from f_low to f_high (dimensionless)."""
    def primitive(f, a, b, p1, p2):
        value = math.log(f) - 0.5 * a * math.log(p1 ** 2 + f ** 2)
        if b:
            value -= 0.5 * b * math.log(p2 ** 2 + f ** 2)
        return value

    if math.isinf(p2):
        return primitive(f_high, 1.0, 0.0, p1, 0.0) - primitive(f_low, 1.0, 0.0, p1, 0.0)
    a, b = _fractions(p1, p2, z)
    return primitive(f_high, a, b, p1, p2) - primitive(f_low, a, b, p1, p2)


# ------------------------------------------------------------------------------
#  Device models
# ------------------------------------------------------------------------------

@dataclass
class Pair:
    length: float
    width: float
    gm: float
    gamma: float
    cgg: float
    flicker_spike: float            # V^2, K = Svg(f)*f at 1 kHz for one device
    flicker_field: float            # V^2, K at 10 Hz
    vgs: float


@dataclass
class Mirror:
    length: float
    width: float
    gm: float
    gamma: float
    resistance: float               # ohm, source degeneration
    flicker_spike: float
    flicker_field: float
    vgs_cold: float
    cgg: float
    flavor: str = "nfet_01v8"
    offset: float = 0.0

    @property
    def pole(self):
        # Diode side of the mirror, both gates on it
        return 1 / (2 * math.pi * (self.resistance + 1 / self.gm) * 2 * self.cgg)

    @property
    def loop(self):
        return self.gm * self.resistance

    @property
    def transconductance(self):
        return self.gm / (1 + self.loop)

    def thermal_current(self, kt4):
        # Device noise and resistor noise, both reduced by the local feedback
        return kt4 * (self.gamma * self.gm + self.gm ** 2 * self.resistance) / (1 + self.loop) ** 2


def pair_candidate(table, length, density):
    current = I_TAIL / 2
    width = current / density
    gm = table.at_density(length, density, "gm_id") * current
    area = width * length
    return Pair(
        length=length, width=width, gm=gm,
        gamma=table.at_density(length, density, "gamma"),
        cgg=gm / (2 * math.pi * table.at_density(length, density, "ft_hz")),
        flicker_spike=table.at_density(length, density, "svg_1k_area") / area * 1e3,
        flicker_field=table.at_density(length, density, "svg_10_area") / area * 1e1,
        vgs=table.at_density(length, density, "vgs"),
    )


def mirror_candidate(table, cold_table, length, density, resistance):
    current = I_TAIL / 2
    width = current / density
    gm = table.at_density(length, density, "gm_id") * current
    area = width * length
    return Mirror(
        length=length, width=width, gm=gm,
        gamma=table.at_density(length, density, "gamma"),
        resistance=resistance,
        flicker_spike=table.at_density(length, density, "svg_1k_area") / area * 1e3,
        flicker_field=table.at_density(length, density, "svg_10_area") / area * 1e1,
        vgs_cold=cold_table.at_density(length, density, "vgs"),
        cgg=gm / (2 * math.pi * table.at_density(length, density, "ft_hz")),
    )


# ------------------------------------------------------------------------------
#  Channel noise referred to the tissue source
# ------------------------------------------------------------------------------

@dataclass
class Prediction:
    c_input: float
    c_parasitic: float
    c_comp: float
    poles: tuple
    ratio_kim: float                # Gm3/gm1 of the degenerated mirror
    ratio_effective: float          # mirror thermal noise over pair thermal noise
    spike: dict
    field: dict


def input_capacitor(c_pad):
    """Cin that gives the target gain from the tissue after the electrode divider."""
    # Gain = Ce / (Ce + Cin (1 + bottom plate) + Cpad) * Cin / Cf, solved for Cin
    a = GAIN_TARGET * C_FEEDBACK * (1 + BOTTOM_PLATE)
    c_input = GAIN_TARGET * C_FEEDBACK * (C_ELECTRODE + c_pad) / (C_ELECTRODE - a)
    return c_input


def predict(pair, mirror, temp_c, gm_second):
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    c_input = input_capacitor(C_PAD)
    c_parasitic = pair.cgg + C_INPUT_WIRING
    c_total = c_input + C_FEEDBACK + c_parasitic
    beta = C_FEEDBACK / c_total
    c_comp = beta * pair.gm / (2 * math.pi * F_CLOSED)
    p1 = F_CLOSED
    p2 = gm_second / (2 * math.pi * C_LOAD)
    zero = gm_second / (2 * math.pi * c_comp)

    # Both halves of pair and mirror add at the output of the first stage.
    # Referred to the input each mirror noise current divides by gm1^2, so the
    # mirror term is linear in its transconductance: Sv = 2*4kT*gamma/gm1 *
    # (1 + gamma3*gm3/(gamma*gm1)). The square of the ratio belongs only to the
    # 1/f term, where the mirror's gate noise voltage is scaled by (Gm3/gm1)^2.
    pair_thermal = 2 * kt4 * pair.gamma / pair.gm
    ratio_effective = mirror.thermal_current(kt4) / (kt4 * pair.gamma * pair.gm)
    thermal = pair_thermal * (1 + ratio_effective)
    ratio_kim = mirror.transconductance / pair.gm
    flicker_spike = 2 * (pair.flicker_spike + mirror.flicker_spike * ratio_kim ** 2)
    flicker_field = 2 * (pair.flicker_field + mirror.flicker_field * ratio_kim ** 2)

    # Noise gain to the output over signal gain from the tissue
    c_vin = C_ELECTRODE + c_input * (1 + BOTTOM_PLATE) + C_PAD
    noise_gain = c_total / C_FEEDBACK
    signal_gain = C_ELECTRODE / c_vin * c_input / C_FEEDBACK
    scale = (noise_gain / signal_gain) ** 2

    def band(f_low, f_high, flicker):
        thermal_part = thermal * thermal_integral(f_low, f_high, p1, p2, zero) * scale
        flicker_part = flicker * flicker_integral(f_low, f_high, p1, p2, zero) * scale
        return {
            "thermal_uv": math.sqrt(thermal_part) * 1e6,
            "flicker_uv": math.sqrt(flicker_part) * 1e6,
            "total_uv": math.sqrt(thermal_part + flicker_part) * 1e6,
        }

    return Prediction(
        c_input=c_input, c_parasitic=c_parasitic, c_comp=c_comp, poles=(p1, p2, zero),
        ratio_kim=ratio_kim, ratio_effective=ratio_effective,
        spike=band(*SPIKE_BAND, flicker_spike), field=band(*FIELD_BAND, flicker_field),
    )


# ------------------------------------------------------------------------------
#  Search
# ------------------------------------------------------------------------------

def degeneration(pair_cold, mirror_vgs_cold, mirror_vdsat):
    """Largest source-degeneration drop that keeps the pair and mirror saturated,
    or zero when the pair's source leaves the tail no room."""
    source = V_COMMON + pair_cold["vgs"]
    if source > VDD_LOW - V_TAIL_DROP:
        return 0.0
    drain_max = source - pair_cold["vdsat"] - MARGIN
    limit_pair = (drain_max - mirror_vgs_cold) / RES_SPREAD
    limit_mirror = (V_SECOND_GATE - mirror_vdsat - MARGIN) / RES_SPREAD
    return min(limit_pair, limit_mirror)


def size(directory, corner="tt"):
    temp_c = CORNERS[corner]["temp"]
    pfet = DeviceTable.open(directory, PAIR_FLAVOR, corner)
    pfet_cold = DeviceTable.open(directory, PAIR_FLAVOR, "ss_cold")
    gm_second = 12.0 * I_SECOND

    best = None
    for pair_length in pfet.lengths:
        if pair_length > 4:
            continue
        for density in pfet._rows(pair_length)["id_w"]:
            if I_TAIL / 2 / density > PAIR_WIDTH_MAX:
                continue
            try:
                pair = pair_candidate(pfet, pair_length, density)
                pair_cold = {"vdsat": pfet_cold.at_density(pair_length, density, "vdsat"),
                             "vgs": pfet_cold.at_density(pair_length, density, "vgs")}
                gain = pfet.at_density(pair_length, density, "gm_gds")
            except TableError:
                continue
            for flavor in MIRROR_FLAVORS:
                nfet = DeviceTable.open(directory, flavor, corner)
                nfet_cold = DeviceTable.open(directory, flavor, "ss_cold")
                for mirror_length in nfet.lengths:
                    for mirror_density in nfet._rows(mirror_length)["id_w"]:
                        if I_TAIL / 2 / mirror_density > MIRROR_WIDTH_MAX:
                            continue
                        try:
                            vgs_cold = nfet_cold.at_density(mirror_length, mirror_density, "vgs")
                            vdsat_cold = nfet_cold.at_density(mirror_length, mirror_density, "vdsat")
                            vgs = nfet.at_density(mirror_length, mirror_density, "vgs")
                        except TableError:
                            continue
                        # Drop set so that both pair drains sit at the second-stage gate,
                        # because the feedback network's DC gain multiplies any offset
                        drop = min(degeneration(pair_cold, vgs_cold, vdsat_cold),
                                   V_SECOND_GATE_TYPICAL - vgs)
                        if drop <= 0:
                            continue
                        offset = (abs(vgs + drop - V_SECOND_GATE_TYPICAL) + DRAIN_SPREAD) / gain
                        if offset > OFFSET_MAX:
                            continue
                        mirror = mirror_candidate(nfet, nfet_cold, mirror_length, mirror_density,
                                                  drop / (I_TAIL / 2))
                        mirror.flavor = flavor
                        mirror.offset = offset
                        if mirror.pole < MIRROR_POLE_MIN:
                            continue
                        result = predict(pair, mirror, temp_c, gm_second)
                        score = result.spike["total_uv"]
                        if best is None or score < best[0]:
                            best = (score, pair, mirror, result)
    if best is None:
        raise RuntimeError("no pair and mirror meet the headroom at ss_cold")
    return best[1:]


def report(pair, mirror, result, corner):
    print(f"LNA closed-form sizing at {corner}")
    print(f"  pair    {PAIR_FLAVOR} W {pair.width:8.1f} um  L {pair.length:4.1f} um  "
          f"gm {pair.gm * 1e6:6.2f} uS  gm/ID {pair.gm / (I_TAIL / 2):5.1f}  Cgg {pair.cgg * 1e12:5.2f} pF")
    print(f"  mirror  {mirror.flavor:13s} W {mirror.width:8.1f} um  L {mirror.length:4.1f} um  "
          f"gm {mirror.gm * 1e6:6.2f} uS  Rs {mirror.resistance / 1e3:6.0f} kohm  "
          f"Vgs(ss_cold) {mirror.vgs_cold:5.3f} V  pole {mirror.pole / 1e3:5.0f} kHz")
    print(f"  systematic offset {mirror.offset * 1e3:5.2f} mV from unequal pair drains")
    print(f"  Cin {result.c_input * 1e12:6.2f} pF  Cf {C_FEEDBACK * 1e12:5.2f} pF  "
          f"Cp {result.c_parasitic * 1e12:5.2f} pF  Cc {result.c_comp * 1e12:5.2f} pF")
    p1, p2, zero = result.poles
    print(f"  poles {p1 / 1e3:7.1f} kHz {p2 / 1e3:7.1f} kHz  zero {zero / 1e3:7.1f} kHz")
    print(f"  gm3/gm1 {result.ratio_kim:5.3f} (Gm3 of the degenerated mirror)  "
          f"effective thermal ratio {result.ratio_effective:5.3f}")
    for name, band in (("spike 300 Hz-5 kHz", result.spike), ("field 1-100 Hz", result.field)):
        print(f"  {name:20s} thermal {band['thermal_uv']:5.2f}  1/f {band['flicker_uv']:5.2f}  "
              f"total {band['total_uv']:5.2f} uVrms at the tissue")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Closed-form LNA noise sizing from device tables")
    parser.add_argument("--tables", default="build/tables", help="folder of device tables")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    arguments = parser.parse_args(argv)
    try:
        pair, mirror, result = size(arguments.tables, arguments.corner)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    report(pair, mirror, result, arguments.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
