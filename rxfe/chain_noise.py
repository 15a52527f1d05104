import math
from dataclasses import dataclass, field

import numpy as np

from rxfe.measure import BOLTZMANN, REFERENCE_KELVIN, MeasureError
from rxfe.spectrum import Spectrum

CORE = "xdut"
MIXER = f"{CORE}.xmix"
HARMONICS = (1, 3, 5)

# device groups by element path; the mixer's own come from its nets (probes.mixer_groups),
# and anything named nowhere counts in full at the IF
GROUPS = (
    ("source", ("rrf",)),
    ("load", ("rload",)),
    ("lo_drive", (f"{CORE}.xlo", f"{CORE}.rsubstrate", "rlo",
                  "xbond_vdd_lo", "xbond_vss_lo", "xbond_loin")),
    ("lna", (f"{CORE}.xlna", f"{CORE}.xlg", f"{CORE}.xls")),
    ("bias", (f"{CORE}.xbias",)),
    ("cm_loop", (f"{CORE}.xcm",)),
)
AHEAD = ("source", "lna", "bias", "gm_stage")
IF_STAGE = "if_stage"
COUNTED = ("source", "lna", "bias", "gm_stage", "switches", "lo_drive", IF_STAGE, "cm_loop")


def element_path(name):
    """Element path of a .noise vector, e.g. xdut.xmix.xm8.msky130_fd_pr__nfet_01v8."""
    rest = name.lower()
    if rest.startswith("onoise"):
        rest = rest[len("onoise") + 1:]
    if len(rest) > 2 and rest[1] == ".":
        rest = rest[2:]
    return rest


def group_of(name, mixer):
    """Group of a .noise vector; mixer maps the mixer's element paths to their groups."""
    path = element_path(name)
    if path.startswith(MIXER + "."):
        for prefix, group in mixer.items():
            if path == prefix or path.startswith(prefix + "."):
                return group
        raise MeasureError(f"mixer element {path} is in no group")
    for group, prefixes in GROUPS:
        for prefix in prefixes:
            if path == prefix or path.startswith(prefix + "."):
                return group
    return IF_STAGE


def device_totals(vectors, total_name="onoise_spectrum", index=None):
    """Each device's total output density, its parts (thermal, flicker, id...) left out.

    Raises unless the totals add up in power to the run's own total, so that
    no part is counted twice and none is lost.
    """
    names = [name for name in vectors if name.startswith("onoise") and name != total_name]
    if not names:
        raise MeasureError("the noise run holds no device contributions (pts_per_summary missing)")
    known = set(names)
    totals = {}
    for name in names:
        part = any(name[:cut] in known for cut in range(len(name))
                   if name[cut] in "._" and cut > len("onoise_"))
        if not part:
            value = vectors[name]
            totals[name] = float(value if index is None else value[index])
    if total_name in vectors:
        total = vectors[total_name]
        total = float(total if index is None else total[index])
        summed = math.sqrt(sum(value ** 2 for value in totals.values()))
        if total <= 0 or abs(summed / total - 1) > 0.01:
            raise MeasureError(f"device totals add up to {summed:g} V/rtHz, "
                               f"but the run's total is {total:g} V/rtHz")
    return totals


def steering_coefficients(time, current_p, current_n, lo_hz, start, stop, harmonics=HARMONICS):
    """|c_n| of the steering function (i_p - i_n) / (i_p + i_n) over whole LO periods.

    c_n is the coefficient of exp(j n w t), so a square wave between -1 and 1
    has c1 = 2/pi and sum of 2 |c_n|^2 over the odd n is 1.
    """
    current_p = np.asarray(current_p, dtype=float)
    current_n = np.asarray(current_n, dtype=float)
    common = current_p + current_n
    if np.any(common <= 0):
        raise MeasureError("the switch pair carries no current at some instant")
    steering = Spectrum(time, (current_p - current_n) / common, start, stop)
    return {n: abs(steering.phasor(n * lo_hz)) / 2 for n in harmonics}


def conductance_scales(time, gm_p, gm_n, balanced_p, balanced_n, start, stop):
    """Switch and gate-drive noise over their values at balance.

    A switch's channel noise reaches the output through gm_p gm_n / (gm_p +
    gm_n), so its power follows the time average of that conductance. A gate
    voltage noise is multiplied by the same conductance, so its power follows
    the average of its square.
    """
    gm_p = np.asarray(gm_p, dtype=float)
    gm_n = np.asarray(gm_n, dtype=float)
    if balanced_p <= 0 or balanced_n <= 0:
        raise MeasureError("the balanced switches have no transconductance")
    if np.any(gm_p + gm_n <= 0):
        raise MeasureError("the switch pair has no transconductance at some instant")
    balanced = balanced_p * balanced_n / (balanced_p + balanced_n)
    conductance = gm_p * gm_n / (gm_p + gm_n)
    mean = Spectrum(time, conductance, start, stop).values[0].real
    square = Spectrum(time, conductance ** 2, start, stop).values[0].real
    return mean / balanced, square / balanced ** 2


@dataclass
class Band:
    """One frequency at the common node: harmonic n, density by device, |Z| of the node."""

    harmonic: int
    hertz: float
    densities: dict
    impedance: float


@dataclass
class Estimate:
    contributions: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)

    @property
    def factor(self):
        return 1 + sum(self.contributions.values())

    @property
    def nf_db(self):
        return 10 * math.log10(self.factor)


def estimate(bands, signal_hz, signal_gain, intermediate, emf_gain, steering, scales,
             celsius, mixer, source_ohms=50.0):
    """Noise factor shares of each group, referred to a 290 K source's emf.

    This is an estimate, since ngspice has no periodic noise analysis. The
    noise current that the stages ahead of the switches deliver to the common
    node reaches the IF through the steering function's c1, c3 and c5, from
    the signal, the image and the sidebands of the LO's third and fifth
    harmonics. The switches and their gate drive are taken at balance and
    scaled by the pair's conductance over the LO period, and the stages after
    the switches count in full at the IF. Each device is counted once, in
    exactly one of these ways.

    bands holds the common node's densities at the signal, the image and the
    sidebands of the LO harmonics. signal_gain is the gain from the source
    emf to the common node at the signal, at balance. intermediate holds the
    IF output densities at balance, and emf_gain the chain's conversion gain
    from the emf to the IF output. steering maps n to |c_n|, and scales is
    (switch, gate drive) from conductance_scales, and mixer the mixer's
    groups from probes.mixer_groups. The whole current into the
    common node is taken to enter the pair, which errs high where the node's
    capacitance shunts it at the higher harmonics.
    """
    if signal_gain <= 0 or emf_gain <= 0:
        raise MeasureError("the chain has no gain to refer its noise to")
    if steering.get(1, 0) <= 0:
        raise MeasureError("the steering function has no first harmonic")
    reference = 4 * BOLTZMANN * REFERENCE_KELVIN * source_ohms
    source_scale = REFERENCE_KELVIN / (celsius + 273.15)
    signal = [band for band in bands if band.harmonic == 1 and abs(band.hertz - signal_hz) < 1]
    if len(signal) != 1:
        raise MeasureError(f"no band at the signal, {signal_hz / 1e9:g} GHz")
    current_gain = signal_gain / signal[0].impedance

    result = Estimate({group: 0.0 for group in COUNTED})

    def add(name, group, power):
        result.contributions[group] += power / reference
        result.devices[name] = result.devices.get(name, 0.0) + power / reference

    for band in bands:
        weight = (steering.get(band.harmonic, 0.0) / steering[1]) ** 2
        for name, density in band.densities.items():
            group = group_of(name, mixer)
            if group not in AHEAD:
                continue
            power = weight * (density / band.impedance / current_gain) ** 2
            if group == "source":
                if band is signal[0]:
                    continue
                power *= source_scale
            add(name, group, power)

    switch_scale, drive_scale = scales
    for name, density in intermediate.items():
        group = group_of(name, mixer)
        if group in AHEAD or group == "load":
            continue
        power = (density / emf_gain) ** 2
        if group == "switches":
            power *= switch_scale
        elif group == "lo_drive":
            power *= drive_scale
        add(name, group, power)
    return result
