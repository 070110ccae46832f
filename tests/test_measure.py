import json
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from kutla import filter, measure, post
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


def step_record(case):
    a6, k, _ = filter.tuned_coefficients(case["f3db_hz"], case["q"])
    periods = case["periods"]
    rise1, fall1 = phase_edges(periods, 0)
    rise2, fall2 = phase_edges(periods, 16)
    step_time = START + (case["periods_before"] + 0.5) * PERIOD

    # Loop of the filter model
    drive = case["amplitude"] * (rise1 >= step_time)
    v1 = np.zeros(periods)
    v2 = np.zeros(periods)
    for n in range(periods):
        v1[n] = (v1[n - 1] if n else 0.0) + k * drive[n] - k * (v2[n - 1] if n else 0.0)
        v2[n] = (1 - a6) * (v2[n - 1] if n else 0.0) + k * v1[n]

    early1, early2 = fall1 - CLOCK, fall2 - CLOCK
    # RST falls as the first period starts
    rst_fall = START - 0.5 * CLOCK
    time = time_grid(0.0, START + periods * PERIOD, 20e-9, rise1, fall1, rise2, fall2,
                     early1, early2, [step_time, rst_fall])
    vin = case["amplitude"] * np.interp(time, [step_time - EDGE / 2, step_time + EDGE / 2], [0, 1])
    int1 = integrator(time, rise1, fall1, v1, case["tau_int1_us"] * 1e-6)
    vout = integrator(time, rise2, fall2, v2, case["tau_int2_us"] * 1e-6) + case["output_offset"]
    vcm = case["vcm"]
    return {
        "time": time,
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


def tones_record(case):
    periods = case["periods"]
    rise1, fall1 = phase_edges(periods, 0)
    rise2, _ = phase_edges(periods, 16)
    time = time_grid(0.0, START + periods * PERIOD, 100e-9, rise1, fall1, pulse_points(rise1))
    vin = np.zeros_like(time)
    vout = np.zeros_like(time)
    for tone in case["tones"]:
        phase = 2 * np.pi * tone["freq"] * time + np.radians(tone["phase_deg"])
        vin += tone["amplitude"] * np.sin(phase)
        vout += tone["amplitude"] * 10 ** (tone["gain_db"] / 20) * np.sin(phase + np.radians(tone["shift_deg"]))
    vcm = case["vcm"]
    return {
        "time": time,
        "phi1": clock(time, rise1, fall1),
        "voutp": vcm + vout / 2, "voutn": vcm - vout / 2,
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


def thd_record(case, periods=136):
    rise1, fall1 = phase_edges(periods, 0)
    time = time_grid(0.0, START + periods * PERIOD, 200e-9, rise1, fall1)
    phase = 2 * np.pi * case["f0"] * time
    vout = case["amplitude"] * np.sin(phase)
    for harmonic in case["harmonics"]:
        vout += (case["amplitude"] * 10 ** (harmonic["dbc"] / 20)
                 * np.sin(harmonic["order"] * phase + np.radians(harmonic["phase_deg"])))
    return {"time": time, "phi1": clock(time, rise1, fall1),
            "voutp": 0.6 + vout / 2, "voutn": 0.6 - vout / 2}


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

def staircase():
    rises, falls = phase_edges(6, 0)
    time = time_grid(0.0, START + 6 * PERIOD, 50e-9, rises, falls)
    index = np.searchsorted(rises, time, side="right") - 1
    after_fall = time >= falls[np.maximum(index, 0)]
    signal = index + 0.5 * after_fall
    return time, clock(time, rises, falls), signal, falls


def test_adc_reads_before_falling_edge():
    time, phi, signal, falls = staircase()
    edges, samples = measure.adc_samples(time, phi, signal, VDD)
    assert edges == pytest.approx(falls, abs=1e-12)
    assert samples == pytest.approx(np.arange(6))


def test_adc_on_wrong_edge_differs():
    time, phi, signal, _ = staircase()
    _, samples = measure.adc_samples(time, VDD - phi, signal, VDD)
    assert not np.allclose(samples[: 5], np.arange(5))


def test_adc_rejects_bad_records():
    time, phi, signal, falls = staircase()
    one_edge = time < falls[1] - 100e-9
    with pytest.raises(MeasurementError, match="falling edges"):
        measure.adc_samples(time[one_edge], phi[one_edge], signal[one_edge], VDD)

    backwards = time.copy()
    backwards[100], backwards[101] = backwards[101], backwards[100]
    with pytest.raises(MeasurementError, match="monotonic"):
        measure.adc_samples(backwards, phi, signal, VDD)

    broken = signal.copy()
    broken[200] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        measure.adc_samples(time, phi, broken, VDD)


# TONES AND THD

def test_tone_gain_and_stopband():
    n = np.arange(64)
    tone_500 = 0.25 * np.sin(2 * np.pi * 500 * n / 32e3 + 0.3)
    tone_4k = 0.1 * np.cos(2 * np.pi * 4000 * n / 32e3 - 1.1)
    assert measure.tone_gain(tone_500 + tone_4k + 0.02, 32e3, 500) == pytest.approx(0.25, rel=1e-9)

    out = 0.5 * np.roll(tone_500, 3) + 0.05 * np.roll(tone_4k, 1)
    figures = measure.stopband(tone_500 + tone_4k, out, 32e3)
    assert figures["gain_500_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-6)
    assert figures["gain_4k_db"] == pytest.approx(20 * np.log10(0.05), abs=1e-6)
    assert figures["stopband_db"] == pytest.approx(figures["gain_500_db"] - figures["gain_4k_db"])
    assert figures["stopband_db"] > 0


def test_thd_known_distortion():
    case = load("thd_tone.json")
    assert measure.thd(thd_samples(case), case["fs"], case["f0"]) == pytest.approx(case["thd_db"], abs=0.1)


def test_thd_rejects_incoherent_record():
    case = load("thd_tone.json")
    with pytest.raises(MeasurementError, match="whole number"):
        measure.thd(thd_samples(case, count=100), case["fs"], case["f0"])


# STEP RESPONSE

def step_adc(record):
    _, vout = measure.adc_samples(record["time"], record["phi1"], record["voutp"] - record["voutn"], VDD)
    _, vin = measure.adc_samples(record["time"], record["phi1"], record["vinp"] - record["vinn"], VDD)
    return vin, vout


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
    settle, step = measure.settle_time(time, wave, rises[0], falls[0])
    assert settle == pytest.approx(settled_after(1e-6, 14 * CLOCK, 1e-3), rel=5e-3)
    assert step == pytest.approx(0.4, rel=1e-5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_settle_phases_picks_largest_step(order):
    case = load("settle.json")
    time, phi, wave = settle_record(case["phases"], order)
    settle, step = measure.settle_phases(time, phi, wave, case["vdd"], case["tol"])
    big = case["phases"][0]
    tau = big["tau_us"] * 1e-6
    assert step == pytest.approx(big["step"] * (1 - np.exp(-(14 * CLOCK - 10e-9) / tau)), rel=1e-4)
    assert settle == pytest.approx(settled_after(tau, 14 * CLOCK, case["tol"]), rel=5e-3)


def test_settle_phases_on_wrong_phase_differs():
    case = load("settle.json")
    time, phi, wave = settle_record(case["phases"], (0, 1))
    expected = settled_after(case["phases"][0]["tau_us"] * 1e-6, 14 * CLOCK, case["tol"])
    try:
        settle, _ = measure.settle_phases(time, VDD - phi, wave, case["vdd"], case["tol"])
    except MeasurementError:
        return
    assert settle != pytest.approx(expected, rel=0.05)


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


def test_post_step(tmp_path, monkeypatch, capsys):
    case = load("step.json")
    write_wrdata(tmp_path / "step.dat", step_record(case))
    status, figures, _ = run_post("step", tmp_path, monkeypatch, capsys, vdd=case["vdd"])
    assert status == 0
    assert figures["f3db_hz"][0] == pytest.approx(case["f3db_hz"], rel=5e-3)
    assert figures["dc_gain_db"][0] == pytest.approx(case["dc_gain_db"], abs=0.01)
    assert figures["q"][0] == pytest.approx(case["q"], rel=0.01)
    int1 = settled_after(case["tau_int1_us"], 14 * CLOCK * 1e6, 1e-3)
    int2 = settled_after(case["tau_int2_us"], 14 * CLOCK * 1e6, 1e-3)
    assert figures["settle_int1_us"][0] == pytest.approx(int1, rel=5e-3)
    assert figures["settle_int2_us"][0] == pytest.approx(int2, rel=5e-3)
    assert figures["settle_us"] == pytest.approx([int1, int2], rel=5e-3)


def test_post_step_swapped_polarity_fails(tmp_path, monkeypatch, capsys):
    record = step_record(load("step.json"))
    record["voutp"], record["voutn"] = record["voutn"], record["voutp"]
    write_wrdata(tmp_path / "step.dat", record)
    assert_fails("step", tmp_path, monkeypatch, capsys, "inverted")


def test_post_step_swapped_phases_differs(tmp_path, monkeypatch, capsys):
    case = load("step.json")
    record = step_record(case)
    record["phi1"], record["phi2"] = record["phi2"], record["phi1"]
    write_wrdata(tmp_path / "step.dat", record)
    status, figures, _ = run_post("step", tmp_path, monkeypatch, capsys, vdd=case["vdd"])
    if status == 0:
        int1 = settled_after(case["tau_int1_us"], 14 * CLOCK * 1e6, 1e-3)
        assert figures["settle_int1_us"][0] != pytest.approx(int1, rel=0.05)


def test_post_thd(tmp_path, monkeypatch, capsys):
    case = load("thd_tone.json")
    write_wrdata(tmp_path / "thd.dat", thd_record(case))
    status, figures, _ = run_post("thd", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["thd_db"][0] == pytest.approx(case["thd_db"], abs=0.1)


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
    record["voutp"][500] = np.nan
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

def startup_record(case, stuck=None):
    """PD release, RST for two periods, tails and common modes that settle exponentially."""
    pd_fall = case["pd_fall_us"] * 1e-6
    first = pd_fall + 3 * CLOCK
    periods = case["periods"]
    rises1, falls1 = phase_edges(periods, 0, start=first)
    rises2, falls2 = phase_edges(periods, 16, start=first)
    rst_fall = first + case["rst_periods"] * PERIOD
    time = time_grid(0.0, first + periods * PERIOD, 50e-9, rises1, falls1, rises2, falls2,
                     [pd_fall, rst_fall])
    since = np.clip(time - pd_fall, 0, None)
    columns = {
        "time": time,
        "pd": np.interp(time, [pd_fall - EDGE / 2, pd_fall + EDGE / 2], [VDD, 0.0]),
        "phi1": clock(time, rises1, falls1),
        "phi2": clock(time, rises2, falls2),
        "rst": np.interp(time, [rst_fall - EDGE / 2, rst_fall + EDGE / 2], [VDD, 0.0]),
        "vicm": np.full(time.shape, 0.8),
        "vcm": np.full(time.shape, 0.6),
    }
    offset = case["cm_offset_mv"] * 1e-3 * np.exp(-since / (case["cm_tau_us"] * 1e-6))
    for side in ("1", "2"):
        columns[f"in{side}p"] = 0.8 + offset
        columns[f"in{side}n"] = 0.8 + offset
        columns[f"out{side}p"] = 0.65 - offset
        columns[f"out{side}n"] = 0.55 - offset
    for name, tau in zip(("tail1", "tail2"), case["tail_tau_us"]):
        columns[name] = post.TAIL_DESIGN[name] * (1 - np.exp(-since / (tau * 1e-6)))
    if stuck:
        columns[stuck] = columns[stuck] + 0.02
    ends = np.sort(np.concatenate([falls1, falls2])) - 10e-9
    return columns, pd_fall, ends


def expected_startup(case, pd_fall, ends):
    """First end of phase after which every condition of the case holds."""
    since = ends - pd_fall
    need = max(np.log(1 / 0.05) * max(case["tail_tau_us"]),
               np.log(case["cm_offset_mv"] / 10.0) * case["cm_tau_us"]) * 1e-6
    return since[since >= need][0]


def test_startup_known_settling():
    case = load("startup.json")
    columns, pd_fall, ends = startup_record(case)
    start, _, _ = post.startup_run(columns, VDD)
    assert start == pytest.approx(expected_startup(case, pd_fall, ends), abs=1e-9)
    assert 40e-6 < start < 60e-6


def test_startup_slower_tail_moves_figure():
    case = load("startup.json")
    slow = dict(case, tail_tau_us=[case["tail_tau_us"][0], 2 * case["tail_tau_us"][1]])
    for order in (case, slow), (slow, case):
        results = [post.startup_run(startup_record(c)[0], VDD)[0] for c in order]
        assert results[0] != results[1]
    fast, slower = (post.startup_run(startup_record(c)[0], VDD)[0] for c in (case, slow))
    assert slower > fast


def test_startup_stuck_common_mode_fails():
    case = load("startup.json")
    columns, _, _ = startup_record(case, stuck="in2p")
    with pytest.raises(MeasurementError, match="OTA2 input common mode"):
        post.startup_run(columns, VDD)


def test_startup_needs_periods_after_rst():
    case = dict(load("startup.json"), periods=3)
    columns, _, _ = startup_record(case)
    with pytest.raises(MeasurementError, match="after RST"):
        post.startup_run(columns, VDD)


def test_post_startup(tmp_path, monkeypatch, capsys):
    case = load("startup.json")
    for run in post.STARTUP_RUNS:
        columns, _, _ = startup_record(case)
        write_wrdata(tmp_path / f"startup_{run}.dat", columns)
    status, figures, _ = run_post("startup", tmp_path, monkeypatch, capsys)
    assert status == 0
    assert len(figures["startup_us"]) == 2
    (tmp_path / "startup_high.dat").unlink()
    assert_fails("startup", tmp_path, monkeypatch, capsys, "startup_high.dat")


def test_settle_phases_ends_at_early_edge():
    """A kick after the early phase falls is no part of the settling."""
    time, phi, wave = settle_record([{"step": 0.4, "tau_us": 1.0}], [0])
    rises, falls = phase_edges(2, 0)
    early = clock(time, rises, falls - CLOCK)
    kick = (time > falls[0] - CLOCK + 20e-9) & (time < falls[0] - CLOCK + 60e-9)
    wave = wave + 0.01 * kick
    with_early, _ = measure.settle_phases(time, phi, wave, VDD, early=early)
    without, _ = measure.settle_phases(time, phi, wave, VDD)
    assert with_early == pytest.approx(settled_after(1e-6, 13 * CLOCK, 1e-3), rel=5e-3)
    assert without > 13 * CLOCK


def test_post_step_ignores_samples_during_rst(tmp_path, monkeypatch, capsys):
    """Samples held during RST would bias the fit, so they are left out."""
    record = step_record(load("step.json"))
    status, clean, _ = run_post_record("step", record, tmp_path, monkeypatch, capsys)
    assert status == 0
    held = dict(record)
    first = record["time"] < START + 2 * PERIOD
    held["voutp"] = np.where(first, record["voutp"] + 0.05, record["voutp"])
    held["rst"] = np.interp(record["time"], [START + 2 * PERIOD - EDGE, START + 2 * PERIOD], [VDD, 0.0])
    status, figures, _ = run_post_record("step", held, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["f3db_hz"][0] == pytest.approx(clean["f3db_hz"][0], rel=2e-3)


def run_post_record(bench, record, directory, monkeypatch, capsys):
    write_wrdata(directory / f"{bench}.dat", record)
    return run_post(bench, directory, monkeypatch, capsys)
