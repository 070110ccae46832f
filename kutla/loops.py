import numpy as np

from kutla.measure import MeasurementError

MODE_SIGNS = {"dm": -1.0, "cm": 1.0}  # n side against p side of each injection


def _sign(mode):
    if mode not in MODE_SIGNS:
        raise MeasurementError(f"loop mode {mode!r} is neither dm nor cm")
    return MODE_SIGNS[mode]


# LOOP GAIN FROM TWO INJECTIONS

def voltage_return(probes, mode):
    """Tv of the series voltage injection: amplifier side xp, xn against network side yp, yn."""
    sign = _sign(mode)
    return -(probes["xp"] + sign * probes["xn"]) / (probes["yp"] + sign * probes["yn"])


def current_return(probes, mode):
    """Ti of the shunt current injection from the currents ip, in through the voltage probes.

    A unit current is injected on each side, so the pair injects 2 in either mode.
    """
    sign = _sign(mode)
    into_amplifier = -(probes["ip"] + sign * probes["in"])
    into_network = (1.0 + sign * sign) + (probes["ip"] + sign * probes["in"])
    return into_amplifier / into_network


def combine(tv, ti):
    """Loop gain T = (Tv Ti - 1) / (Tv + Ti + 2), whatever the impedances on either side of the break."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasurementError("voltage and current injections hold different sweeps")
    denominator = tv + ti + 2.0
    if np.any(denominator == 0) or not np.all(np.isfinite(tv) & np.isfinite(ti)):
        raise MeasurementError("loop gain is undefined at some frequency")
    return (tv * ti - 1.0) / denominator


def loop_gain(voltage_probes, current_probes, mode):
    return combine(voltage_return(voltage_probes, mode), current_return(current_probes, mode))


# PHASE MARGIN

def phase_margin(f, t):
    """Phase margin, crossover frequency and peak |T| of a loop gain swept over f.

    The phase is taken relative to the frequency where |T| peaks, which is
    where an integrator's loop is flat. A peak phase near 180 degrees means
    positive feedback. Where |T| crosses unity more than once above its peak,
    the smallest margin of all crossings is returned.
    """
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or f.size < 2:
        raise MeasurementError("loop gain and frequency differ in length or hold fewer than 2 points")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(t)) or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasurementError("loop gain sweep is not finite, positive and rising in frequency")

    mag = np.abs(t)
    peak = int(np.argmax(mag))
    if mag[peak] <= 1.0:
        raise MeasurementError(f"loop gain peaks at {mag[peak]:.3g}, never above 1")
    phase = np.unwrap(np.angle(t))
    phase -= 2 * np.pi * np.round(phase[peak] / (2 * np.pi))
    if np.cos(phase[peak]) <= 0:
        raise MeasurementError(
            f"loop gain is {np.degrees(phase[peak]):.0f} degrees at its peak (positive feedback)")
    above = mag[peak:] > 1.0
    cross = np.flatnonzero(above[:-1] != above[1:])
    if cross.size == 0:
        raise MeasurementError("loop gain does not cross unity in the sweep")

    # Interpolation in log frequency and log magnitude
    margins = []
    for i in peak + cross:
        k = np.log(mag[i]) / (np.log(mag[i]) - np.log(mag[i + 1]))
        crossing = phase[i] + k * (phase[i + 1] - phase[i])
        fc = np.exp(np.log(f[i]) + k * (np.log(f[i + 1]) - np.log(f[i])))
        margins.append((180.0 + np.degrees(crossing), fc))
    margin, fc = min(margins)
    return float(margin), float(fc), float(mag[peak])
