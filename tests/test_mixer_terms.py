import numpy as np
import pytest

from rxfe import measure, post
from rxfe.raw import Plot

STEP = 10e-12
TIME = np.arange(0, 200e-9 + STEP / 2, STEP)
RF_HZ = 2.45e9
IF_HZ = 340e6


def tone(amplitude, hertz, phase=0.0):
    return amplitude * np.cos(2 * np.pi * hertz * TIME + phase)


def plots(gm=7e-3, share=0.5, switching=0.7, load_if=700.0, gate_ratio=0.8, drop=0.4,
          current=0.2e-3, rf_in_p=0.5):
    """A chain record whose mixer terms are the given ones, split unequally between the sides."""
    lnaout = 0.05
    gm_current = gm * lnaout
    pair_rf = share * gm_current
    pair_if = switching * pair_rf
    loads = load_if * pair_if
    gates = gate_ratio * loads
    operating = Plot("Operating Point", False, {"load_drop": np.array([drop]),
                                                "load_current": np.array([current])})
    vectors = {
        "v(rf_emf)": tone(6.325e-3, RF_HZ),
        "v(lnaout)": tone(lnaout, RF_HZ, 0.3),
        "i(gm_drain)": 3e-3 + tone(gm_current, RF_HZ, 1.0),
        "i(switch_p)": 0.4e-3 + tone(rf_in_p * pair_rf, RF_HZ, 2.0) + tone(0.5 * pair_if, IF_HZ, 0.7),
        "i(switch_n)": 0.4e-3 + tone((1 - rf_in_p) * pair_rf, RF_HZ, 2.0) + tone(-0.5 * pair_if, IF_HZ, 0.7),
        "v(xdut.xmix.outp)": 1.4 + tone(0.5 * loads, IF_HZ, 1.1) + tone(0.05, 2.11e9),
        "v(xdut.xmix.outn)": 1.4 + tone(-0.5 * loads, IF_HZ, 1.1) + tone(-0.05, 2.11e9),
        "v(xdut.ifmp)": 1.4 + tone(0.5 * gates, IF_HZ, 0.9),
        "v(xdut.ifmn)": 1.4 + tone(-0.5 * gates, IF_HZ, 0.9),
    }
    transient = Plot("Transient Analysis", False, {"time": TIME})
    transient.vectors.update(vectors)
    return [operating, transient]


def figures(records):
    options = post.parse(["mixer_terms"])
    options.tones = {RF_HZ: 6.325e-3}
    return dict(post.mixer_terms(records, options))


def test_terms_come_back_and_multiply_to_the_gain():
    result = figures(plots())
    assert result["gm_ms"] == pytest.approx(7.0, rel=1e-6)
    assert result["switch_share"] == pytest.approx(0.5, rel=1e-6)
    assert result["switching"] == pytest.approx(0.7, rel=1e-6)
    assert result["load_if_ohm"] == pytest.approx(700.0, rel=1e-6)
    assert result["gate_ratio"] == pytest.approx(0.8, rel=1e-6)
    assert result["load_dc_ohm"] == pytest.approx(2000.0, rel=1e-9)
    product = 7e-3 * 0.5 * 0.7 * 700.0 * 0.8
    assert result["mixer_gain_db"] == pytest.approx(20 * np.log10(product), abs=1e-6)


def test_other_terms_move_only_their_own_figure():
    result = figures(plots(share=0.25, load_if=1400.0, rf_in_p=0.8))
    assert result["switch_share"] == pytest.approx(0.25, rel=1e-6)
    assert result["load_if_ohm"] == pytest.approx(1400.0, rel=1e-6)
    assert result["switching"] == pytest.approx(0.7, rel=1e-6)


def test_a_dead_load_or_source_is_refused():
    with pytest.raises(measure.MeasureError):
        figures(plots(current=-1e-4))
    records = plots()
    records[1].vectors["v(rf_emf)"] = tone(3.0e-3, RF_HZ)
    with pytest.raises(measure.MeasureError):
        figures(records)


def test_a_missing_vector_is_refused():
    records = plots()
    del records[1].vectors["i(switch_n)"]
    with pytest.raises(Exception):
        figures(records)
