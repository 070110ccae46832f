import numpy as np
import pytest

from kutla import loops
from kutla.measure import MeasurementError

SWEEP = np.logspace(0, 9, 9 * 20 + 1)  # dec 20 1 1g, as the loops bench sweeps


def two_pole(f, gain, f1, f2):
    """A0 / ((1 + s/w1)(1 + s/w2)): an OTA that integrates above f1, with one more pole."""
    s = 1j * f
    return gain / ((1 + s / f1) * (1 + s / f2))


def two_pole_margin(gain, f1, f2):
    """Crossover and margin by hand: |T|^2 = 1 is a quadratic in f^2."""
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    c = 1 - gain ** 2
    fc = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(fc / f1) + np.arctan(fc / f2)), fc


# COMBINING THE INJECTIONS

@pytest.mark.parametrize("ratio", [0.01, 1.0, 30.0 - 5j])
def test_combine_recovers_loop_gain(ratio):
    """Tv and Ti of a break between source impedance Zs and load Zl, with ratio = Zs/Zl."""
    t = two_pole(SWEEP, 300.0, 2e3, 4e6)
    tv = t * (1 + ratio) + ratio
    ti = t * (1 + 1 / ratio) + 1 / ratio
    assert loops.combine(tv, ti) == pytest.approx(t, rel=1e-9)


@pytest.mark.parametrize("mode", ["dm", "cm"])
def test_returns_of_each_mode(mode):
    """The other mode's half of each probe pair cancels, which a wrong sign would not do."""
    tv = 50.0 * np.exp(-0.3j)
    ti = 20.0 * np.exp(-0.2j)
    y = 1e-3 * np.exp(0.1j)
    other = 0.4 + 0.2j
    sign = -1.0 if mode == "dm" else 1.0
    voltages = {"yp": y + 0.3 * other * y, "yn": sign * y - sign * 0.3 * other * y,
                "xp": -tv * y + other, "xn": sign * (-tv * y) - sign * other}
    into = -2 * ti / (1 + ti)  # ip + sign * in
    currents = {"ip": into / 2 + other, "in": sign * into / 2 - sign * other}
    assert loops.voltage_return(voltages, mode) == pytest.approx(tv, rel=1e-12)
    assert loops.current_return(currents, mode) == pytest.approx(ti, rel=1e-12)

    wrong = "cm" if mode == "dm" else "dm"
    assert loops.voltage_return(voltages, wrong) != pytest.approx(tv, rel=1e-3)


def test_unknown_mode_fails():
    with pytest.raises(MeasurementError, match="neither dm nor cm"):
        loops.voltage_return({"xp": 1, "xn": 1, "yp": 1, "yn": 1}, "diff")


def test_undefined_loop_gain_fails():
    with pytest.raises(MeasurementError, match="undefined"):
        loops.combine(np.array([1.0, -1.0]), np.array([1.0, -1.0]))


# PHASE MARGIN

@pytest.mark.parametrize("gain, f1, f2", [(1e4, 100.0, 2e6), (300.0, 2e3, 4e5)])
def test_margin_of_two_pole_loop(gain, f1, f2):
    margin, fc = two_pole_margin(gain, f1, f2)
    found, crossover, peak = loops.phase_margin(SWEEP, two_pole(SWEEP, gain, f1, f2))
    assert found == pytest.approx(margin, abs=0.3)
    assert crossover == pytest.approx(fc, rel=0.01)
    assert peak == pytest.approx(gain, rel=1e-3)
    assert 30 < margin < 80


def test_inverted_loop_fails():
    with pytest.raises(MeasurementError, match="positive feedback"):
        loops.phase_margin(SWEEP, -two_pole(SWEEP, 1e4, 100.0, 2e6))


def test_loop_below_unity_fails():
    with pytest.raises(MeasurementError, match="never above 1"):
        loops.phase_margin(SWEEP, two_pole(SWEEP, 0.8, 100.0, 2e6))


def test_loop_that_does_not_cross_in_the_sweep_fails():
    short = SWEEP[SWEEP < 1e5]
    with pytest.raises(MeasurementError, match="does not cross unity"):
        loops.phase_margin(short, two_pole(short, 1e4, 100.0, 2e6))


def crossing_twice(first_margin, second_margin):
    """|T| that falls through 1 at 100 kHz, rises over it at 300 kHz with 80 degrees and falls again at 1 MHz."""
    f = np.logspace(3, 8, 501)
    level = np.interp(np.log10(f), np.log10([1e3, 1e5, 2e5, 3e5, 5e5, 1e6, 1e8]),
                      [2.0, 0.0, -0.3, 0.0, 0.3, 0.0, -4.0])
    phase = np.interp(np.log10(f), np.log10([1e3, 1e5, 3e5, 1e6, 1e8]),
                      [0.0, first_margin - 180, -100.0, second_margin - 180, -200.0])
    return f, 10 ** level * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins", [(50.0, 70.0), (70.0, 50.0)])
def test_worst_of_several_crossings(margins):
    f, t = crossing_twice(*margins)
    margin, fc, _ = loops.phase_margin(f, t)
    assert margin == pytest.approx(50.0, abs=0.1)
    assert fc == pytest.approx(1e5 if margins[0] < margins[1] else 1e6, rel=1e-3)


def test_damaged_sweep_fails():
    t = two_pole(SWEEP, 1e4, 100.0, 2e6)
    with pytest.raises(MeasurementError, match="not finite"):
        loops.phase_margin(SWEEP, np.where(SWEEP > 1e6, np.nan, t))
    with pytest.raises(MeasurementError, match="differ in length"):
        loops.phase_margin(SWEEP[:-1], t)
