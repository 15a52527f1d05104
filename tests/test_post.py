import math
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rxfe import measure, post
from rxfe.deck import DeckError, source_tones
from rxfe.raw import Plot, RawFileError

STEP = 10e-12
TIME = np.arange(0, 200e-9 + STEP / 2, STEP)
CHAIN_DECK = """chain
Vrf rf_emf 0 dc 0 sin(0 6.325m 2.45G)
Rrf rf_emf rfin 50
.control
tran 20p 400n 0 20p
.endc
"""


def tone(amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * TIME + phase)


def options(bench, *arguments, tones=None):
    parsed = post.parse([bench, *arguments])
    parsed.tones = tones if tones is not None else {2.45e9: 6.325e-3}
    return parsed


def transient(**vectors):
    plot = Plot("Transient Analysis", False, {"time": TIME})
    plot.vectors.update({name.lower(): value for name, value in vectors.items()})
    return plot


def chain_plot(gain=10.0, low_side="follower_n"):
    # 6.325 mV emf is 3.1625 mV available; a gain of 10 makes 31.625 mV at the IF
    output = tone(gain * 6.325e-3 / 2, 340e6)
    other = "follower_p" if low_side == "follower_n" else "follower_n"
    swing = np.cos(2 * np.pi * 2.11e9 * TIME)
    return transient(**{
        "v(rf_emf)": tone(6.325e-3, 2.45e9), "v(ifp)": 0.9 + output / 2, "v(ifn)": 0.9 - output / 2,
        "v(xdut.ifmp)": 1.2 + tone(0.02, 2.11e9), "v(xdut.ifmn)": 1.2 - tone(0.02, 2.11e9),
        f"i({low_side})": 1e-3 + 0.6e-3 * swing, f"i({other})": 1e-3 + 0.2e-3 * swing})


@pytest.mark.parametrize("low_side", ["follower_p", "follower_n"])
def test_chain_figures_of_known_waves(low_side):
    figures = dict(post.chain([chain_plot(10.0, low_side)], options("chain")))
    assert figures["conv_gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["lo_residue_v"] == pytest.approx(0.04, abs=1e-4)
    assert figures["follower_min_ratio"] == pytest.approx(0.4, abs=2e-3)


def test_chain_gain_follows_the_deck_and_not_the_record():
    # the record's emf is 0.1 dB low, as a 20 ps record of 2.45 GHz reads
    plot = chain_plot(10.0)
    plot.vectors["v(rf_emf)"] = plot["v(rf_emf)"] * 10 ** (-0.1 / 20)
    figures = dict(post.chain([plot], options("chain")))
    assert figures["conv_gain_db"] == pytest.approx(20.0, abs=0.005)


def test_chain_refuses_a_record_whose_source_is_not_the_deck_s():
    plot = chain_plot(10.0)
    plot.vectors["v(rf_emf)"] = plot["v(rf_emf)"] * 2
    with pytest.raises(measure.MeasureError):
        dict(post.chain([plot], options("chain")))


def test_chain_without_a_transient_is_an_error():
    with pytest.raises(RawFileError):
        dict(post.chain([ac_plot(np.array([1e9, 2e9]), **{"v(ifp)": [1, 1]})], options("chain")))


def twotone_plot(low, high, a3, gain_hi=1, bias_hi=0, gain=3.0):
    """An ideal mixer of `gain` behind a cubic a1 x + a3 x^3 with a1 = 1, pins at 1.8 V or 0 V."""
    output = gain * (tone(low + 0.75 * a3 * low * (low ** 2 + 2 * high ** 2), 340e6)
                     + tone(high + 0.75 * a3 * high * (high ** 2 + 2 * low ** 2), 360e6)
                     + tone(0.75 * a3 * low ** 2 * high, 320e6)
                     + tone(0.75 * a3 * high ** 2 * low, 380e6))
    emf = tone(2 * low, 2.45e9) + tone(2 * high, 2.47e9)
    return transient(**{"v(rf_emf)": emf, "v(ifp)": 0.9 + output / 2, "v(ifn)": 0.9 - output / 2,
                        "v(lnaout)": rf_cubic(low, high, 4 * a3),
                        "i(gm_drain)": 1e-3 * rf_cubic(low, high, a3 / 4),
                        "v(gain_hi)": np.full_like(TIME, 1.8 * gain_hi),
                        "v(bias_hi)": np.full_like(TIME, 1.8 * bias_hi)})


def intercept_dbm(a3):
    # 4/3 a1 / |a3| squared in volts of available amplitude, into 50 ohm
    return 10 * math.log10(4 / 3 / abs(a3) / 100 * 1e3)


def twotone_options(low=0.02, high=0.01):
    return options("twotone", tones={2.45e9: 2 * low, 2.47e9: 2 * high})


@pytest.mark.parametrize("louder_low", [True, False])
def test_twotone_takes_its_tones_from_the_deck(louder_low):
    # a3 = -0.2 puts the intercept at 10 log10(6.667 / 100 * 1e3) = 18.24 dBm
    low, high = (0.02, 0.01) if louder_low else (0.01, 0.02)
    plot = twotone_plot(low, high, -0.2)
    figures = dict(post.twotone([plot], twotone_options(low, high)))
    expected = intercept_dbm(-0.2)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.02)
    assert figures["iip3_dbm"] == min(figures["iip3_low_side_dbm"], figures["iip3_high_side_dbm"])

    # the stages ahead of the switches keep their own intercepts: 6 dB lower
    # for a3 four times larger, 6 dB higher for a quarter
    assert figures["iip3_lnaout_dbm"] == pytest.approx(expected - 6.02, abs=0.1)
    assert figures["iip3_gm_current_dbm"] == pytest.approx(expected + 6.02, abs=0.1)

    # the lower tone, compressed by 0.75 a3 (low^2 + 2 high^2), behind a gain of 3
    compression = 1 - 0.75 * 0.2 * (low ** 2 + 2 * high ** 2)
    assert figures["tone_gain_db"] == pytest.approx(20 * math.log10(3 * compression), abs=0.01)
    assert "iip3_rise_db" not in figures


@pytest.mark.parametrize("setting", [{"gain_hi": 0}, {"bias_hi": 1}])
@pytest.mark.parametrize("a3, rise", [(-0.05, 6.02), (-0.8, -6.02)])
def test_twotone_rise_is_the_setting_under_test_less_the_nominal(setting, a3, rise):
    under_test = twotone_plot(0.02, 0.01, a3, gain=1.5, **setting)
    nominal = twotone_plot(0.02, 0.01, -0.2)
    figures = dict(post.twotone([under_test, nominal], twotone_options()))
    assert figures["iip3_dbm"] == pytest.approx(intercept_dbm(a3), abs=0.02)
    assert figures["iip3_nominal_dbm"] == pytest.approx(intercept_dbm(-0.2), abs=0.02)
    assert figures["iip3_rise_db"] == pytest.approx(rise, abs=0.03)
    assert figures["tone_gain_db"] == pytest.approx(20 * math.log10(1.5), abs=0.02)


def test_twotone_of_a_static_setting_without_its_nominal_run_is_an_error():
    with pytest.raises(measure.MeasureError):
        dict(post.twotone([twotone_plot(0.02, 0.01, -0.2, bias_hi=1)], twotone_options()))


def test_twotone_with_a_second_run_that_is_not_nominal_is_an_error():
    runs = [twotone_plot(0.02, 0.01, -0.2, bias_hi=1), twotone_plot(0.02, 0.01, -0.2, gain_hi=0)]
    with pytest.raises(measure.MeasureError):
        dict(post.twotone(runs, twotone_options()))


def test_twotone_of_the_nominal_setting_with_a_second_run_is_an_error():
    runs = [twotone_plot(0.02, 0.01, -0.2), twotone_plot(0.02, 0.01, -0.2)]
    with pytest.raises(measure.MeasureError):
        dict(post.twotone(runs, twotone_options()))


def test_twotone_with_a_pin_neither_high_nor_low_is_an_error():
    plot = twotone_plot(0.02, 0.01, -0.2)
    plot.vectors["v(bias_hi)"] = np.full_like(TIME, 0.9)
    with pytest.raises(measure.MeasureError):
        dict(post.twotone([plot], twotone_options()))


def test_twotone_without_its_pin_record_is_an_error():
    plot = twotone_plot(0.02, 0.01, -0.2)
    del plot.vectors["v(gain_hi)"]
    with pytest.raises(RawFileError):
        dict(post.twotone([plot], twotone_options()))


def rf_cubic(low, high, a3):
    """Tones and IM3 at RF of a1 x + a3 x^3 with a1 = 1."""
    return (tone(low + 0.75 * a3 * low * (low ** 2 + 2 * high ** 2), 2.45e9)
            + tone(high + 0.75 * a3 * high * (high ** 2 + 2 * low ** 2), 2.47e9)
            + tone(0.75 * a3 * low ** 2 * high, 2.43e9)
            + tone(0.75 * a3 * high ** 2 * low, 2.49e9))


def ac_plot(frequency, **vectors):
    plot = Plot("AC Analysis", True, {"frequency": frequency})
    plot.vectors.update({name.lower(): np.asarray(value, dtype=complex)
                         for name, value in vectors.items()})
    return plot


def s11_plot(peak, outside=0.9):
    """S11 of `peak` at 2.48 GHz falling to a tenth of it at 2.40 GHz, and `outside` beyond the band."""
    frequency = np.linspace(2.30e9, 2.58e9, 29)
    s11 = np.where((frequency >= 2.40e9 - 1) & (frequency <= 2.48e9 + 1),
                   peak * (0.1 + 0.9 * (frequency - 2.40e9) / 0.08e9), outside)
    emf = np.full(frequency.size, 2.0)
    return ac_plot(frequency, **{"v(rfin)": emf * (1 + s11) / 2, "v(rf_emf)": emf})


@pytest.mark.parametrize("full, low", [(0.2, 0.4), (0.4, 0.2)])
def test_sparam_worst_of_both_settings(full, low):
    figures = dict(post.sparam([s11_plot(full), s11_plot(low)], options("sparam")))
    assert figures["s11_full_gain_db"] == pytest.approx(20 * math.log10(full), abs=1e-6)
    assert figures["s11_low_gain_db"] == pytest.approx(20 * math.log10(low), abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-6)



def wide_s11_plot(low_edge, high_edge, stop=4e9):
    """A 1 GHz to `stop` sweep in 5 MHz steps, |S11| 0.9 outside the band and linear across it."""
    frequency = np.linspace(1e9, stop, int(round((stop - 1e9) / 5e6)) + 1)
    inside = (frequency >= 2.40e9 - 1) & (frequency <= 2.48e9 + 1)
    slope = (frequency - 2.40e9) / 0.08e9
    s11 = np.where(inside, low_edge + (high_edge - low_edge) * slope, 0.9)
    emf = np.full(frequency.size, 2.0)
    return ac_plot(frequency, **{"v(rfin)": emf * (1 + s11) / 2, "v(rf_emf)": emf})


@pytest.mark.parametrize("full, low", [((0.1, 0.3), (0.2, 0.05)), ((0.2, 0.05), (0.1, 0.3))])
def test_s11_curve_reads_the_band_of_its_wide_sweep(full, low):
    plots = [wide_s11_plot(*full), wide_s11_plot(*low)]
    figures = dict(post.BENCHES["s11_curve"](plots, options("s11_curve")))
    assert figures["s11_full_gain_db"] == pytest.approx(20 * math.log10(max(full)), abs=1e-6)
    assert figures["s11_low_gain_db"] == pytest.approx(20 * math.log10(max(low)), abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-6)


def test_sparam_and_supply_refuse_a_negative_frequency():
    plots = [s11_plot(0.2), s11_plot(0.4)]
    plots[1].vectors["frequency"] = -plots[1]["frequency"][::-1]
    with pytest.raises(measure.MeasureError, match="positive"):
        dict(post.sparam(plots, options("sparam")))
    frequency = np.logspace(8, 10, 201)
    supplies = [ac_plot(-frequency[::-1] if name == "lo" else frequency,
                        **{f"v(die_vdd_{name})": resonance(10.0, frequency)})
                for name in post.SUPPLIES]
    with pytest.raises(measure.MeasureError, match="positive"):
        dict(post.supply(supplies, options("supply")))


def test_s11_curve_without_its_low_gain_run_is_an_error():
    with pytest.raises(RawFileError):
        dict(post.BENCHES["s11_curve"]([wide_s11_plot(0.1, 0.3)], options("s11_curve")))


def test_s11_curve_that_stops_short_of_the_band_is_an_error():
    plots = [wide_s11_plot(0.1, 0.3, stop=2.3e9), wide_s11_plot(0.1, 0.3, stop=2.3e9)]
    with pytest.raises(measure.MeasureError):
        dict(post.BENCHES["s11_curve"](plots, options("s11_curve")))

def test_lo_leakage_is_read_across_the_source_resistor():
    # 10 mV peak across 50 ohm is -30 dBm; the emf node carries a larger LO tone that must cancel
    emf = tone(0.1, 2.11e9)
    plot = transient(**{"v(rf_emf)": emf, "v(rfin)": emf + tone(0.01, 2.11e9, 0.3)})
    figures = dict(post.loleak([plot], options("loleak")))
    assert figures["lo_at_rf_dbm"] == pytest.approx(-30.0, abs=1e-3)


def ramp_plot(start_fraction, reached_fraction, full=1.8):
    time = np.linspace(0, 2e-6, 2001)
    supply = np.interp(time, [0, 1e-6, 2e-6],
                       [start_fraction * full, reached_fraction * full, full])
    return Plot("Transient Analysis", False, {"time": time, "v(vdd_bias)": supply})


@pytest.mark.parametrize("start, reached, accepted", [
    (0.0, 1.0, True),
    (0.005, 0.995, True),
    (0.02, 1.0, False),
    (-0.02, 1.0, False),
    (0.0, 0.98, False),
    (1.0, 1.0, False),
])
def test_ramp_guard(start, reached, accepted):
    plot = ramp_plot(start, reached)
    if accepted:
        post.ramp_from_zero(plot, 1e-6)
    else:
        with pytest.raises(measure.MeasureError):
            post.ramp_from_zero(plot, 1e-6)


def test_ramp_guard_on_a_dead_supply():
    with pytest.raises(measure.MeasureError):
        post.ramp_from_zero(ramp_plot(0.0, 0.0, full=0.0), 1e-6)


def test_deck_tones_of_the_benches():
    assert source_tones(CHAIN_DECK) == {2.45e9: pytest.approx(6.325e-3)}
    twotone = ("x\nVrf_low rf_emf rf_mid dc 0 sin(0 11.25m 2.450G)\n"
               "Vrf_high rf_mid 0 dc 0\n+ sin(0 11.25m 2.470G)\n")
    assert source_tones(twotone) == {2.45e9: pytest.approx(11.25e-3),
                                     2.47e9: pytest.approx(11.25e-3)}
    assert source_tones("x\nVRF a 0 SIN(0, 2MEG, 1e9)\n") == {1e9: pytest.approx(2e6)}


@pytest.mark.parametrize("deck", [
    "x\nVlo lo_emf 0 dc 0 sin(0 0.6325 2.11G)\n",
    "x\nVrf rf_emf 0 dc 0 ac 1\n",
    "x\n* Vrf rf_emf 0 sin(0 6.325m 2.45G)\n",
    "x\n.control\nVrf rf_emf 0 sin(0 6.325m 2.45G)\n.endc\n",
    "x\nVrf rf_emf 0 sin(0 {amp} 2.45G)\n",
    "x\nVrf rf_emf 0 sin(0 6.325m 2.45G 1n)\n",
])
def test_deck_without_a_plain_rf_source_is_an_error(deck):
    with pytest.raises(DeckError):
        source_tones(deck)


def binary_transient(path, vectors):
    names = list(vectors)
    header = ("Title: case\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {TIME.size}\nVariables:\n"
              + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
              + "Binary:\n")
    table = np.column_stack([vectors[name] for name in names])
    path.write_bytes(header.encode() + struct.pack(f"<{table.size}d", *table.ravel()))


def test_post_takes_the_deck_beside_the_raw_file(tmp_path):
    plot = chain_plot(10.0)
    binary_transient(tmp_path / "chain.raw", {"time": TIME, **plot.vectors})
    with open(tmp_path / "chain.raw", "ab") as stream:
        stream.write((tmp_path / "chain.raw").read_bytes())
    command = [sys.executable, "-m", "rxfe.post", "chain", "--raw", str(tmp_path / "chain.raw")]

    missing = subprocess.run(command, capture_output=True, text=True)
    assert missing.returncode != 0
    assert "error" in missing.stderr

    (tmp_path / "run.sp").write_text(CHAIN_DECK)
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "conv_gain_db = 20" in result.stdout


def test_power_splits_by_supply():
    # 1.8 V with 1, 2, 3, 4 and 5 mA drawn: 1.8 mW up to 9 mW, 27 mW in all
    vectors = {}
    for index, name in enumerate(post.SUPPLIES):
        vectors[f"v(vdd_{name})"] = np.full_like(TIME, 1.8)
        vectors[f"i(vdd_{name})"] = np.full_like(TIME, -(index + 1) * 1e-3)
    figures = dict(post.power([transient(**vectors)], options("power")))
    assert figures["supply_mw"] == pytest.approx(27.0)
    for index, name in enumerate(post.SUPPLIES):
        assert figures[f"supply_{name}_mw"] == pytest.approx(1.8 * (index + 1))


def test_chain_if_common_mode_is_the_mean_of_both_outputs():
    plot = chain_plot(10.0)
    plot.vectors["v(ifp)"] = plot.vectors["v(ifp)"] + 0.05
    plot.vectors["v(ifn)"] = plot.vectors["v(ifn)"] - 0.15
    figures = dict(post.chain([plot], options("chain")))
    assert figures["if_common_v"] == pytest.approx(0.85, abs=1e-4)


def resonance(ohms, frequency):
    # parallel 1 nH and 10 pF, peak of `ohms` at 1.59 GHz
    omega = 2j * np.pi * frequency
    return 1 / (1 / ohms + 1 / (omega * 1e-9) + omega * 10e-12)


@pytest.mark.parametrize("loudest", [0, 4])
def test_supply_takes_the_highest_peak_in_either_order(loudest):
    frequency = np.logspace(8, 10, 801)
    plots = []
    for index, name in enumerate(post.SUPPLIES):
        ohms = 25.0 if index == loudest else 10.0 + index
        plots.append(ac_plot(frequency, **{f"v(die_vdd_{name})": resonance(ohms, frequency)}))
    figures = dict(post.supply(plots, options("supply")))
    assert figures["z_peak_ohm"] == pytest.approx(25.0, rel=1e-3)
    assert figures[f"z_{post.SUPPLIES[loudest]}_peak_ohm"] == pytest.approx(25.0, rel=1e-3)
    assert figures[f"z_{post.SUPPLIES[loudest]}_peak_ghz"] == pytest.approx(1.5915, rel=1e-2)


def headroom_plots(op_vds, tran_vds):
    device = "@m.xdut.xmix.xm1.msky130_fd_pr__nfet_01v8"
    operating = Plot("Operating Point", False, {
        f"{device}[vds]": np.array([op_vds]), f"{device}[vdsat]": np.array([0.2])})
    driven = transient(**{f"v({device}[vds])": np.full_like(TIME, tran_vds),
                          f"v({device}[vdsat])": np.full_like(TIME, 0.2)})
    return [operating, driven]


@pytest.mark.parametrize("op_vds, tran_vds, worst", [(0.26, 0.4, 60.0), (0.4, 0.27, 70.0)])
def test_headroom_takes_the_smaller_of_op_and_transient(op_vds, tran_vds, worst):
    figures = dict(post.headroom(headroom_plots(op_vds, tran_vds), options("headroom")))
    assert figures["headroom_op_mv"] == pytest.approx((op_vds - 0.2) * 1e3)
    assert figures["headroom_tran_mv"] == pytest.approx((tran_vds - 0.2) * 1e3)
    assert figures["headroom_mv"] == pytest.approx(worst)


def mixer_plot(lnaout=0.1, gates=0.05, lo=0.4, bounce_hz=2.11e9):
    # the emf is 6.325 mV at 2.45 GHz as in the deck's tone; LNAOUT and the gates are set apart
    ground = 0.01 * np.sin(2 * np.pi * bounce_hz * TIME)
    return transient(**{
        "v(rf_emf)": tone(6.325e-3, 2.45e9) + ground, "v(die_vss)": ground,
        "v(lnaout)": tone(lnaout, 2.45e9) + ground,
        "v(ifmp)": 0.9 + tone(gates / 2, 340e6), "v(ifmn)": 0.9 - tone(gates / 2, 340e6),
        "v(lop)": 1.2 + tone(lo / 2, 2.11e9), "v(lon)": 1.2 - tone(lo / 2, 2.11e9)})


@pytest.mark.parametrize("lnaout, gates, gain_db", [(0.1, 0.2, 6.0206), (0.2, 0.1, -6.0206)])
def test_mixer_gain_is_gates_over_lnaout(lnaout, gates, gain_db):
    figures = dict(post.mixer_gain([mixer_plot(lnaout, gates)], options("mixer_gain")))
    assert figures["conv_gain_db"] == pytest.approx(gain_db, abs=1e-3)
    # available gain: from half the 6.325 mV emf
    assert figures["available_gain_db"] == pytest.approx(20 * np.log10(gates / 3.1625e-3), abs=1e-3)
    assert figures["lo_swing_v"] == pytest.approx(0.4, rel=1e-4)


@pytest.mark.parametrize("lnaout, gates, gain_db", [(0.1, 0.2, 6.0206), (0.2, 0.1, -6.0206)])
def test_mixer_gain_takes_out_a_ground_bounce_at_the_signal(lnaout, gates, gain_db):
    # 10 mV of bounce at 2.45 GHz in quadrature, where it is left in, reads the emf
    # 5.4 dB high and LNAOUT 0.01 to 0.04 dB high
    plot = mixer_plot(lnaout, gates, bounce_hz=2.45e9)
    figures = dict(post.mixer_gain([plot], options("mixer_gain")))
    assert figures["conv_gain_db"] == pytest.approx(gain_db, abs=1e-3)
    assert figures["available_gain_db"] == pytest.approx(20 * np.log10(gates / 3.1625e-3), abs=1e-3)


def test_mixer_gain_with_the_ground_bounce_left_in_the_source_is_refused():
    plot = mixer_plot(bounce_hz=2.45e9)
    plot.vectors["v(die_vss)"] = np.zeros_like(TIME)
    with pytest.raises(measure.MeasureError):
        dict(post.mixer_gain([plot], options("mixer_gain")))


def test_mixer_gain_needs_its_lo_record():
    plot = mixer_plot()
    del plot.vectors["v(lon)"]
    with pytest.raises(RawFileError):
        dict(post.mixer_gain([plot], options("mixer_gain")))


def test_headroom_refuses_a_run_without_every_saturated_finger():
    netlists = [str(path) for path in sorted(Path("build/netlist").glob("*.spice"))]
    with pytest.raises(measure.MeasureError, match="saturated fingers"):
        dict(post.headroom(headroom_plots(0.4, 0.4), options("headroom", "--netlist", *netlists)))
