import numpy as np
import pytest

from rxfe import measure, post
from rxfe.raw import Plot, RawFileError

TIME = np.linspace(0, 5e-6, 5001)
RAMP_END = 1e-6
FINALS = {name: -(index + 1) * 1e-3 for index, name in enumerate(post.SUPPLIES)}


def options():
    return post.parse(["startup"])


def wave(final, settle, overshoot=1.05, after=None):
    """Zero until the ramp ends, then `overshoot` times final until `settle` after it, then final.

    With `after` = (seconds, level), the wave sits at level times final from
    `seconds` after the ramp until `settle`.
    """
    current = np.zeros_like(TIME)
    current[TIME >= RAMP_END] = overshoot * final
    if after is not None:
        current[TIME >= RAMP_END + after[0]] = after[1] * final
    current[TIME >= RAMP_END + settle - 1e-12] = final
    return current


def plots(settles, finals=None, ramp=(0.0, 1.8), **changes):
    finals = dict(FINALS if finals is None else finals)
    operating = Plot("Operating Point", False, {
        f"i(vdd_{name})": np.array([final]) for name, final in finals.items()})
    supply = np.interp(TIME, [0, RAMP_END, TIME[-1]], [ramp[0], ramp[1], ramp[1]])
    vectors = {"time": TIME, "v(vdd_bias)": supply}
    for name in post.SUPPLIES:
        vectors[f"i(vdd_{name})"] = changes.get(name, wave(FINALS[name], settles[name]))
    return [operating, Plot("Transient Analysis", False, vectors)]


@pytest.mark.parametrize("latest", ["lna", "bias", "if"])
def test_startup_is_the_latest_supply_to_settle(latest):
    settles = {name: 0.2e-6 + 0.1e-6 * index for index, name in enumerate(post.SUPPLIES)}
    settles[latest] = 1.3e-6
    figures = dict(post.startup(plots(settles), options()))
    assert figures["settle_us"] == pytest.approx(1.3, abs=1e-6)
    assert figures["settled"] == 1


@pytest.mark.parametrize("level, expected_us", [(1.008, 0.4), (1.012, 0.9)])
def test_startup_holds_each_current_within_one_percent(level, expected_us):
    # the lna current reaches 0.8 % or 1.2 % off its final value 0.4 us after the ramp
    # and its final value at 0.9 us
    settles = {name: 0.1e-6 for name in post.SUPPLIES}
    lna = wave(FINALS["lna"], 0.9e-6, after=(0.4e-6, level))
    figures = dict(post.startup(plots(settles, lna=lna), options()))
    assert figures["settle_us"] == pytest.approx(expected_us, abs=1e-6)


def test_startup_of_a_current_that_never_settles_is_a_lower_bound(capsys):
    settles = {name: 0.3e-6 for name in post.SUPPLIES}
    mixer = wave(FINALS["mix"], 10e-6)
    figures = dict(post.startup(plots(settles, mix=mixer), options()))
    assert figures["settled"] == 0
    assert figures["settle_us"] == pytest.approx(4.0, abs=1e-6)
    assert "mix" in capsys.readouterr().err


def test_startup_against_a_final_value_of_the_wrong_sign_never_settles():
    settles = {name: 0.3e-6 for name in post.SUPPLIES}
    finals = dict(FINALS, lo=-FINALS["lo"])
    figures = dict(post.startup(plots(settles, finals=finals), options()))
    assert figures["settled"] == 0


def test_startup_refuses_an_operating_point_that_is_not_conducting():
    settles = {name: 0.3e-6 for name in post.SUPPLIES}
    finals = dict(FINALS, bias=-1e-6)
    with pytest.raises(measure.MeasureError, match="not conducting"):
        dict(post.startup(plots(settles, finals=finals), options()))


@pytest.mark.parametrize("ramp", [(1.8, 1.8), (0.0, 1.7)])
def test_startup_refuses_a_record_that_does_not_ramp_from_zero(ramp):
    settles = {name: 0.3e-6 for name in post.SUPPLIES}
    record = plots(settles, ramp=ramp)
    if ramp[0] == 0.0:
        # full supply reached only after the ramp's end
        record[1].vectors["v(vdd_bias)"] = np.interp(TIME, [0, 2e-6, TIME[-1]], [0, 1.8, 1.8])
    with pytest.raises(measure.MeasureError):
        dict(post.startup(record, options()))


def test_startup_without_a_supply_current_is_an_error():
    settles = {name: 0.3e-6 for name in post.SUPPLIES}
    record = plots(settles)
    del record[1].vectors["i(vdd_if)"]
    with pytest.raises(RawFileError):
        dict(post.startup(record, options()))
    with pytest.raises(RawFileError):
        dict(post.startup(plots(settles)[1:], options()))
