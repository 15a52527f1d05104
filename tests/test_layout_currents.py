import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LOG = ROOT / "build" / "layout" / "mixer.log"
NUMBER = r"\d+(?:\.\d+)?"
LINE = re.compile(rf"current (\w+) (m[1-4]|mcon|via[1-3]) = ({NUMBER}) mA, "
                  rf"(?:(\d+) cuts|({NUMBER}) um), limit ({NUMBER}) mA, (ok|over)")

# paths above 0.5 mA that layout/mixer.tcl must rate
PATHS = {
    "gm_load_source_band", "gm_load_drain_band", "gm_load_drain", "gm_load_supply",
    "gmd_trunk", "gmd_route", "gm_stripe", "gm_band", "gm_drain_band", "gm_source_join",
    "degeneration_head", "degeneration_ground", "sink_common", "sink_ground",
    "sink_ground_line", "sink_ground_trunk", "switch_drain", "load_output", "load_supply",
    "load_middle", "load_supply_line", "pole_resistor", "bleed_source", "bleed_drain",
    "bleed_drain_line",
}


class CurrentError(ValueError):
    pass


def parse_currents(text):
    """Every rated path of the layout log as (name, layer, current, limit)."""
    found = []
    for line in text.splitlines():
        if not line.startswith("current "):
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise CurrentError(f"garbled line: {line!r}")
        name, layer, current, cuts, width, limit, verdict = match.groups()
        current, limit = float(current), float(limit)
        if cuts is not None and int(cuts) == 0:
            raise CurrentError(f"no cuts: {line!r}")
        if verdict != ("ok" if current <= limit else "over"):
            raise CurrentError(f"verdict disagrees with the figures: {line!r}")
        found.append((name, layer, current, limit))
    if not found:
        raise CurrentError("no rated paths")
    return found


def over(found):
    return [(name, layer) for name, layer, current, limit in found if current > limit]


@pytest.fixture(scope="module")
def currents():
    assert LOG.exists(), f"{LOG} is missing: run make build/layout/mixer.gds"
    return parse_currents(LOG.read_text())


def test_every_path_is_rated(currents):
    assert PATHS <= {name for name, *_ in currents}


def test_no_path_is_over(currents):
    assert over(currents) == []


def test_gm_current_is_the_worst_corner(currents):
    rated = {(name, layer): current for name, layer, current, _ in currents}
    assert rated[("gmd_trunk", "m3")] == pytest.approx(4.66, abs=0.005)
    assert rated[("bleed_drain", "m2")] == pytest.approx(0.5, abs=0.005)


def test_over_is_found_in_either_order():
    low = "current a m2 = 0.60 mA, 0.30 um, limit 0.50 mA, over"
    high = "current b via1 = 0.10 mA, 2 cuts, limit 0.35 mA, ok"
    assert over(parse_currents(f"{low}\n{high}\n")) == [("a", "m2")]
    assert over(parse_currents(f"{high}\n{low}\n")) == [("a", "m2")]


def test_clean_log_is_read():
    text = ("noise\ncurrent gm_band via1 = 0.78 mA, 6 cuts, limit 1.04 mA, ok\n"
            "current gmd_trunk m3 = 4.65 mA, 1.60 um, limit 6.53 mA, ok\n")
    assert parse_currents(text) == [("gm_band", "via1", 0.78, 1.04),
                                    ("gmd_trunk", "m3", 4.65, 6.53)]


@pytest.mark.parametrize("text", [
    "",
    "magic_drc_count = 0\n",
    "current gm_band via1 = 0.78 mA, 6 cuts, limit 1.04 mA\n",
    "current gm_band via1 = 0.78 mA, 6 cuts, limit 1.04 mA, over\n",
    "current gm_band via1 = 1.78 mA, 6 cuts, limit 1.04 mA, ok\n",
    "current gm_band via1 = 0.78 mA, 0 cuts, limit 0.00 mA, ok\n",
    "current gm_band via1 = nan mA, 6 cuts, limit 1.04 mA, ok\n",
    "current gm_band = 0.78 mA, 6 cuts, limit 1.04 mA, ok\n",
])
def test_bad_logs_are_rejected(text):
    with pytest.raises(CurrentError):
        parse_currents(text)
