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


def test_lna_point_resonates():
    result = budget.lna_response(budget.LnaPoint())
    assert abs(result["input_ohms"].imag) < 30
    assert 10 < result["gain_db"] < 20
