import math

import pytest

from rxfe import budget


def textbook():
    lna = budget.stage_from_power_terms("lna", 20.0, 2.0, -10.0)
    mixer = budget.stage_from_power_terms("mixer", 10.0, 10.0, 5.0)
    return lna, mixer


def test_cascade_forward_order():
    gain, nf, iip3 = budget.cascade(list(textbook()))
    assert gain == pytest.approx(30.0)
    assert nf == pytest.approx(10 * math.log10(1.5849 + 9 / 100), abs=1e-3)
    expected = -10 * math.log10(1 / 0.1 + 100 / 3.1623)
    assert iip3 == pytest.approx(expected, abs=0.01)


def test_cascade_reverse_order():
    lna, mixer = textbook()
    gain, nf, iip3 = budget.cascade([mixer, lna])
    assert gain == pytest.approx(30.0)
    assert nf == pytest.approx(10 * math.log10(10 + 0.5849 / 10), abs=1e-3)
    expected = -10 * math.log10(1 / 3.1623 + 10 / 0.1)
    assert iip3 == pytest.approx(expected, abs=0.01)




OMEGA = 2 * math.pi * budget.RF_HZ


def simple_point(**changes):
    """Reactances at 2.45 GHz: Lg 100 ohm (12.5 ohm loss at Q = 8), Cgs -100 ohm,
    Ls 8 ohm (1 ohm loss), route 4 ohm; gate resistance 7.5 ohm, load 50 ohm."""
    values = dict(gate_farads=1 / (OMEGA * 100), gate_henries=100 / OMEGA,
                  source_henries=8 / OMEGA, route_henries=4 / OMEGA, gate_ohms=7.5,
                  gm=0.02, load_ohms=50.0, feedback_ohms=1e30, feedback_farads=1e-12,
                  output_farads=0.0, pad_farads=0.0)
    values.update(changes)
    return budget.LnaPoint(**values)


def test_degenerated_input_and_gain_by_hand():
    # Zls = 1 + 12j; gm Zls / (j w Cgs) = 0.02 (1 + 12j)(-100j) = 24 - 2j
    # Zin = 12.5 + 7.5 + 100j - 100j + 1 + 12j + 24 - 2j = 45 + 10j
    # S11 = (-5 + 10j) / (95 + 10j), |S11| = 11.1803 / 95.5249 = 0.117041, -18.633 dB
    # vgs = -100j / (95 + 10j) per volt of emf, vout = 0.02 x 50 x 100 / 95.5249 = 1.046847,
    # gain from the available voltage 2.093694, 6.4185 dB
    result = budget.lna_response(simple_point())
    assert result["input_ohms"] == pytest.approx(45 + 10j, abs=1e-6)
    assert result["s11_db"] == pytest.approx(-18.633, abs=2e-3)
    assert result["gain_db"] == pytest.approx(6.4185, abs=2e-3)


def test_pad_capacitance_by_hand():
    # gm = 0 and the pad at -200j ohm: gate branch 1/(1 - 88j) in parallel with j/200,
    # 1 / (1.29116e-4 + 0.0163622j) = 0.48224 - 61.1125j, so Zin = 20.48224 + 38.8875j
    result = budget.lna_response(simple_point(gm=0.0, pad_farads=1 / (OMEGA * 200)))
    assert result["input_ohms"] == pytest.approx(20.48224 + 38.8875j, abs=2e-3)


def test_feedback_branch_by_hand():
    # gm = 0, no Cgs: the gate reaches ground only through Rf, Cf and the load, so
    # Zin = 20 + 100j + 100 - 50j + 30 = 150 + 50j and S11 = (100 + 50j) / (200 + 50j),
    # 111.803 / 206.155 = 0.542326, -5.3148 dB; vout = 30 / 206.155 = 0.145522,
    # gain 0.291043, -10.7207 dB. Every resistor is in one series loop with the
    # source, so its noise share is its value over 50 ohm, except the load, which
    # sees the rest of the loop in parallel: |170 + 50j|^2 / (50 x 30) = 20.9333
    point = simple_point(gm=0.0, gate_farads=1e-30, feedback_ohms=100.0,
                         feedback_farads=1 / (OMEGA * 50), load_ohms=30.0)
    result = budget.lna_response(point)
    assert result["input_ohms"] == pytest.approx(150 + 50j, abs=1e-3)
    assert result["s11_db"] == pytest.approx(-5.3148, abs=2e-3)
    assert result["gain_db"] == pytest.approx(-10.7207, abs=2e-3)
    shares = result["shares"]
    assert shares["gate coil"] == pytest.approx(0.25, rel=1e-6)
    assert shares["gate resistance"] == pytest.approx(0.15, rel=1e-6)
    assert shares["feedback"] == pytest.approx(2.0, rel=1e-6)
    assert shares["load"] == pytest.approx(20.9333, rel=1e-4)


def test_built_point_is_printed():
    text = budget.report(budget.LnaPoint())
    for line in ("0.31 pF", "6.00 nH, 0.30 nH", "8.1 ohm", "13 pH", "100 fF", "55 ohm",
                 "3000 ohm, 1.80 pF", "85 mS"):
        assert line in text


def made_up_mixer(**changes):
    # 10 mS x 0.5 x 0.5 x 400 ohm x 0.5 = 0.5, -6.0206 dB
    values = dict(gm=10e-3, switch_share=0.5, switching=0.5, load_dc_ohms=800.0,
                  load_if_ohms=400.0, gate_ratio=0.5)
    values.update(changes)
    return budget.MixerPoint(**values)


def test_mixer_gain_of_a_made_up_point():
    assert budget.mixer_gain_db(made_up_mixer()) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("name", ["gm", "switch_share", "switching", "load_if_ohms", "gate_ratio"])
@pytest.mark.parametrize("factor, change_db", [(2.0, 6.0206), (0.5, -6.0206)])
def test_mixer_gain_follows_each_factor(name, factor, change_db):
    point = made_up_mixer()
    changed = made_up_mixer(**{name: getattr(point, name) * factor})
    difference = budget.mixer_gain_db(changed) - budget.mixer_gain_db(point)
    assert difference == pytest.approx(change_db, abs=1e-4)


def test_mixer_gain_without_conversion_is_an_error():
    with pytest.raises(ValueError):
        budget.mixer_gain_db(made_up_mixer(switching=0.0))


def test_mixer_report_of_a_made_up_point():
    # the filter takes 800 ohm at DC to 400 ohm at the IF, -6.02 dB
    text = "\n".join(budget.mixer_report(made_up_mixer()))
    for line in ("10.00 mS", "0.50 of the Gm current", "0.500", "800 ohm at DC",
                 "400 ohm at 340 MHz (-6.02 dB)", "gates  0.50", "-6.02 dB from LNAOUT"):
        assert line in text


def test_cascade_takes_the_mixer_as_built():
    stages = budget.plan_stages(mixer=made_up_mixer())
    assert [stage.name for stage in stages] == ["lna", "mixer", "if_buffer"]
    assert stages[1].gain_db == pytest.approx(-6.0206, abs=1e-4)
    gain, _, _ = budget.cascade(stages)
    assert gain == pytest.approx(15.0 - 6.0206 - 2.5, abs=1e-4)
    doubled, _, _ = budget.cascade(budget.plan_stages(mixer=made_up_mixer(gm=20e-3)))
    assert doubled - gain == pytest.approx(6.0206, abs=1e-4)


def test_built_mixer_is_printed():
    # make mixer-terms at tt, extracted: 7.14 mS, 46.6 %, 0.703, 1721 and 673 ohm, 0.645, 0.13 dB
    text = budget.report(budget.LnaPoint())
    for line in ("7.14 mS", "0.47 of the Gm current", "switching factor     0.703",
                 "1721 ohm at DC, 673 ohm at 340 MHz", "gates  0.65", "0.13 dB from LNAOUT"):
        assert line in text
