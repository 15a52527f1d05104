import argparse
import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 290.0
SOURCE_OHMS = 50.0
RF_HZ = 2.45e9
COIL_Q = 8.0


@dataclass
class Stage:
    """One block in voltage terms.

    gain_db is a voltage gain. noise is the input-referred noise density in
    V/rtHz at the stage's input node, on the scale of the available voltage
    for the first stage. iip3_volts is the peak input amplitude at the
    intercept, at that same node.
    """

    name: str
    gain_db: float
    noise: float
    iip3_volts: float


def stage_from_power_terms(name, gain_db, nf_db, iip3_dbm, ohms=SOURCE_OHMS):
    """A matched stage given in the usual power terms."""
    noise = math.sqrt((10 ** (nf_db / 10) - 1) * BOLTZMANN * KELVIN * ohms)
    iip3_volts = math.sqrt(2 * ohms * 10 ** (iip3_dbm / 10) * 1e-3)
    return Stage(name, gain_db, noise, iip3_volts)


def cascade(stages, ohms=SOURCE_OHMS):
    """Gain (dB), noise figure (dB) and IIP3 (dBm available) of a chain.

    Noise and intercepts are referred back through the voltage gain ahead of
    each stage. kT0R is the available-voltage noise of a 290 K source.
    """
    if not stages:
        raise ValueError("a cascade needs at least one stage")
    ahead = 1.0
    excess = 0.0
    inverse_square = 0.0
    for stage in stages:
        excess += (stage.noise / ahead) ** 2
        inverse_square += (ahead / stage.iip3_volts) ** 2
        ahead *= 10 ** (stage.gain_db / 20)
    factor = 1 + excess / (BOLTZMANN * KELVIN * ohms)
    intercept = 1 / math.sqrt(inverse_square)
    return (20 * math.log10(ahead), 10 * math.log10(factor),
            10 * math.log10(intercept ** 2 / (2 * ohms) * 1e3))


# M1 at the tt operating point: four devices of 21.33 mS and 76 fF each
MEASURED_GM_TT = 85.3e-3


@dataclass
class LnaPoint:
    gate_farads: float = 0.31e-12
    gate_henries: float = 6.0e-9
    source_henries: float = 0.3e-9
    gm: float = MEASURED_GM_TT
    load_ohms: float = 55.0
    feedback_ohms: float = 3000.0
    feedback_farads: float = 1.8e-12
    output_farads: float = 0.25e-12
    pad_farads: float = 100e-15
    gate_ohms: float = 8.05
    route_henries: float = 12.75e-12
    gamma: float = 1.0


def lna_response(point, frequency=RF_HZ, temperature=KELVIN):
    """Small-signal LNA with its Q = 8 coils, by nodal analysis.

    Nodes are gate, source and output. The cascode passes the drain current
    unchanged and the input coupling capacitor is taken as a short, so the
    pad at RFG loads the gate. M1's gate resistance is in series with Lg and
    the SRC route's inductance in series with Ls.
    """
    omega = 2 * math.pi * frequency
    gate_coil = complex(omega * point.gate_henries / COIL_Q, omega * point.gate_henries)
    source_coil = complex(omega * point.source_henries / COIL_Q,
                          omega * (point.source_henries + point.route_henries))
    source_branch = 1 / (SOURCE_OHMS + gate_coil + point.gate_ohms)
    gate_cap = 1j * omega * point.gate_farads
    pad = 1j * omega * point.pad_farads
    feedback = 1 / (point.feedback_ohms + 1 / (1j * omega * point.feedback_farads))
    output = 1 / point.load_ohms + 1j * omega * point.output_farads
    gm = point.gm

    matrix = np.array([
        [source_branch + pad + gate_cap + feedback, -gate_cap, -feedback],
        [-gate_cap - gm, gate_cap + 1 / source_coil + gm, 0],
        [gm - feedback, -gm, output + feedback],
    ], dtype=complex)

    def solve(injection):
        return np.linalg.solve(matrix, np.asarray(injection, dtype=complex))

    gate, _, out = solve([source_branch, 0, 0])
    current = (1 - gate) * source_branch
    input_impedance = 1 / current - SOURCE_OHMS
    gain = abs(out) / 0.5
    s11 = (input_impedance - SOURCE_OHMS) / (input_impedance + SOURCE_OHMS)

    # voltage densities in series with a branch, current densities into a node
    four_kt = 4 * BOLTZMANN * temperature
    sources = {
        "source": (four_kt * SOURCE_OHMS, [source_branch, 0, 0]),
        "gate coil": (four_kt * gate_coil.real, [source_branch, 0, 0]),
        "gate resistance": (four_kt * point.gate_ohms, [source_branch, 0, 0]),
        "source coil": (four_kt * source_coil.real, [0, 1 / source_coil, 0]),
        "channel": (four_kt * point.gamma * gm, [0, 1, -1]),
        "feedback": (four_kt * point.feedback_ohms, [feedback, 0, -feedback]),
        "load": (four_kt / point.load_ohms, [0, 0, 1]),
    }
    powers = {name: density * abs(solve(vector)[2]) ** 2
              for name, (density, vector) in sources.items()}
    total = sum(powers.values())
    shares = {name: power / powers["source"] for name, power in powers.items()}
    return {
        "gain_db": 20 * math.log10(gain),
        "s11_db": 20 * math.log10(abs(s11)),
        "input_ohms": input_impedance,
        "nf_db": 10 * math.log10(total / powers["source"]),
        "gate_ratio": abs(gate) / 0.5,
        "shares": shares,
    }


# mixer taken apart inside the chain at tt, LNA and mixer extracted (make mixer-terms)
MIXER_GM_SIEMENS = 7.14e-3
MIXER_SWITCH_SHARE = 0.466
MIXER_SWITCHING = 0.703
MIXER_LOAD_DC_OHMS = 1721.0
MIXER_LOAD_IF_OHMS = 673.0
MIXER_GATE_RATIO = 0.645


@dataclass
class MixerPoint:
    """The mixer's conversion in the terms it was measured in.

    switch_share is the part of the Gm device's RF current that reaches the
    switch pair, load_if_ohms the load at 340 MHz through the residue filter,
    and gate_ratio the filter's ratio at the follower gates.
    """

    gm: float = MIXER_GM_SIEMENS
    switch_share: float = MIXER_SWITCH_SHARE
    switching: float = MIXER_SWITCHING
    load_dc_ohms: float = MIXER_LOAD_DC_OHMS
    load_if_ohms: float = MIXER_LOAD_IF_OHMS
    gate_ratio: float = MIXER_GATE_RATIO


def mixer_gain_db(point):
    """Voltage gain from LNAOUT to the follower gates."""
    product = point.gm * point.switch_share * point.switching * point.load_if_ohms * point.gate_ratio
    if product <= 0:
        raise ValueError("the mixer has no conversion gain")
    return 20 * math.log10(product)


PLAN = [
    ("lna", 15.0, None, None),
    ("mixer", None, 4e-9, 1.0),
    ("if_buffer", -2.5, 0.5e-9, 1.5),
]


def plan_stages(lna_nf_db=3.0, lna_iip3_dbm=-3.0, mixer=None):
    """The plan's LNA and IF buffer around the mixer as built."""
    mixer = MixerPoint() if mixer is None else mixer
    first = stage_from_power_terms("lna", PLAN[0][1], lna_nf_db, lna_iip3_dbm)
    rest = []
    for name, gain, noise, intercept in PLAN[1:]:
        if name == "mixer":
            gain = mixer_gain_db(mixer)
        rest.append(Stage(name, gain, noise, intercept))
    return [first] + rest


def mixer_report(point):
    filter_db = 20 * math.log10(point.load_if_ohms / point.load_dc_ohms)
    return [
        "mixer as built (make mixer-terms, inside the chain at tt, extracted)",
        f"  Gm                   {point.gm * 1e3:.2f} mS",
        f"  to the switches      {point.switch_share:.2f} of the Gm current",
        f"  switching factor     {point.switching:.3f}",
        f"  load                 {point.load_dc_ohms:.0f} ohm at DC, {point.load_if_ohms:.0f} ohm "
        f"at 340 MHz ({filter_db:.2f} dB)",
        f"  filter at the gates  {point.gate_ratio:.2f}",
        f"  gain                 {mixer_gain_db(point):.2f} dB from LNAOUT to the follower gates",
    ]


def report(point, mixer=None):
    mixer = MixerPoint() if mixer is None else mixer
    lines = []
    omega = 2 * math.pi * RF_HZ
    transit = point.gm / point.gate_farads / (2 * math.pi)
    lines.append("lna point")
    lines.append(f"  gate capacitance     {point.gate_farads * 1e12:.2f} pF")
    lines.append(f"  gm                   {point.gm * 1e3:.0f} mS (fT {transit / 1e9:.0f} GHz)")
    lines.append(f"  Lg, Ls               {point.gate_henries * 1e9:.2f} nH, "
                 f"{point.source_henries * 1e9:.2f} nH (Q = {COIL_Q:g})")
    lines.append(f"  Lg loss, gate R      {omega * point.gate_henries / COIL_Q:.1f} ohm, "
                 f"{point.gate_ohms:.1f} ohm")
    lines.append(f"  SRC route            {point.route_henries * 1e12:.0f} pH")
    lines.append(f"  pad at RFG           {point.pad_farads * 1e15:.0f} fF")
    lines.append(f"  load                 {point.load_ohms:.0f} ohm")
    lines.append(f"  Rf, Cf               {point.feedback_ohms:.0f} ohm, "
                 f"{point.feedback_farads * 1e12:.2f} pF")
    result = lna_response(point)
    lines.append(f"  input impedance      {result['input_ohms'].real:.1f} "
                 f"{result['input_ohms'].imag:+.1f}j ohm, S11 {result['s11_db']:.1f} dB")
    lines.append(f"  gate voltage         {result['gate_ratio']:.2f} times the available voltage")
    lines.append(f"  gain                 {result['gain_db']:.1f} dB to LNAOUT")
    lines.append(f"  noise figure         {result['nf_db']:.2f} dB (gamma {point.gamma:g})")
    for name, share in result["shares"].items():
        if name != "source":
            lines.append(f"    {name:18s} {share:.3f} of the source noise")

    lines.append("")
    lines.extend(mixer_report(mixer))
    lines.append("")
    lines.append("chain budget at tt")
    lines.append(f"  {'block':10s} {'gain dB':>8s} {'noise':>14s} {'IIP3':>12s}")
    stages = plan_stages(mixer=mixer)
    for stage in stages:
        lines.append(f"  {stage.name:10s} {stage.gain_db:8.1f} "
                     f"{stage.noise * 1e9:9.2f} nV/rtHz {stage.iip3_volts:8.3f} V pk")
    gain, nf, iip3 = cascade(stages)
    lines.append(f"  {'chain':10s} {gain:8.1f} {'NF ' + format(nf, '.1f') + ' dB':>14s} "
                 f"{format(iip3, '.1f') + ' dBm':>12s}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="cascaded gain, noise and IIP3 budget")
    parser.add_argument("--gm", type=float, default=LnaPoint.gm)
    parser.add_argument("--load", type=float, default=LnaPoint.load_ohms)
    parser.add_argument("--feedback", type=float, default=LnaPoint.feedback_ohms)
    parser.add_argument("--feedback-pf", type=float, default=LnaPoint.feedback_farads * 1e12)
    parser.add_argument("--pad-ff", type=float, default=LnaPoint.pad_farads * 1e15)
    parser.add_argument("--gate-ohms", type=float, default=LnaPoint.gate_ohms)
    parser.add_argument("--route-ph", type=float, default=LnaPoint.route_henries * 1e12)
    parser.add_argument("--gate-pf", type=float, default=LnaPoint.gate_farads * 1e12)
    parser.add_argument("--lg-nh", type=float, default=LnaPoint.gate_henries * 1e9)
    parser.add_argument("--ls-nh", type=float, default=LnaPoint.source_henries * 1e9)
    arguments = parser.parse_args(argv)
    point = LnaPoint(gate_farads=arguments.gate_pf * 1e-12, gate_henries=arguments.lg_nh * 1e-9,
                     source_henries=arguments.ls_nh * 1e-9, gm=arguments.gm,
                     load_ohms=arguments.load, feedback_ohms=arguments.feedback,
                     feedback_farads=arguments.feedback_pf * 1e-12,
                     pad_farads=arguments.pad_ff * 1e-15, gate_ohms=arguments.gate_ohms,
                     route_henries=arguments.route_ph * 1e-12)
    print(report(point))


if __name__ == "__main__":
    main()
