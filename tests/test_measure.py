import json
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from kutla import filter, measure, plot, post
from kutla.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CLOCK = 1 / 1.024e6
PERIOD = 32 * CLOCK
EDGE = 1e-9  # clock rise and fall time
START = 1e-6  # first phi1 rising edge
VDD = 1.2


def load(name):
    with open(CASES / name) as stream:
        return json.load(stream)


# SYNTHETIC WAVEFORMS

def phase_edges(periods, first_cycle, start=START):
    """Threshold crossings of a 14-cycle phase that rises first_cycle clocks into each period."""
    rises = start + np.arange(periods) * PERIOD + first_cycle * CLOCK
    return rises, rises + 14 * CLOCK


def time_grid(start, end, step, *instants):
    points = [np.arange(start, end, step)]
    for instant in instants:
        instant = np.asarray(instant)
        points += [instant, instant - EDGE / 2, instant + EDGE / 2, instant - 10e-9]
    time = np.unique(np.concatenate(points))
    return time[(time >= start) & (time <= end)]


def clock(time, rises, falls):
    corners = np.column_stack(
        [rises - EDGE / 2, rises + EDGE / 2, falls - EDGE / 2, falls + EDGE / 2]).ravel()
    levels = np.tile([0.0, VDD, VDD, 0.0], len(rises))
    return np.interp(time, corners, levels)


def sample_edges(periods, released=START - 0.5 * CLOCK, start=START):
    """Threshold crossings of SAMPLE, high in counts 2 to 11 of every period that starts after released."""
    rises = start + np.arange(periods) * PERIOD + 2 * CLOCK
    rises = rises[rises - 2 * CLOCK > released]
    return rises, rises + 10 * CLOCK


def resets(falls):
    """Starts of the ADC's resets, in the first clock of the period after each fall of SAMPLE."""
    return falls + 20 * CLOCK


def sampler(time, vout, rises, falls):
    """The ADC's hold capacitor, differential: it tracks vout while SAMPLE is high, holds the value
    at each fall and is reset to zero (VCM) in the first clock of the next period."""
    held = np.zeros(time.shape)
    for rise, fall in zip(rises, falls):
        tracking = (time >= rise) & (time <= fall)
        held[tracking] = vout[tracking]
        held[(time > fall) & (time < fall + 20 * CLOCK)] = np.interp(fall, time, vout)
    return held


def adc_columns(time, vout, rises, falls, vcm=0.6):
    held = sampler(time, vout, rises, falls)
    return {"sample": clock(time, rises, falls), "adcp": vcm + held / 2, "adcn": vcm - held / 2}


def integrator(time, on, off, targets, tau, start=0.0):
    """Output that settles exponentially toward each target while its phase is high and holds otherwise."""
    tau = np.broadcast_to(np.asarray(tau, dtype=float), np.shape(on))
    held = np.empty(len(on))
    value = start
    for index in range(len(on)):
        value = targets[index] + (value - targets[index]) * np.exp(-(off[index] - on[index]) / tau[index])
        held[index] = value
    before = np.concatenate([[start], held[:-1]])

    wave = np.full(time.shape, float(start))
    index = np.searchsorted(on, time, side="right") - 1
    active = index >= 0
    phase = index[active]
    elapsed = np.minimum(time[active], off[phase]) - on[phase]
    wave[active] = targets[phase] + (before[phase] - targets[phase]) * np.exp(-elapsed / tau[phase])
    return wave


def settled_after(tau, length, tol):
    """Settle time of one exponential phase, final value read 10 ns before its end."""
    tail = np.exp(-(length - 10e-9) / tau)
    return -tau * np.log(tol * (1 - tail) + tail)


def loop_states(case):
    """V1 and V2 at the end of each period of the filter model, and the step time."""
    a6, k, _ = filter.tuned_coefficients(case["f3db_hz"], case["q"])
    periods = case["periods"]
    rise1, _ = phase_edges(periods, 0)
    step_time = START + (case["periods_before"] + 0.5) * PERIOD
    drive = case["amplitude"] * (rise1 >= step_time)
    v1 = np.zeros(periods)
    v2 = np.zeros(periods)
    for n in range(periods):
        v1[n] = (v1[n - 1] if n else 0.0) + k * drive[n] - k * (v2[n - 1] if n else 0.0)
        v2[n] = (1 - a6) * (v2[n - 1] if n else 0.0) + k * v1[n]
    return v1, v2, step_time


def largest_step(states):
    steps = np.diff(np.concatenate([[0.0], states]))
    return steps[np.argmax(np.abs(steps))]


def step_taus(case, cell):
    """Time constant of each period's phase of one integrator, s, growing by tau_growth a period."""
    periods = np.arange(case["periods"])
    return case[f"tau_{cell}_us"] * 1e-6 * (1 + case.get("tau_growth", 0.0) * periods)


def expected_step_phases(case):
    """Step and settle time (s) of every phase of INT1 and INT2 that starts after the input step,
    each against 0.1 % of its integrator's full-scale step."""
    v1, v2, step_time = loop_states(case)
    full = filter.full_scale_steps(filter.design_counts(), post.STEP_SPAN)
    expected = []
    for states, first, cell, scale in ((v1, 0, "int1", full[0]), (v2, 16, "int2", full[1])):
        rises, _ = phase_edges(case["periods"], first)
        steps = np.diff(np.concatenate([[0.0], states]))
        taus = step_taus(case, cell)
        band = post.SETTLE_TOL * scale
        expected.append([(step, tau * np.log(abs(step) / band) if abs(step) > band else 0.0)
                         for rise, step, tau in zip(rises, steps, taus) if rise > step_time + EDGE / 2])
    return expected


def step_record(case, rst_fall=START - 0.5 * CLOCK):
    """Step through the filter model, RST falling at rst_fall, as the first period starts unless given."""
    periods = case["periods"]
    rise1, fall1 = phase_edges(periods, 0)
    rise2, fall2 = phase_edges(periods, 16)
    rises, falls = sample_edges(periods, rst_fall)
    v1, v2, step_time = loop_states(case)

    early1, early2 = fall1 - CLOCK, fall2 - CLOCK
    time = time_grid(0.0, START + periods * PERIOD, 20e-9, rise1, fall1, rise2, fall2,
                     early1, early2, rises, falls, resets(falls), [step_time, rst_fall])
    vin = case["amplitude"] * np.interp(time, [step_time - EDGE / 2, step_time + EDGE / 2], [0, 1])
    int1 = integrator(time, rise1, fall1, v1, step_taus(case, "int1"))
    vout = integrator(time, rise2, fall2, v2, step_taus(case, "int2")) + case["output_offset"]
    vcm = case["vcm"]
    return {
        "time": time,
        **adc_columns(time, vout, rises, falls, vcm),
        "phi1": clock(time, rise1, fall1),
        "phi1e": clock(time, rise1, early1),
        "phi2": clock(time, rise2, fall2),
        "phi2e": clock(time, rise2, early2),
        "rst": np.interp(time, [rst_fall - EDGE / 2, rst_fall + EDGE / 2], [VDD, 0.0]),
        "v1p": vcm + int1 / 2, "v1n": vcm - int1 / 2,
        "voutp": vcm + vout / 2, "voutn": vcm - vout / 2,
        "vinp": vcm + vin / 2, "vinn": vcm - vin / 2,
    }


def supply_current(time, pulses, supply):
    """-(supply) with a triangular charge pulse of 100 ns after each instant, ngspice sign."""
    current = np.full(time.shape, supply)
    for instants, charge in pulses:
        for instant in instants:
            current += np.interp(time, [instant, instant + 50e-9, instant + 100e-9],
                                 [0.0, charge / 50e-9, 0.0], left=0.0, right=0.0)
    return -current


def pulse_points(instants):
    return np.concatenate([instants + offset for offset in (0.0, 50e-9, 100e-9)])


def reset(time, falls=(START - 0.5 * CLOCK,)):
    """RST high from the start of the record, falling at each of falls and rising again between them."""
    level = np.full(time.shape, VDD)
    for index, fall in enumerate(falls):
        low = np.interp(time, [fall - EDGE / 2, fall + EDGE / 2], [0.0, 1.0])
        if index + 1 < len(falls):
            rise = 0.5 * (fall + falls[index + 1])
            low = low * np.interp(time, [rise - EDGE / 2, rise + EDGE / 2], [1.0, 0.0])
        level -= VDD * low
    return level


def tones_record(case):
    """Tones at the input and, where gain_db is given, at the output. RST falls before the first period."""
    periods = case["periods"]
    rise1, _ = phase_edges(periods, 0)
    rises, falls = sample_edges(periods)
    time = time_grid(0.0, START + periods * PERIOD, 100e-9, rises, falls, resets(falls), pulse_points(rise1),
                     [START - 0.5 * CLOCK])
    vin = np.zeros_like(time)
    vout = np.zeros_like(time)
    for tone in case["tones"]:
        phase = 2 * np.pi * tone["freq"] * time + np.radians(tone["phase_deg"])
        vin += tone["amplitude"] * np.sin(phase)
        if tone["gain_db"] is not None:
            vout += (tone["amplitude"] * 10 ** (tone["gain_db"] / 20)
                     * np.sin(phase + np.radians(tone["shift_deg"])))
    vcm = case["vcm"]
    return {
        "time": time,
        "rst": reset(time),
        **adc_columns(time, vout, rises, falls, vcm),
        "vinp": vcm + vin / 2, "vinn": vcm - vin / 2,
        "ivdd": supply_current(time, [(rise1, case["pulse_pc"] * 1e-12)], case["supply_ua"] * 1e-6),
    }


def thd_samples(case, count=None):
    n = np.arange(case["samples"] if count is None else count)
    phase = 2 * np.pi * case["f0"] * n / case["fs"]
    samples = case["offset"] + case["amplitude"] * np.sin(phase)
    for harmonic in case["harmonics"]:
        samples += (case["amplitude"] * 10 ** (harmonic["dbc"] / 20)
                    * np.sin(harmonic["order"] * phase + np.radians(harmonic["phase_deg"])))
    return samples


def thd_record(case, periods=136, noise=None):
    """Distorted tone, or seeded noise alone. RST falls before the first period."""
    rises, falls = sample_edges(periods)
    time = time_grid(0.0, START + periods * PERIOD, 200e-9, rises, falls, resets(falls), [START - 0.5 * CLOCK])
    if noise is None:
        phase = 2 * np.pi * case["f0"] * time
        vout = case["amplitude"] * np.sin(phase)
        for harmonic in case["harmonics"]:
            vout += (case["amplitude"] * 10 ** (harmonic["dbc"] / 20)
                     * np.sin(harmonic["order"] * phase + np.radians(harmonic["phase_deg"])))
    else:
        vout = noise["rms_mv"] * 1e-3 * np.random.default_rng(noise["seed"]).standard_normal(time.size)
    return {"time": time, "rst": reset(time), **adc_columns(time, vout, rises, falls)}


def write_wrdata(path, columns):
    """Columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns)
    header = "".join(f"{name:<16}" for name in names)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.8e", delimiter="  ", header=header, comments=" ")


# POST RUNNER

def run_post(bench, directory, monkeypatch, capsys, vdd=VDD):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    status = post.main([bench])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return status, figures, captured.err


def assert_fails(bench, directory, monkeypatch, capsys, message):
    status, figures, error = run_post(bench, directory, monkeypatch, capsys)
    assert status != 0
    assert figures == {}
    assert message in error


# ADC SAMPLING

def held_staircase(periods=6, droop=0.0):
    """A sampler that holds n at the nth fall of SAMPLE and n + 0.5 from 1 us after it, until the ADC's
    reset. VOUT recovers from a kick of 0.1 V while SAMPLE is high and steps to n + 0.25 100 ns
    after the fall. droop (V/s) pulls the held value down from the fall on."""
    rises, falls = sample_edges(periods)
    _, phi_falls = phase_edges(periods, 0)
    time = time_grid(0.0, START + periods * PERIOD, 50e-9, rises, falls, resets(falls), phi_falls,
                     falls + 100e-9, falls + 1e-6)
    index = np.maximum(np.searchsorted(rises, time, side="right") - 1, 0)
    since_rise, since_fall = time - rises[index], time - falls[index]
    vout = index - 0.1 * np.exp(-np.clip(since_rise, 0, None) / 0.5e-6) + 0.25 * (since_fall > 100e-9)
    held = sampler(time, vout, rises, falls)
    holding = (since_fall > 0) & (since_fall < 20 * CLOCK)
    held += np.where(holding, 0.5 * (since_fall >= 1e-6) - droop * np.clip(since_fall, 0, None), 0.0)
    return time, clock(time, rises, falls), held, vout, falls, phi_falls


def test_adc_reads_held_value_at_fall_of_sample():
    time, sample, held, vout, falls, phi_falls = held_staircase()
    edges, samples = measure.adc_samples(time, sample, held, VDD)
    assert edges == pytest.approx(falls, abs=1e-12)
    assert samples == pytest.approx(np.arange(6), abs=1e-9)

    # Ahead of PHI1's fall the sampler holds n + 0.5 and VOUT is at n + 0.25.
    assert np.interp(phi_falls - 10e-9, time, held) == pytest.approx(np.arange(6) + 0.5)
    assert np.interp(phi_falls - 10e-9, time, vout) == pytest.approx(np.arange(6) + 0.25)


def test_adc_on_wrong_edge_fails_or_differs():
    """Read at the rises of SAMPLE, the sampler is still tracking VOUT's recovery from its kick."""
    time, sample, held, _, _, _ = held_staircase()
    try:
        _, samples = measure.adc_samples(time, VDD - sample, held, VDD)
    except MeasurementError as error:
        assert "held value moves" in str(error)
        return
    assert not np.allclose(samples[:5], np.arange(5), atol=1e-3)


@pytest.mark.parametrize("share, passes", [(0.5, True), (2.0, False)])
def test_adc_drooping_sampler(share, passes):
    """A droop of half the tolerance over the hold window passes and one of twice it fails."""
    window = measure.HOLD_WINDOW - measure.HOLD_DELAY
    time, sample, held, _, _, _ = held_staircase(droop=share * measure.HOLD_TOLERANCE / window)
    if passes:
        _, samples = measure.adc_samples(time, sample, held, VDD)
        assert samples == pytest.approx(np.arange(6) - share * measure.HOLD_TOLERANCE * measure.HOLD_DELAY / window,
                                        abs=1e-9)
    else:
        with pytest.raises(MeasurementError, match="held value moves by 20 uV"):
            measure.adc_samples(time, sample, held, VDD)


def test_adc_sampler_that_opens_late_fails():
    """A switch that opens 200 ns after the fall of SAMPLE follows VOUT's step at 100 ns."""
    time, sample, held, vout, falls, _ = held_staircase()
    index = np.maximum(np.searchsorted(falls, time, side="right") - 1, 0)
    late = (time > falls[index]) & (time < falls[index] + 200e-9)
    held = np.where(late, vout, held)
    with pytest.raises(MeasurementError, match="held value moves by 2.5e\\+05 uV"):
        measure.adc_samples(time, sample, held, VDD)


def test_adc_rejects_bad_records():
    time, sample, held, _, falls, _ = held_staircase()
    one_fall = time < falls[1] - 100e-9
    with pytest.raises(MeasurementError, match="1 falls of SAMPLE"):
        measure.adc_samples(time[one_fall], sample[one_fall], held[one_fall], VDD)

    # The last fall needs its whole hold window in the record.
    cut = time <= falls[-1] + 0.5 * measure.HOLD_WINDOW
    edges, _ = measure.adc_samples(time[cut], sample[cut], held[cut], VDD)
    assert edges == pytest.approx(falls[:-1], abs=1e-12)

    with pytest.raises(MeasurementError, match="0 falls of SAMPLE"):
        measure.adc_samples(time, np.zeros_like(sample), held, VDD)

    backwards = time.copy()
    backwards[100], backwards[101] = backwards[101], backwards[100]
    with pytest.raises(MeasurementError, match="monotonic"):
        measure.adc_samples(backwards, sample, held, VDD)

    broken = held.copy()
    broken[200] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure.adc_samples(time, sample, broken, VDD)


# TONES AND THD

def tone_pair():
    n = np.arange(64)
    tone_500 = 0.25 * np.sin(2 * np.pi * 500 * n / 32e3 + 0.3)
    tone_4k = 0.1 * np.cos(2 * np.pi * 4000 * n / 32e3 - 1.1)
    return tone_500, tone_4k


INPUT_FLOOR = {500.0: 0.05, 4000.0: 0.02}
OUTPUT_FLOOR = {500.0: 0.05, 4000.0: 0.001}


def test_tone_gain_and_stopband():
    tone_500, tone_4k = tone_pair()
    assert measure.tone_gain(tone_500 + tone_4k + 0.02, 32e3, 500) == pytest.approx(0.25, rel=1e-9)

    out = 0.5 * np.roll(tone_500, 3) + 0.05 * np.roll(tone_4k, 1)
    figures = measure.stopband(tone_500 + tone_4k, out, 32e3, INPUT_FLOOR, OUTPUT_FLOOR)
    assert figures["gain_500_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-6)
    assert figures["gain_4k_db"] == pytest.approx(20 * np.log10(0.05), abs=1e-6)
    assert figures["stopband_db"] == pytest.approx(figures["gain_500_db"] - figures["gain_4k_db"])
    assert figures["stopband_db"] > 0


@pytest.mark.parametrize("side, freq", [("input", 500.0), ("input", 4000.0), ("output", 500.0), ("output", 4000.0)])
def test_stopband_missing_tone_fails(side, freq):
    tone_500, tone_4k = tone_pair()
    tones = {500.0: tone_500, 4000.0: tone_4k}
    inputs = dict(tones)
    outputs = {500.0: 0.5 * tone_500, 4000.0: 0.05 * tone_4k}
    (inputs if side == "input" else outputs)[freq] = 0.0 * tones[freq]
    with pytest.raises(MeasurementError, match=f"{side} tone at {freq:g} Hz"):
        measure.stopband(sum(inputs.values()), sum(outputs.values()), 32e3, INPUT_FLOOR, OUTPUT_FLOOR)


def test_stopband_floor_is_amplitude():
    """A tone passes at 1 % over its floor and fails at 1 % under it."""
    tone_500, tone_4k = tone_pair()
    for scale, passes in ((1.01, True), (0.99, False)):
        out = 0.5 * tone_500 + scale * 0.01 * tone_4k  # 4 kHz output of 1 mV amplitude
        if passes:
            measure.stopband(tone_500 + tone_4k, out, 32e3, INPUT_FLOOR, OUTPUT_FLOOR)
        else:
            with pytest.raises(MeasurementError, match="output tone at 4000 Hz"):
                measure.stopband(tone_500 + tone_4k, out, 32e3, INPUT_FLOOR, OUTPUT_FLOOR)


def test_thd_known_distortion():
    case = load("thd_tone.json")
    thd = measure.thd(thd_samples(case), case["fs"], case["f0"], 0.5 * case["amplitude"])
    assert thd == pytest.approx(case["thd_db"], abs=0.1)


def test_thd_rejects_incoherent_record():
    case = load("thd_tone.json")
    with pytest.raises(MeasurementError, match="whole number"):
        measure.thd(thd_samples(case, count=100), case["fs"], case["f0"], 0.5 * case["amplitude"])


def test_thd_fundamental_floor():
    """The floor is on the amplitude of the fundamental, so a factor of 2 either way shows."""
    case = load("thd_tone.json")
    samples = thd_samples(case)
    measure.thd(samples, case["fs"], case["f0"], 0.99 * case["amplitude"])
    with pytest.raises(MeasurementError, match="fundamental at 500 Hz"):
        measure.thd(samples, case["fs"], case["f0"], 1.01 * case["amplitude"])


def test_thd_of_noise_alone_fails():
    noise = load("thd_noise.json")
    samples = noise["rms_mv"] * 1e-3 * np.random.default_rng(noise["seed"]).standard_normal(64)
    with pytest.raises(MeasurementError, match=noise["message"]):
        measure.thd(samples, 32e3, 500.0, 0.25 * post.THD_AMPLITUDE)


def test_design_gain_reads_generator(tmp_path, monkeypatch):
    generator = tmp_path / "gen_caparray.py"
    generator.write_text("ARRAYS = [('carray_c1', 4, ''), ('carray_c4', 4, ''), ('carray_ca', 40, ''),\n"
                         "          ('carray_c2', 10, ''), ('carray_cb', 50, ''), ('carray_c6', 8, '')]\n")
    monkeypatch.setattr(filter, "GENERATOR", generator)
    assert filter.design_counts() == {"C1": 4, "C4": 4, "CA": 40, "C2": 10, "CB": 50, "C6": 8}
    expected = np.abs(filter.transfer(4000.0, 0.1, 0.2, 0.1, 0.16)[0])
    assert filter.design_gain(4000.0) == pytest.approx(expected, rel=1e-12)
    monkeypatch.setattr(filter, "GENERATOR", tmp_path / "missing.py")
    with pytest.raises(ValueError, match="missing"):
        filter.design_counts()


# STEP RESPONSE

def step_adc(record):
    falls, vout = measure.adc_samples(record["time"], record["sample"], record["adcp"] - record["adcn"], VDD)
    return np.interp(falls, record["time"], record["vinp"] - record["vinn"]), vout


def test_step_fit_known_corner():
    case = load("step.json")
    fit = measure.step_fit(*step_adc(step_record(case)))
    assert fit["f3db_hz"] == pytest.approx(case["f3db_hz"], rel=5e-3)
    assert fit["dc_gain_db"] == pytest.approx(case["dc_gain_db"], abs=0.01)
    assert fit["dc_sign"] == 1
    assert fit["q"] == pytest.approx(case["q"], rel=0.01)


def test_step_fit_swapped_polarity():
    vin, vout = step_adc(step_record(load("step.json")))
    fit = measure.step_fit(vin, -vout)
    assert fit["dc_sign"] == -1


def known_filter(offset, count=80, onset=10):
    """Samples of y(n) = a1 y(n-1) + a2 y(n-2) + b0 u(n) + b1 u(n-1) + b2 u(n-2) + c with an output
    offset at DC of offset, from rest at that offset, for a step of u from -0.3 to 0.3."""
    a1, a2, b0, b1, b2 = 1.62, -0.68, 0.0, 0.04, 0.02
    u = np.where(np.arange(count) >= onset, 0.3, -0.3)
    c = offset * (1 - a1 - a2)
    gain = (b0 + b1 + b2) / (1 - a1 - a2)
    y = np.full(count, offset - 0.3 * gain)
    for n in range(2, count):
        y[n] = a1 * y[n - 1] + a2 * y[n - 2] + b0 * u[n] + b1 * u[n - 1] + b2 * u[n - 2] + c
    return u, y, (a1, a2, b0, b1, b2)


@pytest.mark.parametrize("offset", [2.5e-3, -0.7e-3, 0.0])
def test_step_fit_output_offset(offset):
    """The fit's constant over 1 - a1 - a2 is the output offset at DC, whatever its sign."""
    u, y, coefficients = known_filter(offset)
    fit = measure.step_fit(u, y)
    assert fit["coefficients"] == pytest.approx(coefficients, abs=1e-9)
    assert fit["offset"] == pytest.approx(offset, abs=1e-10)
    assert fit["constant"] == pytest.approx(offset * (1 - coefficients[0] - coefficients[1]), abs=1e-10)


@pytest.mark.parametrize("offset", [0.004, -0.004])
def test_post_step_output_offset(tmp_path, monkeypatch, capsys, offset):
    case = dict(load("step.json"), output_offset=offset)
    write_wrdata(tmp_path / "step.dat", step_record(case))
    status, figures, _ = run_post("step", tmp_path, monkeypatch, capsys, vdd=case["vdd"])
    assert status == 0
    assert figures["offset_mv"] == pytest.approx([1e3 * offset], abs=1e-3)
    assert figures["dc_gain_db"][0] == pytest.approx(case["dc_gain_db"], abs=0.01)


def test_step_fit_needs_samples_before_step():
    vin, vout = step_adc(step_record(load("step.json")))
    onset = np.flatnonzero(vin > 0.1)[0]
    with pytest.raises(MeasurementError, match="before the step"):
        measure.step_fit(vin[onset - 1:], vout[onset - 1:])


# SETTLING

def settle_record(phases, order):
    count = len(phases)
    rises, falls = phase_edges(count + 1, 0)
    time = time_grid(0.0, START + (count + 1) * PERIOD, 10e-9, rises, falls)
    chosen = [phases[index] for index in order] + [{"step": 0.0, "tau_us": 1.0}]
    targets = np.cumsum([phase["step"] for phase in chosen])
    taus = [phase["tau_us"] * 1e-6 for phase in chosen]
    return time, clock(time, rises, falls), integrator(time, rises, falls, targets, taus)


def test_settle_time_of_exponential():
    time, phi, wave = settle_record([{"step": 0.4, "tau_us": 1.0}], [0])
    rises, falls = phase_edges(1, 0)
    settle, step = measure.settle_time(time, wave, rises[0], falls[0], 0.4e-3)
    assert settle == pytest.approx(settled_after(1e-6, 14 * CLOCK, 1e-3), rel=5e-3)
    assert step == pytest.approx(0.4, rel=1e-5)


def test_settle_time_against_settled_value():
    """A time constant whose tail is still 0.16 of the band at the end of a 13-cycle phase."""
    case = load("settle.json")["slow"]
    time, _, wave = settle_record([case], [0])
    rises, _ = phase_edges(1, 0)
    settle, step = measure.settle_time(time, wave, rises[0], rises[0] + case["cycles"] * CLOCK, 1e-3 * case["step"])
    assert settle * 1e6 == pytest.approx(case["settle_us"], rel=5e-3)
    assert step == pytest.approx(case["step"], rel=1e-5)

    # Read against the value 10 ns before the edge, the same phase gives 9.80 us.
    assert settled_after(case["tau_us"], case["cycles"] * CLOCK * 1e6, 1e-3) == pytest.approx(9.80, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_moving_phase_fails(sign):
    case = load("settle.json")["moving"]
    time, _, wave = settle_record([case], [0])
    rises, _ = phase_edges(1, 0)
    with pytest.raises(MeasurementError, match="still moving"):
        measure.settle_time(time, sign * wave, rises[0], rises[0] + case["cycles"] * CLOCK, 1e-3 * case["step"])


def test_settle_time_of_drifting_phase_fails():
    """A tail that drifts at a steady rate is no decay toward a settled value."""
    time, _, wave = settle_record([{"step": 0.4, "tau_us": 1.0}], [0])
    rises, falls = phase_edges(1, 0)
    drift = 50.0 * np.clip(time - rises[0], 0, None)  # 50 uV/us
    with pytest.raises(MeasurementError, match="still moving"):
        measure.settle_time(time, wave + drift, rises[0], falls[0], 0.4e-3)


def test_settle_time_of_flat_tail_with_ripple():
    """A settled tail with ripple at the simulator's resolution falls back to the value at the end."""
    time, _, wave = settle_record([{"step": 0.4, "tau_us": 1.0}], [0])
    rises, falls = phase_edges(1, 0)
    ripple = 0.4 * measure.RESOLUTION * np.sin(2 * np.pi * time / 0.7e-6)
    settle, step = measure.settle_time(time, wave + ripple, rises[0], falls[0], 0.4e-3)
    assert settle == pytest.approx(settled_after(1e-6, 14 * CLOCK, 1e-3), rel=5e-3)
    assert step == pytest.approx(0.4, rel=1e-4)


def test_settle_time_needs_a_band():
    time, _, wave = settle_record([{"step": 0.4, "tau_us": 1.0}], [0])
    rises, falls = phase_edges(1, 0)
    for band in (0.0, -1e-4, np.nan):
        with pytest.raises(MeasurementError, match="band"):
            measure.settle_time(time, wave, rises[0], falls[0], band)


def exponential_settle(step, tau_us, band):
    """Settle time of one exponential phase against a fixed band, 0 for a step inside it."""
    return tau_us * 1e-6 * np.log(abs(step) / band) if abs(step) > band else 0.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_settle_phases_judges_every_phase(order):
    """The slowest phase is the smaller step with the longer time constant, in either order, and the
    phase after them, which steps by nothing, settles in 0 s and counts."""
    case = load("settle_every_phase.json")
    band = case["tol"] * case["full_scale"]
    time, phi, wave = settle_record(case["phases"], order)
    phases = measure.settle_phases(time, phi, wave, case["vdd"], band)
    rises, _ = phase_edges(len(order) + 1, 0)

    chosen = [case["phases"][index] for index in order] + [{"step": 0.0, "tau_us": 1.0}]
    assert [phase.start for phase in phases] == pytest.approx(rises, abs=1e-12)
    assert [phase.step for phase in phases] == pytest.approx([one["step"] for one in chosen], abs=1e-6)
    expected = [exponential_settle(one["step"], one["tau_us"], band) for one in chosen]
    assert [phase.settle for phase in phases] == pytest.approx(expected, rel=5e-3)
    assert phases[-1].settle == 0.0

    slow = measure.slowest(phases)
    assert slow.start == pytest.approx(rises[order.index(case["slowest"])], abs=1e-12)
    assert slow.step == pytest.approx(case["phases"][case["slowest"]]["step"], abs=1e-6)
    assert measure.largest_step(phases) == pytest.approx(max(abs(one["step"]) for one in case["phases"]), abs=1e-6)

    # The phase with the largest step, which alone was judged before, is not the figure.
    assert np.argmax([abs(one["step"]) for one in case["phases"]]) != case["slowest"]


def test_settle_phases_after_an_instant():
    """Only phases that start after the instant are judged."""
    case = load("settle_every_phase.json")
    band = case["tol"] * case["full_scale"]
    time, phi, wave = settle_record(case["phases"], (1, 0))
    rises, _ = phase_edges(3, 0)
    phases = measure.settle_phases(time, phi, wave, case["vdd"], band, after=rises[0] + 1e-6)
    assert [phase.start for phase in phases] == pytest.approx(rises[1:], abs=1e-12)
    assert measure.slowest(phases).step == pytest.approx(case["phases"][0]["step"], abs=1e-6)

    with pytest.raises(MeasurementError, match="no whole integration phase after"):
        measure.settle_phases(time, phi, wave, case["vdd"], band, after=rises[-1] + 1e-6)


def test_settle_phases_small_step_timed_by_its_path():
    """Phases that never leave the band settle in 0 s; a phase whose net step is inside the band but
    whose path leaves it is timed until it returns, like any other."""
    case = load("settle_every_phase.json")
    band = case["tol"] * case["full_scale"]
    small = [{"step": 0.5 * band, "tau_us": 1.0}, {"step": -0.9 * band, "tau_us": 2.0}]
    time, phi, wave = settle_record(small, (0, 1))
    phases = measure.settle_phases(time, phi, wave, case["vdd"], band)
    assert [phase.settle for phase in phases] == [0.0, 0.0, 0.0]
    assert measure.slowest(phases).settle == 0.0

    rises, _ = phase_edges(3, 0)
    bump = 20 * band * np.exp(-np.clip(time - rises[1], 0, None) / 1e-6) * (time > rises[1]) * (time < rises[1] + 10e-6)
    phases = measure.settle_phases(time, phi, wave + bump, case["vdd"], band)
    assert abs(phases[1].step) <= band
    assert phases[1].settle == pytest.approx(1e-6 * np.log(20), rel=0.1)  # the small step itself adds a little
    assert measure.slowest(phases) == phases[1]


def test_settle_phases_moving_phase_fails():
    """A later phase still moving at its end fails the whole record, and names its start."""
    case = load("settle_every_phase.json")
    band = case["tol"] * case["full_scale"]
    time, phi, wave = settle_record([case["phases"][0], case["moving"]], (0, 1))
    rises, _ = phase_edges(2, 0)
    with pytest.raises(MeasurementError, match=f"phase at {rises[1] * 1e6:.4g} us: .*still moving"):
        measure.settle_phases(time, phi, wave, case["vdd"], band)


def test_settle_phases_without_whole_phase_fails():
    case = load("settle_every_phase.json")
    time, phi, wave = settle_record(case["phases"], (0, 1))
    _, falls = phase_edges(3, 0)
    cut = time < falls[0] - 100e-9
    with pytest.raises(MeasurementError, match="no whole integration phase"):
        measure.settle_phases(time[cut], phi[cut], wave[cut], case["vdd"], 1e-3)
    with pytest.raises(MeasurementError, match="no integration phase"):
        measure.slowest([])


def test_settle_phases_on_wrong_phase_differs():
    case = load("settle_every_phase.json")
    band = case["tol"] * case["full_scale"]
    time, phi, wave = settle_record(case["phases"], (0, 1))
    slow = case["phases"][case["slowest"]]
    expected = exponential_settle(slow["step"], slow["tau_us"], band)
    try:
        phases = measure.settle_phases(time, VDD - phi, wave, case["vdd"], band)
    except MeasurementError:
        return
    assert measure.slowest(phases).settle != pytest.approx(expected, rel=0.05)


# POWER AND NOISE

def power_record(case):
    periods = int(np.ceil(case["end_periods"])) + 1
    rise1, fall1 = phase_edges(periods, 0)
    rise2, _ = phase_edges(periods, 16)
    start, end = case["start_periods"] * PERIOD, case["end_periods"] * PERIOD
    instants = np.concatenate([rise1, rise2])
    time = time_grid(start, end, 100e-9, rise1, fall1, pulse_points(instants))
    pulses = [(rise1, case["phi1_pulse_pc"] * 1e-12), (rise2, case["phi2_pulse_pc"] * 1e-12)]
    return time, clock(time, rise1, fall1), supply_current(time, pulses, case["supply_ua"] * 1e-6)


def test_power_from_known_current():
    case = load("power.json")
    time, phi, current = power_record(case)
    assert measure.power_uw(time, phi, current, case["vdd"]) == pytest.approx(case["power_uw"], rel=1e-6)
    assert measure.power_uw(time, phi, current, case["vdd"], periods=2) == pytest.approx(case["power_uw"], rel=1e-6)


def test_power_rejects_wrong_sign_and_short_record():
    case = load("power.json")
    time, phi, current = power_record(case)
    with pytest.raises(MeasurementError, match="not positive"):
        measure.power_uw(time, phi, -current, case["vdd"])
    short = time < 1.5 * PERIOD
    with pytest.raises(MeasurementError, match="2 whole periods"):
        measure.power_uw(time[short], phi[short], current[short], case["vdd"])


def test_noise_total():
    assert measure.noise_total([30.0, 40.0]) == pytest.approx(50.0)
    with pytest.raises(MeasurementError):
        measure.noise_total([30.0, np.nan])
    with pytest.raises(MeasurementError):
        measure.noise_total([])


# POST END TO END

def test_post_tones(tmp_path, monkeypatch, capsys):
    case = load("tones.json")
    write_wrdata(tmp_path / "tones.dat", tones_record(case))
    status, figures, _ = run_post("tones", tmp_path, monkeypatch, capsys, vdd=case["vdd"])
    assert status == 0
    assert figures["gain_500_db"][0] == pytest.approx(case["gain_500_db"], abs=1e-3)
    assert figures["gain_4k_db"][0] == pytest.approx(case["gain_4k_db"], abs=1e-3)
    assert figures["stopband_db"][0] == pytest.approx(case["stopband_db"], abs=2e-3)
    assert figures["power_uw"][0] == pytest.approx(case["power_uw"], rel=1e-3)


def test_post_tones_missing_4k_output_fails(tmp_path, monkeypatch, capsys):
    case = load("tones_missing_4k.json")
    write_wrdata(tmp_path / "tones.dat", tones_record(case))
    assert_fails("tones", tmp_path, monkeypatch, capsys, case["message"])


@pytest.mark.parametrize("share, passes", [(0.3, True), (0.2, False)])
def test_post_tones_output_floor(tmp_path, monkeypatch, capsys, share, passes):
    """The 4 kHz output must reach a quarter of 0.15 V times the designed |H|."""
    case = load("tones.json")
    expected = filter.design_gain(4000.0)
    case["tones"][1]["gain_db"] = 20 * np.log10(share * expected)
    write_wrdata(tmp_path / "tones.dat", tones_record(case))
    if passes:
        status, figures, _ = run_post("tones", tmp_path, monkeypatch, capsys, vdd=case["vdd"])
        assert status == 0
        assert figures["gain_4k_db"][0] == pytest.approx(20 * np.log10(share * expected), abs=1e-3)
    else:
        assert_fails("tones", tmp_path, monkeypatch, capsys, "output tone at 4000 Hz")


def test_post_tones_short_after_rst_fails(tmp_path, monkeypatch, capsys):
    case = dict(load("tones.json"), periods=post.TONE_RECORD - 1)
    write_wrdata(tmp_path / "tones.dat", tones_record(case))
    assert_fails("tones", tmp_path, monkeypatch, capsys,
                 f"short record: {post.TONE_RECORD - 1} ADC samples after the fall of RST")


@pytest.mark.parametrize("bench", ["tones", "thd"])
@pytest.mark.parametrize("falls", [0, 2])
def test_post_needs_one_fall_of_rst(tmp_path, monkeypatch, capsys, bench, falls):
    record = tones_record(load("tones.json")) if bench == "tones" else thd_record(load("thd_tone.json"))
    time = record["time"]
    record["rst"] = reset(time, [START - 0.5 * CLOCK, START + 3.5 * PERIOD][:falls]) if falls else np.zeros_like(time)
    write_wrdata(tmp_path / f"{bench}.dat", record)
    assert_fails(bench, tmp_path, monkeypatch, capsys, f"{falls} falling edges of RST")


def assert_step_figures(figures, case):
    int1, int2 = expected_step_phases(case)
    slow1, slow2 = max(int1, key=lambda phase: phase[1]), max(int2, key=lambda phase: phase[1])
    assert figures["settle_int1_us"][0] == pytest.approx(slow1[1] * 1e6, rel=2e-3)
    assert figures["settle_int2_us"][0] == pytest.approx(slow2[1] * 1e6, rel=2e-3)
    assert figures["settle_us"] == pytest.approx([slow1[1] * 1e6, slow2[1] * 1e6], rel=2e-3)
    # Steps are differential and signed, in mV, those of the slowest phases.
    assert figures["step_int1_mv"][0] == pytest.approx(slow1[0] * 1e3, rel=1e-3)
    assert figures["step_int2_mv"][0] == pytest.approx(slow2[0] * 1e3, rel=1e-3)
    full = filter.full_scale_steps(filter.design_counts(), post.STEP_SPAN)
    shares = [max(abs(step) for step, _ in int1) / full[0], max(abs(step) for step, _ in int2) / full[1]]
    assert figures["step_share"] == pytest.approx(shares, rel=1e-3)
    return int1, int2


def test_post_step(tmp_path, monkeypatch, capsys):
    case = load("step.json")
    write_wrdata(tmp_path / "step.dat", step_record(case))
    status, figures, _ = run_post("step", tmp_path, monkeypatch, capsys, vdd=case["vdd"])
    assert status == 0
    assert figures["f3db_hz"][0] == pytest.approx(case["f3db_hz"], rel=5e-3)
    assert figures["dc_gain_db"][0] == pytest.approx(case["dc_gain_db"], abs=0.01)
    assert figures["q"][0] == pytest.approx(case["q"], rel=0.01)
    assert figures["offset_mv"][0] == pytest.approx(1e3 * case["output_offset"], abs=1e-3)
    int1, int2 = assert_step_figures(figures, case)
    assert figures["step_int1_mv"][0] > 0

    # With one time constant the largest step is the slowest.
    v1, v2, _ = loop_states(case)
    assert figures["step_int1_mv"][0] == pytest.approx(1e3 * largest_step(v1), rel=1e-3)
    assert figures["step_int2_mv"][0] == pytest.approx(1e3 * largest_step(v2), rel=1e-3)


def test_post_step_later_phase_slowest(tmp_path, monkeypatch, capsys):
    """Time constants that grow from period to period make a later, smaller step the slowest."""
    case = load("step_every_phase.json")
    write_wrdata(tmp_path / "step.dat", step_record(case))
    status, figures, _ = run_post("step", tmp_path, monkeypatch, capsys, vdd=case["vdd"])
    assert status == 0
    assert_step_figures(figures, case)
    v1, v2, _ = loop_states(case)
    assert 0 < figures["step_int1_mv"][0] < 1e3 * largest_step(v1) * case["smaller_than"]
    assert 0 < figures["step_int2_mv"][0] < 1e3 * largest_step(v2) * case["smaller_than"]


def test_post_step_of_falling_input(tmp_path, monkeypatch, capsys):
    case = dict(load("step.json"), amplitude=-load("step.json")["amplitude"])
    write_wrdata(tmp_path / "step.dat", step_record(case))
    status, figures, _ = run_post("step", tmp_path, monkeypatch, capsys, vdd=case["vdd"])
    assert status == 0
    assert_step_figures(figures, case)
    assert figures["step_int1_mv"][0] < 0


def test_post_step_without_phase_after_step_fails(tmp_path, monkeypatch, capsys):
    """A record that ends inside the first phase of INT1 after the step holds no whole phase after it;
    the phase of INT2 that starts as the step lands does not count."""
    case = dict(load("step.json"), periods_before=load("step.json")["periods"] - 2)
    record = step_record(case)
    rises, _ = phase_edges(case["periods"], 0)
    kept = record["time"] < rises[-1] + 5 * CLOCK
    record = {name: column[kept] for name, column in record.items()}
    with pytest.raises(MeasurementError, match="no whole integration phase after"):
        post.step_phases(record, case["vdd"])
    write_wrdata(tmp_path / "step.dat", record)
    status, figures, error = run_post("step", tmp_path, monkeypatch, capsys, vdd=case["vdd"])
    assert status != 0 and figures == {}


def test_post_step_without_input_step_fails(tmp_path, monkeypatch, capsys):
    case = dict(load("step.json"), amplitude=0.01)
    write_wrdata(tmp_path / "step.dat", step_record(case))
    assert_fails("step", tmp_path, monkeypatch, capsys, "which is no step")


def test_post_step_phase_moving_at_its_end_fails(tmp_path, monkeypatch, capsys):
    """A phase of INT2 whose tail still drifts at its end fails the record, whichever phase it is."""
    case = load("step.json")
    record = step_record(case)
    int2 = expected_step_phases(case)[1]
    rises, falls = phase_edges(case["periods"], 16)
    late = rises[-len(int2):][len(int2) // 2]
    time = record["time"]
    # 100 uV/us over the phase, more than half of INT2's band in the tail's 1 us
    ramp = 1e-4 * np.clip((time - late) / 1e-6, 0, None) * (time < late + 14 * CLOCK)
    record["voutp"] = record["voutp"] + ramp / 2
    record["voutn"] = record["voutn"] - ramp / 2
    write_wrdata(tmp_path / "step.dat", record)
    assert_fails("step", tmp_path, monkeypatch, capsys, f"phase at {late * 1e6:.4g} us")
    assert_fails("step", tmp_path, monkeypatch, capsys, "still moving")


@pytest.mark.parametrize("pairs", [[("adcp", "adcn")], [("adcp", "adcn"), ("voutp", "voutn")]])
def test_post_step_swapped_polarity_fails(tmp_path, monkeypatch, capsys, pairs):
    """The sampler's sides swapped, alone or with VOUT's."""
    record = step_record(load("step.json"))
    for p, n in pairs:
        record[p], record[n] = record[n], record[p]
    write_wrdata(tmp_path / "step.dat", record)
    assert_fails("step", tmp_path, monkeypatch, capsys, "inverted")


def test_post_step_swapped_phases_differs(tmp_path, monkeypatch, capsys):
    case = load("step.json")
    record = step_record(case)
    record["phi1"], record["phi2"] = record["phi2"], record["phi1"]
    write_wrdata(tmp_path / "step.dat", record)
    status, figures, _ = run_post("step", tmp_path, monkeypatch, capsys, vdd=case["vdd"])
    if status == 0:
        int1 = max(settle for _, settle in expected_step_phases(case)[0]) * 1e6
        assert figures["settle_int1_us"][0] != pytest.approx(int1, rel=0.05)


def test_post_step_reads_held_value(tmp_path, monkeypatch, capsys):
    """The sampler holds the filter's state at the fall of SAMPLE, then 7 mV more from 1 us after it until
    its reset, over a VOUT 20 mV off; the figures follow what it held at the fall."""
    case = load("step.json")
    record = step_record(case)
    time = record["time"]
    rises, falls = sample_edges(case["periods"])
    _, phi_falls = phase_edges(case["periods"], 0)
    index = np.maximum(np.searchsorted(falls, time, side="right") - 1, 0)
    since = time - falls[index]
    later = 7e-3 * ((since >= 1e-6) & (since < 20 * CLOCK))
    held = record["adcp"] - record["adcn"]
    before_phi1 = np.interp(phi_falls - 10e-9, time, held + later)
    assert before_phi1 - np.interp(falls + 20e-9, time, held) == pytest.approx(np.full(falls.size, 7e-3))
    record["adcp"], record["adcn"] = record["adcp"] + later / 2, record["adcn"] - later / 2
    record["voutp"], record["voutn"] = record["voutp"] + 0.01, record["voutn"] - 0.01

    status, figures, _ = run_post_record("step", record, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["offset_mv"][0] == pytest.approx(1e3 * case["output_offset"], abs=1e-3)
    assert figures["f3db_hz"][0] == pytest.approx(case["f3db_hz"], rel=5e-3)
    assert figures["q"][0] == pytest.approx(case["q"], rel=0.01)


@pytest.mark.parametrize("bench", ["tones", "step", "thd"])
@pytest.mark.parametrize("column", ["sample", "adcp", "adcn"])
def test_post_without_sampler_column_fails(tmp_path, monkeypatch, capsys, bench, column):
    record = {"tones": lambda: tones_record(load("tones.json")), "step": lambda: step_record(load("step.json")),
              "thd": lambda: thd_record(load("thd_tone.json"))}[bench]()
    del record[column]
    write_wrdata(tmp_path / f"{bench}.dat", record)
    assert_fails(bench, tmp_path, monkeypatch, capsys, f"column {column} is missing")


def garble_sample(record, how):
    time = record["time"]
    falls = np.flatnonzero((record["sample"][:-1] > VDD / 2) & (record["sample"][1:] <= VDD / 2))
    if how == "stuck":
        record["sample"] = np.zeros_like(time)
    elif how == "every other period":
        rises, falls = sample_edges(int(round(time[-1] / PERIOD)))
        record["sample"] = clock(time, rises[::2], falls[::2])
    elif how == "before RST":
        record["rst"] = reset(time, [START + 3.5 * PERIOD])
    elif how == "twice in a period":
        rises, falls = sample_edges(int(round(time[-1] / PERIOD)))
        extra = falls[len(falls) // 2] + 5e-6
        record["sample"] = clock(time, np.sort(np.append(rises, extra - CLOCK)), np.sort(np.append(falls, extra)))
    return record


@pytest.mark.parametrize("how, message", [
    ("stuck", "0 falls of SAMPLE"),
    ("every other period", "ADC period 62.5 us does not match 32000 S/s"),
    ("before RST", "before RST falls at 110.375 us"),
    ("twice in a period", "ADC period 4.99"),
])
def test_post_step_garbled_sample_fails(tmp_path, monkeypatch, capsys, how, message):
    record = garble_sample(step_record(load("step.json")), how)
    write_wrdata(tmp_path / "step.dat", record)
    assert_fails("step", tmp_path, monkeypatch, capsys, message)


def test_post_unparsable_sample_fails(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "thd.dat", thd_record(load("thd_tone.json")))
    lines = (tmp_path / "thd.dat").read_text().splitlines(keepends=True)
    fields = lines[30].split()
    lines[30] = lines[30].replace(fields[1], fields[1].replace("e", "E+", 1), 1)
    (tmp_path / "thd.dat").write_text("".join(lines))
    assert_fails("thd", tmp_path, monkeypatch, capsys, "line 31: unparsable number")


@pytest.mark.parametrize("bench", ["tones", "step", "thd"])
@pytest.mark.parametrize("share, passes", [(0.5, True), (2.0, False)])
def test_post_drooping_sampler(tmp_path, monkeypatch, capsys, bench, share, passes):
    """Every hold leaks toward zero; half the tolerance over the window passes and twice it fails."""
    record = {"tones": lambda: tones_record(load("tones.json")), "step": lambda: step_record(load("step.json")),
              "thd": lambda: thd_record(load("thd_tone.json"))}[bench]()
    time = record["time"]
    falls = measure.crossings(time, record["sample"], VDD / 2, rising=False)
    index = np.maximum(np.searchsorted(falls, time, side="right") - 1, 0)
    since = time - falls[index]
    rate = share * measure.HOLD_TOLERANCE / (measure.HOLD_WINDOW - measure.HOLD_DELAY)
    droop = np.where((since > 0) & (since < 20 * CLOCK), rate * since, 0.0)
    held = record["adcp"] - record["adcn"]
    worst = np.max(np.abs(held))
    assert worst > 0.1
    # Only the largest held value, 0.1 V or more, droops at the full rate.
    droop *= np.abs(held) / worst * np.sign(held)
    record["adcp"], record["adcn"] = record["adcp"] - droop / 2, record["adcn"] + droop / 2
    write_wrdata(tmp_path / f"{bench}.dat", record)
    if passes:
        status, _, error = run_post(bench, tmp_path, monkeypatch, capsys, vdd=VDD)
        assert status == 0, error
    else:
        assert_fails(bench, tmp_path, monkeypatch, capsys, "held value moves by")


def test_post_thd(tmp_path, monkeypatch, capsys):
    case = load("thd_tone.json")
    write_wrdata(tmp_path / "thd.dat", thd_record(case))
    status, figures, _ = run_post("thd", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["thd_db"][0] == pytest.approx(case["thd_db"], abs=0.1)


def test_post_thd_of_noise_alone_fails(tmp_path, monkeypatch, capsys):
    noise = load("thd_noise.json")
    write_wrdata(tmp_path / "thd.dat", thd_record(None, periods=noise["periods"], noise=noise))
    assert_fails("thd", tmp_path, monkeypatch, capsys, noise["message"])


def test_post_thd_cut_at_line_boundary_fails(tmp_path, monkeypatch, capsys):
    cut = load("thd_cut.json")
    write_wrdata(tmp_path / "thd.dat", thd_record(load("thd_tone.json"), periods=cut["periods"]))
    lines = (tmp_path / "thd.dat").read_text().splitlines(keepends=True)
    end = START + cut["kept_periods"] * PERIOD
    kept = [line for index, line in enumerate(lines) if index == 0 or float(line.split()[0]) < end]
    (tmp_path / "thd.dat").write_text("".join(kept))
    assert_fails("thd", tmp_path, monkeypatch, capsys, cut["message"])


@pytest.mark.parametrize("name, message", [
    ("thd_truncated.dat", "line 26"),
    ("thd_garbled.dat", "line 13"),
])
def test_post_damaged_file_fails(tmp_path, monkeypatch, capsys, name, message):
    shutil.copy(CASES / name, tmp_path / "thd.dat")
    assert_fails("thd", tmp_path, monkeypatch, capsys, message)


def test_post_short_record_fails(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "thd.dat", thd_record(load("thd_tone.json"), periods=50))
    assert_fails("thd", tmp_path, monkeypatch, capsys, "short record")


def test_post_missing_column_fails(tmp_path, monkeypatch, capsys):
    record = tones_record(load("tones.json"))
    del record["ivdd"]
    write_wrdata(tmp_path / "tones.dat", record)
    assert_fails("tones", tmp_path, monkeypatch, capsys, "ivdd is missing")


def test_post_nan_fails(tmp_path, monkeypatch, capsys):
    record = thd_record(load("thd_tone.json"))
    record["adcp"][500] = np.nan
    write_wrdata(tmp_path / "thd.dat", record)
    assert_fails("thd", tmp_path, monkeypatch, capsys, "line 502")


def test_post_command_without_file_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2", PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "kutla.post", "tones"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_post_without_supply_fails(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "thd.dat", thd_record(load("thd_tone.json")))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert post.main(["thd"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_VDD" in captured.err


# START-UP

CHECKS = {
    "tail1": "tail of OTA1",
    "tail2": "tail of OTA2",
    "in1": "OTA1 input common mode",
    "out1": "OTA1 output common mode",
    "in2": "OTA2 input common mode",
    "out2": "OTA2 output common mode",
}


def startup_record(case, stuck=None, steady_mv=None):
    """PD release, RST for two periods, tails and common modes that settle exponentially.

    stuck is a column and where it sticks, at its first or its last value.
    steady_mv holds each integrator's output common mode against VCM at the end of each phase.
    """
    pd_fall = case["pd_fall_us"] * 1e-6
    first = pd_fall + 3 * CLOCK
    periods = case["periods"]
    rises1, falls1 = phase_edges(periods, 0, start=first)
    rises2, falls2 = phase_edges(periods, 16, start=first)
    rst_fall = first + case["rst_periods"] * PERIOD - CLOCK
    time = time_grid(0.0, first + periods * PERIOD, 50e-9, rises1, falls1, rises2, falls2,
                     [pd_fall, rst_fall])
    since = np.clip(time - pd_fall, 0, None)
    phi1 = clock(time, rises1, falls1)
    columns = {
        "time": time,
        "pd": np.interp(time, [pd_fall - EDGE / 2, pd_fall + EDGE / 2], [VDD, 0.0]),
        "phi1": phi1,
        "phi2": clock(time, rises2, falls2),
        "rst": np.interp(time, [rst_fall - EDGE / 2, rst_fall + EDGE / 2], [VDD, 0.0]),
        "vicm": np.full(time.shape, 0.8),
        "vcm": np.full(time.shape, 0.6),
    }

    def offset(name):
        return case["cm_offset_mv"] * 1e-3 * np.exp(-since / (case["cm_tau_us"][name] * 1e-6))

    for side in ("1", "2"):
        steady = np.zeros(time.shape)
        if steady_mv:
            steady = 1e-3 * np.where(phi1 > VDD / 2, steady_mv[f"int{side}_phi1"], steady_mv[f"int{side}_phi2"])
        columns[f"in{side}p"] = 0.8 + offset(f"in{side}")
        columns[f"in{side}n"] = 0.8 + offset(f"in{side}")
        columns[f"out{side}p"] = 0.65 - offset(f"out{side}") + steady
        columns[f"out{side}n"] = 0.55 - offset(f"out{side}") + steady
    for name, tau in case["tail_tau_us"].items():
        columns[name] = post.TAIL_DESIGN[name] * (1 - np.exp(-since / (tau * 1e-6)))
    if stuck:
        column, value = stuck
        columns[column] = np.full(time.shape, columns[column][0 if value == "start" else -1])
    ends = np.sort(np.concatenate([falls1, falls2])) - 10e-9
    return columns, pd_fall, ends


def expected_startup(case, pd_fall, ends, settled=None):
    """First end of phase after which every condition of the case holds.

    A tail stuck at its settled value holds from the start, and a common-mode
    column stuck there leaves half the offset on its check.
    """
    need = {name: np.log(1 / 0.05) * tau for name, tau in case["tail_tau_us"].items()}
    for name, tau in case["cm_tau_us"].items():
        offset = case["cm_offset_mv"] / (2 if settled == name else 1)
        need[name] = np.log(offset / 10.0) * tau
    if settled in need:
        del need[settled]
    since = ends - pd_fall
    return since[since >= max(need.values()) * 1e-6][0]


def test_startup_known_settling():
    case = load("startup.json")
    columns, pd_fall, ends = startup_record(case)
    start, _, _, _ = post.startup_run(columns, VDD)
    assert start == pytest.approx(expected_startup(case, pd_fall, ends), abs=1e-9)
    assert 40e-6 < start < 60e-6


@pytest.mark.parametrize("tail", ["tail1", "tail2"])
def test_startup_slower_tail_moves_figure(tail):
    case = load("startup.json")
    slow = dict(case, tail_tau_us=dict(case["tail_tau_us"], **{tail: 2.5 * case["tail_tau_us"][tail]}))
    starts = {}
    for name, chosen in (("base", case), ("slow", slow)):
        columns, pd_fall, ends = startup_record(chosen)
        starts[name] = post.startup_run(columns, VDD)[0]
        assert starts[name] == pytest.approx(expected_startup(chosen, pd_fall, ends), abs=1e-9)
    assert starts["slow"] > starts["base"]


@pytest.mark.parametrize("column, check", [
    ("tail1", "tail1"), ("tail2", "tail2"), ("in1n", "in1"), ("out1p", "out1"), ("in2p", "in2"), ("out2n", "out2"),
])
def test_startup_stuck_column(column, check):
    """Each column, slowest of its record, stuck at its first value fails and at its last moves the figure."""
    case = load("startup.json")
    if check.startswith("tail"):
        case = dict(case, tail_tau_us=dict(case["tail_tau_us"], **{check: 20.0}))
    else:
        case = dict(case, cm_tau_us=dict(case["cm_tau_us"], **{check: 40.0}))

    columns, pd_fall, ends = startup_record(case)
    running = post.startup_run(columns, VDD)[0]
    assert running == pytest.approx(expected_startup(case, pd_fall, ends), abs=1e-9)

    columns, _, _ = startup_record(case, stuck=(column, "start"))
    with pytest.raises(MeasurementError, match=CHECKS[check]):
        post.startup_run(columns, VDD)

    columns, _, _ = startup_record(case, stuck=(column, "settled"))
    held = post.startup_run(columns, VDD)[0]
    assert held == pytest.approx(expected_startup(case, pd_fall, ends, settled=check), abs=1e-9)
    assert held < running - PERIOD / 4


def test_startup_stuck_common_mode_fails():
    columns, _, _ = startup_record(load("startup.json"))
    columns["in2p"] = columns["in2p"] + 0.02
    with pytest.raises(MeasurementError, match="OTA2 input common mode"):
        post.startup_run(columns, VDD)


def test_startup_tails_of_design():
    """Tails that settle 10 % under the design currents never start."""
    columns, _, _ = startup_record(load("startup.json"))
    for name, check in (("tail1", "tail of OTA1"), ("tail2", "tail of OTA2")):
        low = dict(columns, **{name: 0.9 * columns[name]})
        with pytest.raises(MeasurementError, match=check):
            post.startup_run(low, VDD)
    assert post.TAIL_DESIGN == pytest.approx({"tail1": 1.0e-6, "tail2": 2.0e-6})


@pytest.mark.parametrize("after, passes", [(7, False), (8, True)])
def test_startup_needs_periods_after_rst(after, passes):
    case = load("startup.json")
    case = dict(case, periods=case["rst_periods"] + after)
    columns, _, _ = startup_record(case)
    if passes:
        post.startup_run(columns, VDD)
    else:
        with pytest.raises(MeasurementError, match="7 periods after RST"):
            post.startup_run(columns, VDD)


def test_startup_needs_a_whole_period():
    """Checks that come to hold only in the last period of the record are no start-up."""
    case = load("startup.json")
    _, pd_fall, ends = startup_record(case)
    since = ends - pd_fall
    need = 0.5 * (since[-3] + since[-2])
    case = dict(case, tail_tau_us=dict(case["tail_tau_us"], tail2=need / np.log(20) * 1e6))
    columns, _, _ = startup_record(case)
    with pytest.raises(MeasurementError, match="less than a whole period.*tail of OTA2"):
        post.startup_run(columns, VDD)


def reversed_steady(steady):
    names = list(steady)
    return dict(zip(names, reversed(list(steady.values()))))


@pytest.mark.parametrize("order", ["given", "reversed", "negated"])
def test_startup_common_mode_error(order):
    cm = load("startup_cm.json")
    steady = cm["steady_mv"]
    if order == "reversed":
        steady = reversed_steady(steady)
    elif order == "negated":
        steady = {name: -value for name, value in steady.items()}
    columns, _, _ = startup_record(load("startup.json"), steady_mv=steady)
    _, _, _, common_modes = post.startup_run(columns, VDD)
    assert {name: 1e3 * value for name, value in common_modes.items()} == pytest.approx(steady, abs=1e-3)


def test_post_startup(tmp_path, monkeypatch, capsys):
    case = load("startup.json")
    cm = load("startup_cm.json")
    steady = {"low": cm["steady_mv"], "high": reversed_steady(cm["steady_mv"])}
    for run in post.STARTUP_RUNS:
        columns, _, _ = startup_record(case, steady_mv=steady[run])
        write_wrdata(tmp_path / f"startup_{run}.dat", columns)
    status, figures, _ = run_post("startup", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert len(figures["startup_us"]) == 2
    for name in cm["steady_mv"]:
        assert figures[f"cm_{name}_mv"] == pytest.approx([steady["low"][name], steady["high"][name]], abs=1e-3)
    assert figures["cm_error_mv"] == pytest.approx([cm["worst_mv"], cm["worst_mv"]], abs=1e-3)

    (tmp_path / "startup_high.dat").unlink()
    assert_fails("startup", tmp_path, monkeypatch, capsys, "startup_high.dat")


def test_settle_phases_ends_at_early_edge():
    """A kick after the early phase falls is no part of the settling."""
    time, phi, wave = settle_record([{"step": 0.4, "tau_us": 1.0}], [0])
    rises, falls = phase_edges(2, 0)
    early = clock(time, rises, falls - CLOCK)
    kick = (time > falls[0] - CLOCK + 20e-9) & (time < falls[0] - CLOCK + 60e-9)
    wave = wave + 0.01 * kick
    with_early = measure.settle_phases(time, phi, wave, VDD, 0.4e-3, early=early)[0].settle
    without = measure.settle_phases(time, phi, wave, VDD, 0.4e-3)[0].settle
    assert with_early == pytest.approx(settled_after(1e-6, 13 * CLOCK, 1e-3), rel=5e-3)
    assert without > 13 * CLOCK


def test_post_step_ignores_first_period_after_rst(tmp_path, monkeypatch, capsys):
    """The first sample after RST would bias the fit, so it is left out."""
    case = load("step.json")
    status, clean, _ = run_post_record("step", step_record(case), tmp_path, monkeypatch, capsys)
    assert status == 0
    record = step_record(case, rst_fall=START + 2 * PERIOD - 0.5 * CLOCK)
    first = record["time"] < START + 3 * PERIOD
    assert np.count_nonzero(np.diff((record["sample"][first] > VDD / 2).astype(int)) < 0) == 1
    record["adcp"] = np.where(first, record["adcp"] + 0.05, record["adcp"])
    status, figures, _ = run_post_record("step", record, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["f3db_hz"][0] == pytest.approx(clean["f3db_hz"][0], rel=2e-3)
    assert figures["offset_mv"][0] == pytest.approx(clean["offset_mv"][0], abs=1e-3)


def run_post_record(bench, record, directory, monkeypatch, capsys):
    write_wrdata(directory / f"{bench}.dat", record)
    return run_post(bench, directory, monkeypatch, capsys)


# FULL-SCALE STEPS

def test_full_scale_steps_known_answer():
    counts = filter.design_counts()
    a1, a2, a4, a6 = filter.coefficients(counts)
    int1, int2 = filter.full_scale_steps(counts, 0.6)
    # From a settled state the first integration of INT1 takes the whole input change.
    assert int1 == pytest.approx(a1 * 0.6, rel=1e-9)
    assert a2 * a1 * 0.6 <= int2 < a1 * 0.6
    half = filter.full_scale_steps(counts, 0.3)
    assert half == pytest.approx((int1 / 2, int2 / 2), rel=1e-9)


def test_post_step_share(tmp_path, monkeypatch, capsys):
    """The share is the largest step of each integrator, which with growing time constants is not the
    step that the figure prints."""
    case = load("step_every_phase.json")
    write_wrdata(tmp_path / "step.dat", step_record(case))
    status, figures, _ = run_post("step", tmp_path, monkeypatch, capsys, vdd=case["vdd"])
    assert status == 0
    full = filter.full_scale_steps(filter.design_counts(), post.STEP_SPAN)
    v1, v2, _ = loop_states(case)
    assert figures["step_share"] == pytest.approx([largest_step(v1) / full[0], largest_step(v2) / full[1]], rel=1e-3)
    printed = [abs(figures["step_int1_mv"][0]) / 1e3 / full[0], abs(figures["step_int2_mv"][0]) / 1e3 / full[1]]
    assert all(share < shown for share, shown in zip(printed, figures["step_share"]))


def int1_settle_record(tau_us, periods=6, share=1.0):
    """V1 alternating between 0 and a full-scale step each PHI1, RST falling before the first."""
    a1, _, a4, _ = filter.coefficients(filter.design_counts())
    full = share * (a1 + a4) * post.STEP_SPAN / 2
    rises, falls = phase_edges(periods, 0)
    time = time_grid(0.0, START + periods * PERIOD, 10e-9, rises, falls, falls - CLOCK)
    targets = np.array([-full if index % 2 == 0 else 0.0 for index in range(periods)])
    v1 = integrator(time, rises, falls, targets, np.asarray(tau_us) * 1e-6)
    return {
        "time": time, "phi1": clock(time, rises, falls), "phi1e": clock(time, rises, falls - CLOCK),
        "rst": reset(time), "v1p": 0.6 + v1 / 2, "v1n": 0.6 - v1 / 2,
    }


@pytest.mark.parametrize("tau_us", [0.6, 0.9])
def test_post_int1_settle(tmp_path, monkeypatch, capsys, tau_us):
    status, figures, _ = run_post_record("int1_settle", int1_settle_record(tau_us), tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["settle_us"][0] == pytest.approx(tau_us * np.log(1e3), rel=5e-3)
    assert figures["step_share"][0] == pytest.approx(1.0, rel=1e-3)
    assert figures["step_mv"][0] < 0


def test_post_int1_settle_small_step_shows(tmp_path, monkeypatch, capsys):
    status, figures, _ = run_post_record("int1_settle", int1_settle_record(0.6, share=0.5), tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["step_share"][0] == pytest.approx(0.5, rel=1e-3)


def test_post_int1_settle_later_phase_slowest(tmp_path, monkeypatch, capsys):
    """Every integration after RST is judged, and the slowest, here the fourth, gives the figures."""
    taus = [0.6, 0.6, 0.6, 0.9, 0.6, 0.6]
    status, figures, _ = run_post_record("int1_settle", int1_settle_record(taus), tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["settle_us"] == pytest.approx([0.9 * np.log(1e3)], rel=5e-3)
    assert figures["step_mv"][0] > 0  # the fourth integration returns V1 to zero
    assert figures["step_share"] == pytest.approx([1.0], rel=1e-3)


def test_post_int1_settle_steps_inside_band(tmp_path, monkeypatch, capsys):
    """Steps inside 0.1 % of the full-scale step settle in 0 us; the share shows how small they were."""
    status, figures, _ = run_post_record("int1_settle", int1_settle_record(0.6, share=5e-4), tmp_path, monkeypatch,
                                         capsys)
    assert status == 0
    assert figures["settle_us"] == [0.0]
    assert figures["step_share"] == pytest.approx([5e-4], rel=1e-2)


@pytest.mark.parametrize("bench", ["step", "int1_settle"])
def test_post_settling_damaged_or_missing_file_fails(tmp_path, monkeypatch, capsys, bench):
    record = step_record(load("step.json")) if bench == "step" else int1_settle_record(0.6)
    write_wrdata(tmp_path / f"{bench}.dat", record)
    lines = (tmp_path / f"{bench}.dat").read_text().splitlines(keepends=True)
    lines[40] = lines[40].replace("e-", "x-", 1)
    (tmp_path / f"{bench}.dat").write_text("".join(lines[:200]))
    assert_fails(bench, tmp_path, monkeypatch, capsys, "line 41: unparsable number")

    (tmp_path / f"{bench}.dat").write_text("".join(lines[:1] + [line.rsplit(None, 1)[0] + "\n" for line in lines[1:]]))
    assert_fails(bench, tmp_path, monkeypatch, capsys, "fields")

    column = "phi2e" if bench == "step" else "phi1e"
    write_wrdata(tmp_path / f"{bench}.dat", {name: values for name, values in record.items() if name != column})
    assert_fails(bench, tmp_path, monkeypatch, capsys, f"{column} is missing")

    (tmp_path / f"{bench}.dat").unlink()
    assert_fails(bench, tmp_path, monkeypatch, capsys, "cannot read")


def test_post_int1_settle_needs_integrations_after_rst(tmp_path, monkeypatch, capsys):
    record = int1_settle_record(0.6, periods=2)
    write_wrdata(tmp_path / "int1_settle.dat", record)
    assert_fails("int1_settle", tmp_path, monkeypatch, capsys, "fewer than 3 integrations")
    record = int1_settle_record(0.6)
    record["rst"] = np.full(record["time"].shape, VDD)
    write_wrdata(tmp_path / "int1_settle.dat", record)
    assert_fails("int1_settle", tmp_path, monkeypatch, capsys, "falling edges of RST")


# MAIN JOB'S PLOT

def test_plot_sources_from_configuration():
    """The project's configuration draws int1 alone, so int1 is extracted and the rest schematic."""
    sources = plot.cell_sources(ROOT / "signoff" / "kutla_biquad.toml")
    assert sources == {"int1": "extracted (C only)", "int2": "schematic", "bias": "schematic", "clkdrv": "schematic"}
    assert plot.sources_text(sources) == "int1 extracted (C only); int2, bias, clkdrv schematic"


def test_plot_sources_follow_drawn_cells(tmp_path):
    """A second drawn cell shows in the title without a change to the plot; a library-wide layout
    holds for every cell but one that takes it away."""
    text = (ROOT / "signoff" / "kutla_biquad.toml").read_text()
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "kutla_biquad.limits.toml", tmp_path / "signoff")
    more = text + '\n[[cell]]\nname = "int2"\nlayout = "build/gds/int2.gds"\nparasitics = "rc"\n'
    (tmp_path / "more.toml").write_text(more)
    sources = plot.cell_sources(tmp_path / "more.toml", root=tmp_path)
    assert plot.sources_text(sources) == "int1 extracted (C only); int2 extracted (RC); bias, clkdrv schematic"

    library = ('[library]\ncells = ["a", "b"]\nlayout = "build/gds/{cell}.gds"\n'
               '[[cell]]\nname = "b"\nlayout = ""\n')
    (tmp_path / "library.toml").write_text(library)
    assert plot.cell_sources(tmp_path / "library.toml", root=tmp_path) == {"a": "extracted (C only)", "b": "schematic"}

    (tmp_path / "broken.toml").write_text("[library\n")
    with pytest.raises(plot.PlotError, match="cannot read"):
        plot.cell_sources(tmp_path / "broken.toml", root=tmp_path)
    with pytest.raises(plot.PlotError, match="cannot read"):
        plot.cell_sources(tmp_path / "missing.toml", root=tmp_path)


def test_plot_fit_continued_settles():
    """The fit run on past the record settles at the DC gain times the last input, plus the offset."""
    u, y, coefficients = known_filter(1.5e-3, count=40)
    fit = measure.step_fit(u, y)
    held, continued = plot.continued(fit, u, y, 400)
    assert held.size == continued.size == 440
    assert continued[:40] == pytest.approx(y, abs=1e-9)
    gain = sum(coefficients[2:]) / (1 - coefficients[0] - coefficients[1])
    assert continued[-1] == pytest.approx(gain * 0.3 + 1.5e-3, abs=1e-9)


def test_plot_main(tmp_path, capsys):
    case = load("step.json")
    write_wrdata(tmp_path / "step.dat", step_record(case))
    config = str(ROOT / "signoff" / "kutla_biquad.toml")
    target = tmp_path / "main" / "response.png"
    assert plot.main([config, str(tmp_path / "step.dat"), str(target), str(case["vdd"])]) == 0
    assert target.stat().st_size > 10000
    assert f"offset_mv = {1e3 * case['output_offset']:.4f}" in capsys.readouterr().out

    (tmp_path / "step.dat").unlink()
    assert plot.main([config, str(tmp_path / "step.dat"), str(tmp_path / "other.png")]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "other.png").exists()
