from typing import NamedTuple

import numpy as np

from kutla.filter import pole_q

PHASE_LEAD = 10e-9  # read ahead of the edge that ends a phase
# The sampler's switch opens as SAMPLE crosses half the supply. The held value is read a little
# later, once the edge is past, and must stay put from there to the end of the hold window.
HOLD_DELAY = 20e-9
HOLD_WINDOW = 500e-9  # after the fall of SAMPLE
HOLD_TOLERANCE = 10e-6  # V, differential
CYCLE_TOLERANCE = 1e-6
SETTLE_TAIL = 1e-6  # spacing of the three points that extrapolate the settled value
SETTLE_GUARD = 0.5  # share of the band that a phase may still have to move at its end
# A tail that moves less than this in SETTLE_TAIL is taken as flat, because extrapolating it
# would only amplify the solver's error. It lies well under the band of any measured step.
RESOLUTION = 2e-6  # V, differential


class MeasurementError(ValueError):
    pass


# WAVEFORM CHECKS

def _record(time, *signals):
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("record holds fewer than 2 time points")
    for array in arrays:
        if array.shape != time.shape:
            raise MeasurementError("signal and time differ in length")
    for array in (time, *arrays):
        if not np.all(np.isfinite(array)):
            raise MeasurementError("record holds NaN or infinite values")

    # Equal neighbours are kept because wrdata prints 9 digits, so timesteps
    # near breakpoints can print as the same time.
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    return time, arrays


def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return values


# EDGES

def crossings(time, phi, threshold, rising):
    """Interpolated times where phi crosses threshold in one direction."""
    time, (phi,) = _record(time, phi)
    above = phi >= threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    p0, p1 = phi[index], phi[index + 1]
    return t0 + (threshold - p0) * (t1 - t0) / (p1 - p0)


def adc_samples(time, sample, held, vdd):
    """Falls of SAMPLE and the held value that the ADC converts at each.

    held is read HOLD_DELAY after each fall, and must stay within HOLD_TOLERANCE of that
    reading up to HOLD_WINDOW after the fall. A fall whose window runs past the end of the
    record is left out.
    """
    time, (sample, held) = _record(time, sample, held)
    falls = crossings(time, sample, 0.5 * vdd, rising=False)
    falls = falls[falls + HOLD_WINDOW <= time[-1]]
    if falls.size < 2:
        raise MeasurementError(f"{falls.size} falls of SAMPLE with a whole hold, at least 2 needed")

    values = np.interp(falls + HOLD_DELAY, time, held)
    first = np.searchsorted(time, falls + HOLD_DELAY, side="right")
    last = np.searchsorted(time, falls + HOLD_WINDOW, side="left")
    ends = np.interp(falls + HOLD_WINDOW, time, held)
    for fall, value, start, stop, end in zip(falls, values, first, last, ends):
        window = np.append(held[start:stop], end)
        moved = np.max(np.abs(window - value))
        if moved > HOLD_TOLERANCE:
            raise MeasurementError(
                f"held value moves by {moved * 1e6:.4g} uV within {HOLD_WINDOW * 1e9:g} ns of the fall "
                f"of SAMPLE at {fall * 1e6:.6g} us, more than {HOLD_TOLERANCE * 1e6:g} uV")
    return falls, values


# TONES

def tone_gain(samples, fs, freq):
    """Amplitude of the sine at freq, least-squares fitted with a DC term."""
    samples = _finite(samples, "samples")
    if not 0 < freq < fs / 2:
        raise MeasurementError(f"tone at {freq} Hz is outside 0 to fs/2")
    if samples.size < 4:
        raise MeasurementError("too few samples for a tone fit")
    phase = 2 * np.pi * freq * np.arange(samples.size) / fs
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, samples, rcond=None)
    if rank < 3:
        raise MeasurementError("tone fit is singular")
    return float(np.hypot(coefficients[0], coefficients[1]))


def stopband(in_samples, out_samples, fs, input_floor, output_floor):
    """Gains at 500 Hz and 4 kHz and their difference.

    input_floor and output_floor map each tone frequency to the least fitted
    amplitude that counts as the tone being there.
    """
    in_samples = _finite(in_samples, "input samples")
    out_samples = _finite(out_samples, "output samples")
    if in_samples.size != out_samples.size:
        raise MeasurementError("input and output hold different sample counts")

    gains = {}
    for label, freq in (("500", 500.0), ("4k", 4000.0)):
        drive = tone_gain(in_samples, fs, freq)
        response = tone_gain(out_samples, fs, freq)
        _floor(drive, input_floor[freq], f"input tone at {freq:g} Hz")
        _floor(response, output_floor[freq], f"output tone at {freq:g} Hz")
        gains[label] = 20 * np.log10(response / drive)
    return {
        "gain_500_db": gains["500"],
        "gain_4k_db": gains["4k"],
        "stopband_db": gains["500"] - gains["4k"],
    }


def _floor(amplitude, floor, what):
    if not floor > 0:
        raise MeasurementError(f"no floor given for the {what}")
    if amplitude < floor:
        raise MeasurementError(
            f"{what} is {amplitude * 1e3:.4g} mV, under its floor of {floor * 1e3:.4g} mV")


def thd(samples, fs, f0, floor):
    """THD in dB of a coherent record, harmonics 2 up to the last below fs/2.

    The fundamental must reach floor (amplitude in V).
    """
    samples = _finite(samples, "samples")
    cycles = samples.size * f0 / fs
    bin0 = int(round(cycles))
    if bin0 < 1 or abs(cycles - bin0) > CYCLE_TOLERANCE:
        raise MeasurementError(
            f"{samples.size} samples hold {cycles:.6g} cycles of {f0} Hz, not a whole number")
    if 2 * bin0 >= samples.size / 2:
        raise MeasurementError("record too short for the second harmonic")

    spectrum = np.fft.rfft(samples - samples.mean())
    power = np.abs(spectrum) ** 2
    _floor(2 * np.abs(spectrum[bin0]) / samples.size, floor, f"fundamental at {f0:g} Hz")
    orders = [order for order in range(2, samples.size) if order * f0 < fs / 2]
    harmonic = sum(power[order * bin0] for order in orders)
    if harmonic <= 0:
        raise MeasurementError("harmonic power is exactly zero")
    return float(10 * np.log10(harmonic / power[bin0]))


# STEP RESPONSE

def step_fit(u, y, fs=32000.0):
    """Second-order discrete-time fit of a step response.

    Returns f3db_hz, dc_gain_db from |H(1)|, dc_sign (the sign of H(1)), q, the
    coefficients (a1, a2, b0, b1, b2) of

        y(n) = a1 y(n-1) + a2 y(n-2) + b0 u(n) + b1 u(n-1) + b2 u(n-2) + c,

    the constant c, and offset, the output at DC with the input at zero that
    the fit implies, c / (1 - a1 - a2), in the unit of y.
    """
    u = _finite(u, "input samples")
    y = _finite(y, "output samples")
    if u.size != y.size:
        raise MeasurementError("input and output hold different sample counts")
    span = np.ptp(u)
    moved = np.flatnonzero(np.abs(np.diff(u)) > 0.1 * span) if span > 0 else []
    if len(moved) == 0:
        raise MeasurementError("input holds no step")
    onset = moved[0] + 1
    if onset < 3:
        raise MeasurementError("record starts fewer than 3 samples before the step")
    if y.size - onset < 12:
        raise MeasurementError("record holds fewer than 12 samples after the step")

    # A constant term takes up the output offset, which would otherwise bias the poles.
    rows = slice(2, None)
    basis = np.column_stack([
        y[1:-1], y[:-2], u[rows], u[1:-1], u[:-2], np.ones(y.size - 2)])
    (a1, a2, b0, b1, b2, constant), _, rank, _ = np.linalg.lstsq(basis, y[rows], rcond=None)
    if rank < 6:
        raise MeasurementError("step fit is singular")

    poles = np.roots([1.0, -a1, -a2])
    if np.any(np.abs(poles) >= 1):
        raise MeasurementError("fitted poles are not stable")

    def response(freq):
        zi = np.exp(-2j * np.pi * np.asarray(freq, dtype=float) / fs)
        return (b0 + b1 * zi + b2 * zi ** 2) / (1 - a1 * zi - a2 * zi ** 2)

    dc = response(0.0).real
    if dc == 0:
        raise MeasurementError("fitted DC gain is zero")
    target = abs(dc) / np.sqrt(2)

    # Corner
    grid = np.linspace(0, fs / 2, 16001)
    below = np.flatnonzero(np.abs(response(grid)) < target)
    if below.size == 0:
        raise MeasurementError("fitted response does not fall 3 dB below fs/2")
    lo, hi = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if abs(response(mid)) >= target:
            lo = mid
        else:
            hi = mid

    _, q = pole_q(-a1, -a2, fs)
    return {
        "f3db_hz": 0.5 * (lo + hi),
        "dc_gain_db": float(20 * np.log10(abs(dc))),
        "dc_sign": int(np.sign(dc)),
        "q": float(q),
        "coefficients": (a1, a2, b0, b1, b2),
        "constant": float(constant),
        # Stable poles keep 1 - a1 - a2, the denominator at z = 1, away from zero.
        "offset": float(constant / (1 - a1 - a2)),
    }


# SETTLING

def settled_value(time, v, t_final, band):
    """Value that v approaches after t_final, from the tail of the phase.

    Three points SETTLE_TAIL apart that end at t_final are extrapolated as one
    decaying exponential. A tail that moves no more than RESOLUTION is taken as
    settled at t_final, and so is one that does not decay but moves no more
    than SETTLE_GUARD of band. Raises where the phase would still move by more
    than SETTLE_GUARD of band after t_final.
    """
    v0, v1, v2 = np.interp(t_final - SETTLE_TAIL * np.arange(2, -1, -1), time, v)
    first, second = v1 - v0, v2 - v1
    moving = max(abs(first), abs(second))
    if moving <= RESOLUTION:
        return float(v2)

    if first * second > 0 and abs(second) < abs(first):
        ratio = second / first
        remaining = second * ratio / (1 - ratio)
    elif moving <= SETTLE_GUARD * band:
        remaining = 0.0
    else:
        raise MeasurementError(
            f"phase is still moving at its end ({first * 1e6:.4g} uV, then {second * 1e6:.4g} uV "
            f"in {SETTLE_TAIL * 1e6:g} us) and does not settle")
    if abs(remaining) > SETTLE_GUARD * band:
        raise MeasurementError(
            f"phase is still moving at its end: {remaining * 1e6:.4g} uV left to settle, "
            f"more than {SETTLE_GUARD:g} of the {band * 1e6:.4g} uV band")
    return float(v2 + remaining)


def settle_time(time, v, t_start, t_end, band):
    """Time after t_start from which v stays within band (V) of its settled value.

    The settled value is extrapolated from the tail of the phase (settled_value).
    Returns the settle time and the step, the settled value less the value at
    t_start. Only a phase that never leaves the band settles in 0 s; one whose
    net step is small but whose path leaves the band is timed like any other.
    """
    time, (v,) = _record(time, v)
    if not band > 0:
        raise MeasurementError(f"settling band of {band:g} V is not positive")
    t_final = t_end - PHASE_LEAD
    if not time[0] <= t_start < t_final - 2 * SETTLE_TAIL or t_final > time[-1]:
        raise MeasurementError("integration phase lies outside the record or is too short for its tail")

    initial = np.interp(t_start, time, v)
    final = settled_value(time, v, t_final, band)
    step = final - initial

    inside = (time > t_start) & (time < t_final)
    t = np.concatenate([[t_start], time[inside], [t_final]])
    error = np.abs(np.interp(t, time, v) - final)
    if error[-1] > band:
        raise MeasurementError("integration phase ends outside the band of its settled value")
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return 0.0, float(step)
    last = outside[-1]

    # Crossing into the band
    e0, e1 = error[last], error[last + 1]
    crossing = t[last] + (e0 - band) * (t[last + 1] - t[last]) / (e0 - e1)
    return float(crossing - t_start), float(step)


class Phase(NamedTuple):
    start: float  # s, rising edge of the phase
    settle: float  # s, after start
    step: float  # V, settled value less the value at start


def integration_phases(time, phi, vdd, after=None, early=None):
    """Start and end of every whole integration phase (phi high) that starts after the instant after.

    With early given, a phase ends at the falling edge of early, which is when
    the next branch opens its top plate and takes its sample; otherwise at the
    falling edge of phi.
    """
    time, (phi,) = _record(time, phi)
    threshold = 0.5 * vdd
    rises = crossings(time, phi, threshold, rising=True)
    ends = crossings(time, phi if early is None else early, threshold, rising=False)
    if after is not None:
        rises = rises[rises > after]

    phases = []
    for start in rises:
        later = ends[ends > start + PHASE_LEAD]
        if later.size and later[0] - PHASE_LEAD <= time[-1]:
            phases.append((float(start), float(later[0])))
    if not phases:
        where = "" if after is None else f" after {after * 1e6:.4g} us"
        raise MeasurementError(f"record holds no whole integration phase{where}")
    return phases


def settle_phases(time, phi, v, vdd, band, after=None, early=None):
    """Settling of every whole integration phase (phi high) that starts after the instant after.

    Each phase is judged against the same band (V), and ends as
    integration_phases says. Returns a Phase for each, in order of time.
    """
    time, (phi, v) = _record(time, phi, v)
    if early is not None:
        _, (early,) = _record(time, early)
    phases = []
    for start, end in integration_phases(time, phi, vdd, after, early):
        try:
            phases.append(Phase(start, *settle_time(time, v, start, end, band)))
        except MeasurementError as error:
            raise MeasurementError(f"phase at {start * 1e6:.4g} us: {error}") from None
    return phases


def slowest(phases):
    """The phase that settles last; of equal ones, the first."""
    if not phases:
        raise MeasurementError("no integration phase to judge")
    return max(phases, key=lambda phase: phase.settle)


def largest_step(phases):
    """|step| of the phase with the largest step."""
    if not phases:
        raise MeasurementError("no integration phase to judge")
    return max(abs(phase.step) for phase in phases)


# START-UP

def startup_time(time, pd, phis, rst, checks, vdd, periods_after_rst=8):
    """Time from the PD falling edge to the first end of phase from which every check holds.

    phis are the phase waveforms whose falling edges end a phase. checks maps a
    name to a boolean function of the time instants, true where that condition
    holds. Each phase must end at least periods_after_rst times after the fall
    of RST, and the checks must hold from the start-up instant to the end of
    the record over at least one whole period.
    """
    threshold = 0.5 * vdd
    pd_falls = crossings(time, pd, threshold, rising=False)
    if pd_falls.size != 1:
        raise MeasurementError(f"{pd_falls.size} falling edges of PD, exactly 1 needed")
    rst_falls = crossings(time, rst, threshold, rising=False)
    rst_falls = rst_falls[rst_falls > pd_falls[0]]
    if rst_falls.size != 1:
        raise MeasurementError(f"{rst_falls.size} falls of RST after PD, exactly 1 needed")

    ends = [crossings(time, phi, threshold, rising=False) - PHASE_LEAD for phi in phis]
    after = min(np.count_nonzero(phase_ends > rst_falls[0]) for phase_ends in ends)
    if after < periods_after_rst:
        raise MeasurementError(
            f"{after} periods after RST in the record, at least {periods_after_rst} needed")
    instants = np.sort(np.concatenate(ends))
    instants = instants[instants > pd_falls[0]]

    good = np.ones(instants.size, dtype=bool)
    failing = {}
    for name, check in checks.items():
        ok = np.asarray(check(instants), dtype=bool)
        if ok.shape != instants.shape:
            raise MeasurementError(f"check {name} gives {ok.size} results for {instants.size} instants")
        good &= ok
        failing[name] = ok
    if not good[-1]:
        names = [name for name, ok in failing.items() if not ok[-1]]
        raise MeasurementError(f"not started by the end of the record: {', '.join(names)}")
    bad = np.flatnonzero(~good)
    first = 0 if bad.size == 0 else bad[-1] + 1

    # One whole period holds an end of every phase and the next end of the first.
    if instants.size - first < len(phis) + 1:
        names = [name for name, ok in failing.items() if not np.all(ok[-len(phis) - 1:])]
        raise MeasurementError(
            f"checks hold for less than a whole period at the end of the record: {', '.join(names)}")
    return float(instants[first] - pd_falls[0])


def phase_end_average(time, phi, value, vdd, periods):
    """Mean of value over the last ends of phase of phi, as many as periods, each read PHASE_LEAD ahead."""
    time, (phi, value) = _record(time, phi, value)
    ends = crossings(time, phi, 0.5 * vdd, rising=False) - PHASE_LEAD
    if ends.size < periods:
        raise MeasurementError(f"{ends.size} ends of phase in the record, {periods} needed")
    return float(np.mean(np.interp(ends[-periods:], time, value)))


# SUPPLY AND NOISE

def power_uw(time, strobe, ivdd, vdd, periods=None):
    """Supply power in uW over whole periods between rising edges of strobe, a phase or SAMPLE.

    ivdd is the VDDA source current in the ngspice sign (negative when sourcing).
    periods takes the last so many periods of the record, otherwise all whole ones.
    """
    time, (strobe, ivdd) = _record(time, strobe, ivdd)
    rises = crossings(time, strobe, 0.5 * vdd, rising=True)
    if periods is not None:
        if rises.size < periods + 1:
            raise MeasurementError(f"{rises.size - 1} whole periods, {periods} needed")
        rises = rises[-(periods + 1):]
    if rises.size < 3:
        raise MeasurementError("fewer than 2 whole periods for power")

    start, end = rises[0], rises[-1]
    inside = (time > start) & (time < end)
    t = np.concatenate([[start], time[inside], [end]])
    current = np.interp(t, time, ivdd)
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(t))
    power = -vdd * charge / (end - start) * 1e6
    if not power > 0:
        raise MeasurementError(f"supply power {power:.4g} uW is not positive")
    return float(power)


def noise_total(terms):
    """Root-sum-square of uVrms terms."""
    terms = _finite(np.atleast_1d(terms), "noise terms")
    if terms.size == 0:
        raise MeasurementError("no noise terms")
    if np.any(terms < 0):
        raise MeasurementError("negative noise term")
    return float(np.sqrt(np.sum(terms ** 2)))
