"""Tests of the stability figures."""

import numpy
import pytest

from lahar import MeasurementError
from lahar.stability import in_band, largest_passing, mu, rollett, s_db


def _two_port(s11, s12, s21, s22):
    return numpy.array([[[s11, s12], [s21, s22]]], dtype=complex)


def test_rollett_of_hand_worked_stable_two_port():
    # delta = 0.6 * 0.5 - 0.04 * 4 = 0.14
    # K = (1 - 0.36 - 0.25 + 0.0196) / (2 * 0.04 * 4) = 0.4096 / 0.32 = 1.28
    k, delta = rollett([2.45e9], _two_port(0.6, 0.04, 4.0, 0.5))
    assert k == pytest.approx([1.28])
    assert delta == pytest.approx([0.14])


def test_rollett_uses_the_complex_product():
    # S12 S21 = 0.05j * 3j = -0.15, so delta = 0.56 + 0.15 = 0.71
    # K = (1 - 0.64 - 0.49 + 0.5041) / (2 * 0.05 * 3) = 0.3741 / 0.3 = 1.247
    k, delta = rollett([2.45e9], _two_port(0.8, 0.05j, 3j, 0.7))
    assert k == pytest.approx([1.247])
    assert delta == pytest.approx([0.71])


def test_rollett_of_conditionally_stable_two_port():
    # delta = 0.56 - 0.15 = 0.41
    # K = (1 - 0.64 - 0.49 + 0.1681) / 0.3 = 0.0381 / 0.3 = 0.127
    k, delta = rollett([2.45e9], _two_port(0.8, 0.05, 3.0, 0.7))
    assert k == pytest.approx([0.127])
    assert delta == pytest.approx([0.41])


def test_rollett_of_unilateral_two_port_is_infinite():
    k, delta = rollett([2.45e9], _two_port(0.3, 0.0, 5.0, -0.2j))
    assert numpy.isinf(k).all()
    assert delta == pytest.approx([0.06])


def test_rollett_keeps_each_frequency():
    s = numpy.concatenate([_two_port(0.6, 0.04, 4.0, 0.5), _two_port(0.8, 0.05, 3.0, 0.7)])
    k, delta = rollett([2.4e9, 2.5e9], s)
    assert k == pytest.approx([1.28, 0.127])
    assert delta == pytest.approx([0.14, 0.41])


@pytest.mark.parametrize("frequency, s, message", [
    ([1e9, 2e9], _two_port(0.1, 0.0, 1.0, 0.1), "shape"),
    ([1e9], numpy.zeros((1, 3, 3)), "shape"),
    ([1e9], _two_port(numpy.nan, 0.0, 1.0, 0.1), "non-finite"),
    ([], numpy.zeros((0, 2, 2)), "non-empty"),
])
def test_bad_two_port_is_refused(frequency, s, message):
    with pytest.raises(MeasurementError, match=message):
        rollett(frequency, s)


def test_in_band_keeps_the_closed_band():
    frequency = numpy.array([2.3e9, 2.4e9, 2.45e9, 2.5e9, 2.6e9])
    values = numpy.arange(5.0)
    assert list(in_band(frequency, values, 2.4e9, 2.5e9)) == [1.0, 2.0, 3.0]
    with pytest.raises(MeasurementError, match="no frequency point"):
        in_band(frequency, values, 2.41e9, 2.44e9)
    with pytest.raises(MeasurementError, match="differ in length"):
        in_band(frequency, values[:4], 2.4e9, 2.5e9)


def test_s_db():
    assert s_db(numpy.array([0.1, 1.0, -2.0, 0.5j])) == pytest.approx([-20.0, 0.0, 6.0206, -6.0206], abs=1e-4)
    with pytest.raises(MeasurementError):
        s_db(numpy.array([numpy.nan]))


def test_mu_of_hand_worked_stable_two_port():
    # delta = 0.14, |S22 - conj(S11) delta| = |0.5 - 0.084| = 0.416, |S12 S21| = 0.16
    # mu = (1 - 0.36) / (0.416 + 0.16) = 1.1111, where S11 and S22 swapped would give 1.087
    assert mu([2.45e9], _two_port(0.6, 0.04, 4.0, 0.5)) == pytest.approx([1.1111], abs=1e-4)
    assert mu([2.45e9], _two_port(0.5, 0.04, 4.0, 0.6)) == pytest.approx([1.0870], abs=1e-4)


def test_mu_of_conditionally_stable_two_port_is_under_one():
    # mu = 0.36 / (|0.7 - 0.8 * 0.41| + 0.15) = 0.36 / 0.522 = 0.6897
    assert mu([2.45e9], _two_port(0.8, 0.05, 3.0, 0.7)) == pytest.approx([0.6897], abs=1e-4)


def test_mu_uses_the_conjugate_of_s11():
    # delta = 0.3j * 0.5 - 0.04 * 4 = -0.16 + 0.15j, conj(S11) delta = -0.3j * delta = 0.045 + 0.048j
    # mu = (1 - 0.09) / (|0.455 - 0.048j| + 0.16) = 0.91 / 0.61752 = 1.4736
    assert mu([2.45e9], _two_port(0.3j, 0.04, 4.0, 0.5)) == pytest.approx([1.4736], abs=1e-4)


def test_mu_refuses_a_bad_two_port():
    with pytest.raises(MeasurementError, match="shape"):
        mu([1e9, 2e9], _two_port(0.6, 0.04, 4.0, 0.5))
    with pytest.raises(MeasurementError, match="non-finite"):
        mu([1e9], _two_port(numpy.nan, 0.04, 4.0, 0.5))


def test_largest_passing_brackets_a_known_limit():
    tried = []

    def below(value):
        tried.append(value)
        return value < 0.37e-9

    found = largest_passing(below, 1e-12, 2e-9, 10)
    assert found.low_passes and not found.high_passes
    assert found.value < 0.37e-9 <= found.value * found.ratio
    assert found.value == pytest.approx(0.37e-9, rel=0.01)
    assert found.ratio == pytest.approx(2000 ** (1 / 1024))
    assert tried[:2] == [1e-12, 2e-9] and len(tried) == 12


def test_largest_passing_reports_either_end():
    # A limit above the range gives its top, one below gives zero
    assert largest_passing(lambda value: True, 1e-12, 2e-9, 6).value == 2e-9
    assert largest_passing(lambda value: True, 1e-12, 2e-9, 6).high_passes
    assert largest_passing(lambda value: False, 1e-12, 2e-9, 6).value == 0.0

    # A test that fails below its limit is not mistaken for one that passes
    found = largest_passing(lambda value: value > 1e-10, 1e-12, 2e-9, 6)
    assert found.value == 0.0 and not found.low_passes


@pytest.mark.parametrize("passes, low, high, steps, message", [
    (lambda value: True, 2e-9, 1e-12, 4, "ascending"),
    (lambda value: True, 0.0, 1e-9, 4, "ascending"),
    (lambda value: True, 1e-12, "2n", 4, "not a real number"),
    (lambda value: True, 1e-12, 2e-9, 0, "at least 1"),
    (lambda value: True, 1e-12, 2e-9, 2.5, "whole number"),
    (lambda value: 1.02, 1e-12, 2e-9, 4, "not a pass or a fail"),
    (lambda value: None, 1e-12, 2e-9, 4, "not a pass or a fail"),
])
def test_bad_search_is_refused(passes, low, high, steps, message):
    with pytest.raises(MeasurementError, match=message):
        largest_passing(passes, low, high, steps)
