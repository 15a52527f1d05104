import numpy as np
import pytest

from rxfe import measure, post
from rxfe.raw import Plot, RawFileError

LOWER_HZ = np.logspace(8, 10, 201)
UPPER_HZ = np.linspace(10e9, 30e9, 201)
EMF = 2.0
S11 = 0.5j
S21 = -3.0


def options():
    return post.parse(["stability"])


def ac_plot(frequency, **vectors):
    plot = Plot("AC Analysis", True, {"frequency": np.asarray(frequency, dtype=float)})
    plot.vectors.update({name: np.asarray(value, dtype=complex) for name, value in vectors.items()})
    return plot


def dip(frequency, dips, floor=3.0):
    """mu of `floor` with a dip to each (hertz, mu) given, a tenth of a decade wide."""
    mu = np.full(frequency.size, floor)
    for hertz, value in dips:
        mu = np.minimum(mu, floor - (floor - value) * np.exp(-(np.log10(frequency / hertz) / 0.1) ** 2))
    return mu


def port_runs(frequency, mu):
    """Both port runs of a unilateral two-port whose S22 gives this mu.

    With S12 = 0, mu = (1 - |S11|^2) / |S22 - S11 S22 conj(S11)| = 1 / |S22|.
    The complex S11 makes a mu without its conjugate read 0.6 / |S22|. Each
    port is driven by an emf of 2 V through 50 ohm, so its incident wave is
    1 V and the port voltages are 1 + S11 and S21, then 0 and 1 + S22.
    """
    s22 = 1 / mu
    zero = np.zeros(frequency.size)
    emf = np.full(frequency.size, EMF)
    forward = ac_plot(frequency, **{"v(rfin)": emf / 2 * (1 + S11), "v(port2)": emf / 2 * S21,
                                    "v(rf_emf)": emf, "v(port2_emf)": zero})
    reverse = ac_plot(frequency, **{"v(rfin)": zero, "v(port2)": emf / 2 * (1 + s22),
                                    "v(rf_emf)": zero, "v(port2_emf)": emf})
    return forward, reverse


def setting_plots(dips, upper_hz=UPPER_HZ, floor=3.0):
    """The four plots of one gain setting in the bench's order."""
    lower_forward, lower_reverse = port_runs(LOWER_HZ, dip(LOWER_HZ, dips, floor))
    upper_forward, upper_reverse = port_runs(upper_hz, dip(upper_hz, dips, floor))
    return [lower_forward, upper_forward, lower_reverse, upper_reverse]


# full gain: 1.5 at 1 GHz below 10 GHz, 1.2 at 20 GHz above; low gain: 1.3 at
# 3.162 GHz below, 1.4 at 15 GHz above. Both ends of every sweep stay at 3.
FIRST = ((1e9, 1.5), (20e9, 1.2))
SECOND = ((10 ** 9.5, 1.3), (15e9, 1.4))


@pytest.mark.parametrize("full, low", [(FIRST, SECOND), (SECOND, FIRST)])
def test_stability_figures_of_dips_inside_the_sweeps(full, low):
    figures = dict(post.stability(setting_plots(full) + setting_plots(low), options()))
    for label, dips in (("full_gain", full), ("low_gain", low)):
        below = [item for item in dips if item[0] <= 10e9]
        lowest = min(dips, key=lambda item: item[1])
        assert figures[f"mu_{label}"] / below[0][1] == pytest.approx(1, abs=1e-9)
        assert figures[f"mu_{label}_at_ghz"] / (below[0][0] / 1e9) == pytest.approx(1, abs=1e-9)
        assert figures[f"mu_{label}_to_30ghz"] / lowest[1] == pytest.approx(1, abs=1e-9)
        assert figures[f"mu_{label}_to_30ghz_at_ghz"] / (lowest[0] / 1e9) == pytest.approx(
            1, abs=1e-9)
    assert figures["mu_min"] / 1.3 == pytest.approx(1, abs=1e-9)


def test_stability_mu_min_stays_below_10_ghz():
    # the full-gain setting's only dip lies above 10 GHz, so mu_min is the low-gain one
    plots = setting_plots(((20e9, 1.1),)) + setting_plots(((10 ** 9.3, 1.6),))
    figures = dict(post.stability(plots, options()))
    assert figures["mu_full_gain"] == pytest.approx(3.0, abs=1e-3)
    assert figures["mu_full_gain_to_30ghz"] == pytest.approx(1.1, abs=1e-9)
    assert figures["mu_min"] / 1.6 == pytest.approx(1, abs=1e-9)


def test_stability_reads_a_dip_at_10_ghz_from_both_sweeps():
    plots = setting_plots(((10e9, 1.05),)) + setting_plots(FIRST)
    figures = dict(post.stability(plots, options()))
    assert figures["mu_full_gain"] == pytest.approx(1.05, abs=1e-9)
    assert figures["mu_full_gain_at_ghz"] == pytest.approx(10.0, abs=1e-9)
    assert figures["mu_min"] == pytest.approx(1.05, abs=1e-9)


def test_stability_prints_the_worst_to_30_ghz(capsys):
    dict(post.stability(setting_plots(FIRST) + setting_plots(SECOND), options()))
    assert "1.2000 at 20.000 GHz (full_gain)" in capsys.readouterr().out


def test_stability_with_a_swapped_run_is_caught():
    plots = setting_plots(FIRST) + setting_plots(SECOND)
    plots[2], plots[3] = plots[0], plots[1]
    with pytest.raises(measure.MeasureError):
        dict(post.stability(plots, options()))


def test_stability_without_the_low_gain_runs_is_an_error():
    with pytest.raises(RawFileError):
        dict(post.stability(setting_plots(FIRST) + setting_plots(SECOND)[:3], options()))


@pytest.mark.parametrize("upper_hz", [np.linspace(10e9, 25e9, 151), np.linspace(11e9, 30e9, 191),
                                      np.linspace(10e9, 30e9, 21)])
def test_stability_sweep_that_misses_its_range_is_an_error(upper_hz):
    plots = setting_plots(FIRST, upper_hz) + setting_plots(SECOND)
    with pytest.raises(measure.MeasureError, match="stability sweep"):
        dict(post.stability(plots, options()))


@pytest.mark.parametrize("change", ["negative", "falling", "nan"])
def test_stability_refuses_a_garbled_frequency_scale(change):
    plots = setting_plots(FIRST) + setting_plots(SECOND)
    for plot in plots[4:]:
        frequency = plot.vectors["frequency"].copy()
        if change == "negative":
            frequency = -frequency
        elif change == "falling":
            frequency[[10, 11]] = frequency[[11, 10]]
        else:
            frequency[5] = np.nan
        plot.vectors["frequency"] = frequency
    with pytest.raises(measure.MeasureError, match="frequenc"):
        dict(post.stability(plots, options()))
