import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LOG = ROOT / "build" / "layout" / "lna.log"
GARBLED = Path(__file__).resolve().parent / "cases" / "lna_log_garbled.log"
NAMES = ("m1_gate_resistance_ohm", "src_route_inductance_ph")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class EstimateError(ValueError):
    pass


def parse_estimates(text):
    """The two estimates that layout/lna.tcl prints, each exactly once."""
    found = {}
    for line in text.splitlines():
        for name in NAMES:
            if not line.startswith(name):
                continue
            match = re.fullmatch(rf"{name} = ({NUMBER})", line.strip())
            if not match:
                raise EstimateError(f"garbled line: {line!r}")
            if name in found:
                raise EstimateError(f"{name} printed twice")
            found[name] = float(match.group(1))
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise EstimateError(f"missing: {', '.join(missing)}")
    return found


# drawn M1: 40 fingers of 10 um at L 0.15 um and 0.48 um pitch, a licon row of
# 0.17 um cuts at 0.34 um pitch along the finger span at each end
POLY_SHEET = 48.2
LICON = 152.0
FINGERS = 40
SPAN = 39 * 0.48 + 0.15
CUTS_PER_END = math.floor((SPAN - 0.17) / 0.34 + 1e-6) + 1


def expected_gate_resistance():
    finger = POLY_SHEET * (10.0 / 0.15) / 12.0
    return finger / FINGERS + LICON / (2 * CUTS_PER_END)


# drawn SRC strap on metal 2: from the cell edge to 4.9 um above M1's
# diffusion origin at 3.0 um, as wide as the 41 source and drain columns
def expected_src_inductance():
    length = 7.9e-6
    width = (40 * 0.48 + 0.29) * 1e-6
    thickness = 0.36e-6
    side = width + thickness
    henry = 2e-7 * length * (math.log(2 * length / side) + 0.5 + side / (3 * length))
    return henry * 1e12


@pytest.fixture(scope="module")
def estimates():
    assert LOG.exists(), f"{LOG} is missing: run make build/layout/lna.gds"
    return parse_estimates(LOG.read_text())


def test_gate_resistance(estimates):
    assert CUTS_PER_END == 56
    assert estimates["m1_gate_resistance_ohm"] == pytest.approx(expected_gate_resistance(),
                                                                rel=0.02)


def test_gate_resistance_is_both_ends(estimates):
    one_end = POLY_SHEET * (10.0 / 0.15) / 3.0 / FINGERS + LICON / CUTS_PER_END
    assert one_end > 3 * estimates["m1_gate_resistance_ohm"]


def test_src_inductance(estimates):
    assert estimates["src_route_inductance_ph"] == pytest.approx(expected_src_inductance(),
                                                                 rel=0.02)


def test_garbled_log_is_rejected():
    with pytest.raises(EstimateError, match="garbled"):
        parse_estimates(GARBLED.read_text())


@pytest.mark.parametrize("text", [
    "",
    "m1_gate_resistance_ohm = 8.05\n",
    "src_route_inductance_ph = 1.75\n",
    "m1_gate_resistance_ohm = 8.05\nm1_gate_resistance_ohm = 8.05\nsrc_route_inductance_ph = 1.75\n",
    "m1_gate_resistance_ohm = nan\nsrc_route_inductance_ph = 1.75\n",
    "m1_gate_resistance_ohm = 8.05 ohm\nsrc_route_inductance_ph = 1.75\n",
])
def test_incomplete_logs_are_rejected(text):
    with pytest.raises(EstimateError):
        parse_estimates(text)


def test_complete_log_is_read():
    text = "noise\nm1_gate_resistance_ohm = 8.052\nsrc_route_inductance_ph = 1.753\n"
    assert parse_estimates(text) == {"m1_gate_resistance_ohm": 8.052,
                                     "src_route_inductance_ph": 1.753}


def top_level_defaults():
    text = (ROOT / "spice" / "rx_frontend.spice").read_text()
    header = re.search(r"\.subckt rx_frontend_core .*?\n(\+.*\n)+", text).group(0)
    values = dict(re.findall(r"(\w+)=([\w.]+)", header))
    scale = {"p": 1e-12, "n": 1e-9, "f": 1e-15}
    return {name: float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)
            for name, value in values.items()}


def test_top_level_takes_the_printed_estimates(estimates):
    defaults = top_level_defaults()
    assert defaults["rgate"] == pytest.approx(estimates["m1_gate_resistance_ohm"], rel=0.01)
    assert defaults["lstrap"] * 1e12 == pytest.approx(estimates["src_route_inductance_ph"],
                                                      rel=0.01)


def test_pad_route_estimate():
    # 30 um of the 19.5 um strap from the cell edge to the SRC pad centre
    length, side = 30e-6, 19.5e-6 + 0.36e-6
    henry = 2e-7 * length * (math.log(2 * length / side) + 0.5 + side / (3 * length))
    assert top_level_defaults()["lroute"] / henry == pytest.approx(1, abs=0.02)
