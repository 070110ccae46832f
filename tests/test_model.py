import importlib.util
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from kutla import filter, model, netlist, noise
from kutla.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
KELVIN = 300.15
UNIT = 200e-15
SCALES = {"unit": UNIT, "wire": 1.1}


def spectrum_file(path, white, flicker, points=61):
    """A noise sweep as wrdata writes it, white plus 1/f, 1 Hz to 1 MHz."""
    f = np.logspace(0, 6, points)
    rows = [" frequency         inoise_spectrum  "]
    rows += [f" {freq:.10e}  {np.sqrt(white + flicker / freq):.10e} " for freq in f]
    path.write_text("\n".join(rows) + "\n")
    return path


def ota_values(tmp_path, ota="ota1", white=None, flicker=1e-11):
    values = model.printed_values((CASES / "blocks.log").read_text(), model.block_names())
    gm = 2 * values[f"{ota}_isc"]
    white = white if white is not None else 16 * model.BOLTZMANN * KELVIN * 1.5 / (3 * gm)  # n_f of 1.5
    f, density = noise.read_spectrum(spectrum_file(tmp_path / f"{ota}_noise.dat", white, flicker))
    return model.ota_parameters(values, f, density, ota, KELVIN)


# BLOCK-SIMULATION OUTPUT

def test_ota_known_answer(tmp_path):
    """6.5 uA through the short for 1 V differential is 13 uS: each input moves 0.5 V."""
    found = ota_values(tmp_path)
    assert found["gm"] == pytest.approx(13e-6, rel=1e-9)
    assert found["input_cap"] == pytest.approx(500e-15, rel=1e-6)
    assert found["tail"] == pytest.approx(1e-6)
    assert (found["a0_low_db"], found["a0_mid_db"], found["a0_high_db"]) == (70.0, 76.0, 71.0)


def test_second_ota_known_answer(tmp_path):
    found = ota_values(tmp_path, "ota2")
    assert found["gm"] == pytest.approx(24e-6, rel=1e-9)
    assert found["input_cap"] == pytest.approx(800e-15, rel=1e-6)  # printed negative, a phase sign
    assert found["tail"] == pytest.approx(1.8e-6)


def test_noise_factor_known_answer(tmp_path):
    """A white density of 16 kT n_f/(3 gm), with 1/f below it, gives n_f back."""
    white = 16 * model.BOLTZMANN * KELVIN * 1.5 / (3 * 13e-6)
    found = ota_values(tmp_path, white=white, flicker=1e-11)
    assert found["nf"] == pytest.approx(1.5, rel=1e-3)
    assert found["white"] == pytest.approx(white, rel=1e-3)
    assert found["flicker"] == pytest.approx(1e-11, rel=1e-3)


def test_noise_factor_under_shot_noise_fails(tmp_path):
    with pytest.raises(MeasurementError, match="ota1: noise factor 0.5.* under 0.75"):
        ota_values(tmp_path, white=16 * model.BOLTZMANN * KELVIN * 0.5 / (3 * 13e-6))


# OTA BENCH

OTA_CASES = ROOT / "tests" / "cases" / "ota_gain"


def ota_case(tmp_path, log=None, sweeps=None):
    """The OTA bench's log and sweeps of tests/cases/ota_gain in tmp_path, with log and sweeps edited."""
    text = (OTA_CASES / "run.log").read_text()
    for ota in model.OTAS:
        lines = (OTA_CASES / f"{ota}_noise.dat").read_text().splitlines()
        if sweeps and ota in sweeps:
            lines = sweeps[ota](lines)
        if lines is not None:
            (tmp_path / f"{ota}_noise.dat").write_text("\n".join(lines) + "\n")
    return model.ota_bench_noise(log(text) if log else text, tmp_path)


def test_ota_bench_known_answer(tmp_path):
    """The cases hold 16 kT n_f/(3 gm) plus 1/f at 300.15 K: n_f 2.0 at 14 uS and 1.5 at 25 uS."""
    found = ota_case(tmp_path)
    assert found["ota1"]["gm"] == pytest.approx(14e-6, rel=1e-12)
    assert found["ota1"]["nf"] == pytest.approx(2.0, rel=1e-6)
    assert found["ota2"]["gm"] == pytest.approx(25e-6, rel=1e-12)
    assert found["ota2"]["nf"] == pytest.approx(1.5, rel=1e-6)
    assert np.sqrt(found["ota1"]["white"]) * 1e9 == pytest.approx(56.19, abs=0.01)
    assert found["ota2"]["flicker"] == pytest.approx(1.5e-11, rel=1e-6)


def test_ota_bench_takes_its_own_temperature(tmp_path):
    found = ota_case(tmp_path, log=lambda text: text.replace("temperature_k = 300.15", "temperature_k = 450.225"))
    assert found["ota1"]["nf"] == pytest.approx(4 / 3, rel=1e-6)
    assert found["ota2"]["nf"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("ota2_gm_us = 25\n", ""), "printed no ota2_gm_us"),
    (lambda text: text.replace("temperature_k = 300.15", "temperature_k = 3OO.15"), "which is no number"),
])
def test_ota_bench_bad_log_fails(tmp_path, edit, message):
    with pytest.raises(MeasurementError, match=message):
        ota_case(tmp_path, log=edit)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: None, "cannot read"),
    (lambda lines: lines[:30], "ota2: noise sweep ends at 631 Hz"),
    (lambda lines: lines[:20] + [" 1.0000000000e+02  -"] + lines[21:], "line 21"),
    (lambda lines: lines[1:], "does not start with the header"),
])
def test_ota_bench_bad_sweep_fails(tmp_path, edit, message):
    with pytest.raises(MeasurementError, match=message):
        ota_case(tmp_path, sweeps={"ota2": edit})


def test_unit_and_wire_known_answer():
    values = model.printed_values((CASES / "blocks.log").read_text(), model.block_names())
    assert model.unit_capacitance(values) == pytest.approx(200e-15, rel=1e-9)
    assert model.wire_scale(values) == pytest.approx(0.9, rel=1e-9)


@pytest.mark.parametrize("case, message", [
    ("blocks_garbled.log", "ota1_isc = '6.5e-0q', which is no number"),
    ("blocks_missing.log", "printed no ota2_a0_high_db"),
    ("blocks_repeated.log", "printed ota1_tail twice"),
])
def test_bad_block_output_fails(case, message):
    with pytest.raises(MeasurementError, match=re.escape(message)):
        model.printed_values((CASES / case).read_text(), model.block_names())


@pytest.mark.parametrize("shape, message", [
    (lambda f: 1e-12 / f ** 2, "gives white"),
    (lambda f: 4e-15 * (1 + 10 * np.exp(-(np.log10(f) - 3) ** 2 / 0.1)) + 1e-11 / f, "departs from white plus 1/f"),
])
def test_spectrum_not_white_plus_flicker_fails(tmp_path, shape, message):
    f = np.logspace(0, np.log10(200e3), 54)
    rows = ["frequency inoise_spectrum"] + [f"{freq:.6e} {np.sqrt(shape(freq)):.6e}" for freq in f]
    (tmp_path / "noise.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasurementError, match=message):
        noise.density_fit(*noise.read_spectrum(tmp_path / "noise.dat"))


def test_truncated_spectrum_fails(tmp_path):
    path = spectrum_file(tmp_path / "noise.dat", 4e-15, 1e-11)
    path.write_text("\n".join(path.read_text().splitlines()[:6]) + "\n")
    with pytest.raises(MeasurementError, match="at least 10 needed"):
        noise.read_spectrum(path)


def test_garbled_spectrum_fails(tmp_path):
    path = spectrum_file(tmp_path / "noise.dat", 4e-15, 1e-11)
    lines = path.read_text().splitlines()
    lines[5] = " 3.5e+00  nan "
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 6"):
        noise.read_spectrum(path)


# NETLIST

def test_circuit_known_answer():
    """Wiring from a switched top plate to a branch's bottom plate adds to the branch, and to
    the other side's takes away; wiring from the virtual ground to a bottom plate only loads
    it; a capacitor to the mirror net of the other side counts twice. The kit's wire loads take
    the factor of the corner, 1.1 here."""
    caps = model.circuit(netlist.read(CASES / "circuit.spice"), SCALES)
    expected = {
        "C1": 405, "C4": 400, "CA": 1609, "C2": 800, "C6": 600, "CB": 1800,
        "int1_virtual": 25, "int1_output": 458.3, "int1_sense": 400,
        "int2_virtual": 16.5, "int2_output": 1433, "int2_sense": 400,
    }
    assert {name: round(value * 1e15, 6) for name, value in caps.items()} == expected


def test_circuit_without_cmfb_cs_fails(tmp_path):
    text = (CASES / "circuit.spice").read_text().replace(
        "XCSP sp scp cap_cmim w=11.5u l=11.5u m=2", "XCSP sp vssa cap_cmim w=11.5u l=11.5u m=2\nXWS scp vssa cparasitic c=1f")
    (tmp_path / "circuit.spice").write_text(text)
    with pytest.raises(MeasurementError, match="int2: no CMFB Cs"):
        model.circuit(netlist.read(tmp_path / "circuit.spice"), SCALES)


# NOISE AND SETTLING

def test_branch_noise_is_differential():
    """Each side leaves (1 + 4 n_f/3) kT/C, so the differential sample holds twice that power."""
    caps = {"C1": 2e-12, "C4": 2e-12, "C2": 4e-12, "C6": 4e-12}
    sigmas = model.branch_sigmas(caps, {"int1": 1.5, "int2": 1.5}, 300.0)
    per_side = 3 * model.BOLTZMANN * 300.0 / 2e-12
    assert sigmas["C1"] == pytest.approx(np.sqrt(2 * per_side), rel=1e-12)
    assert sigmas["C1"] * 1e6 == pytest.approx(111.47, abs=0.01)
    assert sigmas["C2"] == pytest.approx(sigmas["C1"] / np.sqrt(2), rel=1e-12)


def test_hold_noise_known_answer():
    sigma = model.hold_sigma(1.5, 300.0, 0.8, 10e-12)
    assert sigma == pytest.approx(np.sqrt(2 * 2 * model.BOLTZMANN * 300.0 / 8e-12), rel=1e-12)
    with pytest.raises(MeasurementError):
        model.hold_sigma(0.5, 300.0, 0.8, 10e-12)


def test_settling_known_answer():
    caps = {"C1": 2e-12, "C4": 2e-12, "CA": 15e-12, "C2": 4e-12, "C6": 4e-12, "CB": 16e-12,
            "int1_virtual": 0.5e-12, "int1_output": 1e-12, "int1_sense": 0.4e-12,
            "int2_virtual": 0.2e-12, "int2_output": 6e-12, "int2_sense": 0.4e-12}
    otas = {"ota1": {"gm": 10e-6, "input_cap": 0.5e-12}, "ota2": {"gm": 20e-6, "input_cap": 0.8e-12}}
    found = model.settling(caps, otas)
    assert found["int1"]["beta"] == pytest.approx(15 / 20)
    assert found["int1"]["load"] == pytest.approx(5e-12 + 0.25 * 15e-12)
    assert found["int1"]["tau"] == pytest.approx(8.75e-12 / (0.75 * 10e-6))
    assert found["int2"]["beta"] == pytest.approx(16 / 25)
    assert found["int2"]["load"] == pytest.approx(8e-12 + 9 / 25 * 16e-12)  # output and C4, no ADC
    assert found["hold"]["beta"] == pytest.approx(16 / 17)
    assert found["hold"]["load"] == pytest.approx(12.4e-12 + 16e-12 / 17)  # output, C6, Cs and the ADC
    assert found["hold"]["tau"] == pytest.approx((12.4e-12 + 16e-12 / 17) / (16 / 17 * 20e-6))


# LONG RECORD

def tone(amplitude=0.3, harmonics=(), sigma=0.0, seed=5, f0=500.0, length=model.RECORD):
    n = np.arange(length)
    x = amplitude * np.sin(2 * np.pi * f0 * n / model.FS + 0.3)
    for order, level in harmonics:
        x += level * np.sin(2 * np.pi * order * f0 * n / model.FS + 0.1 * order)
    return x + np.random.default_rng(seed).normal(0, sigma, length) + 0.01


def test_thd_known_answer():
    samples = tone(harmonics=((2, 3e-5), (3, 1e-4), (31, 2e-5)))
    figures = model.long_record(samples, floor=0.1)
    expected = 10 * np.log10((3e-5 ** 2 + 1e-4 ** 2 + 2e-5 ** 2) / 0.3 ** 2)
    assert figures["thd_db"] == pytest.approx(expected, abs=1e-6)


def test_snr_known_answer():
    """White noise of 60 uV rms against a 0.3 V tone is 70.97 dB, and the harmonics are no noise."""
    samples = tone(harmonics=((2, 3e-4), (5, 3e-4)), sigma=60e-6)
    figures = model.long_record(samples, floor=0.1)
    assert figures["snr_db"] == pytest.approx(10 * np.log10(0.045 / 60e-6 ** 2), abs=0.1)
    half = model.long_record(tone(sigma=60e-6 * np.sqrt(2)), floor=0.1)
    assert figures["snr_db"] - half["snr_db"] == pytest.approx(3.01, abs=0.1)


@pytest.mark.parametrize("length", [model.RECORD - 1, model.RECORD // 2])
def test_wrong_record_length_fails(length):
    with pytest.raises(MeasurementError, match="samples"):
        model.long_record(tone(length=length), floor=0.1, length=model.RECORD)


def test_non_coherent_tone_fails():
    with pytest.raises(MeasurementError, match="no coherent record"):
        model.long_record(tone(f0=501.0), floor=0.1, f0=501.0)


def test_tone_off_its_bin_fails():
    with pytest.raises(MeasurementError, match="not coherent"):
        model.long_record(tone(f0=500.2), floor=0.1)


def test_missing_tone_fails():
    with pytest.raises(MeasurementError, match="under its floor"):
        model.long_record(tone(amplitude=0.0, sigma=1e-4), floor=0.1)


# MODEL RECORDS

def record_file(path, rows):
    lines = [" ".join(model.RECORD_COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def ideal_record(periods=30, step_at=15):
    a1, a2, a4, a6 = filter.coefficients(filter.design_counts())
    v1 = v2 = 0.0
    sample = -0.3
    rows = []
    for n in range(periods):
        vin = -0.3 if n < step_at else 0.3
        v1 = v1 + a1 * sample - a4 * v2
        rows.append((1e-4 + n / model.FS, (n + 0.5) / model.FS, vin, v1, v2))
        v2 = (1 - a6) * v2 + a2 * v1
        sample = vin
    return rows


def test_step_of_the_loop_equations(tmp_path):
    fit = model.step_figures(model.read_record(record_file(tmp_path / "step.dat", ideal_record())))
    assert fit["f3db_hz"] == pytest.approx(filter.f3db(*filter.coefficients(filter.design_counts())), abs=1e-3)
    assert fit["dc_gain_db"] == pytest.approx(0.0, abs=1e-6)


def test_inverted_step_fails(tmp_path):
    rows = [(t, since, vin, -v1, -vout) for t, since, vin, v1, vout in ideal_record()]
    with pytest.raises(MeasurementError, match="inverted"):
        model.step_figures(model.read_record(record_file(tmp_path / "step.dat", rows)))


def test_garbled_record_fails(tmp_path):
    path = record_file(tmp_path / "step.dat", ideal_record())
    lines = path.read_text().splitlines()
    lines[4] = lines[4][:30]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 5"):
        model.read_record(path)


def test_short_tone_record_fails():
    record = {"vout": np.zeros(model.LEAD + model.RECORD - 1)}
    with pytest.raises(MeasurementError, match="short record"):
        model.tone_samples(record)


# THE MODEL ITSELF

def required_names():
    """Plusargs that the model reads, with each integrator's expanded."""
    text = (ROOT / "model" / "kutla_biquad.sv").read_text()
    names = set(re.findall(r'required\("(\w+)"\)', text))
    for suffix in re.findall(r'required\(\{name, "(\w+)"\}\)', text):
        names |= {f"int1{suffix}", f"int2{suffix}"}
    return names


def test_parameters_match_the_model():
    caps = model.circuit(netlist.read(CASES / "circuit.spice"), SCALES)
    otas = {ota: {"gm": 1e-5, "tail": 1e-6, "input_cap": 1e-13, "a0_low_db": 70.0, "a0_mid_db": 76.0,
                  "a0_high_db": 71.0, "white": 4e-15, "flicker": 1e-11, "nf": 1.4} for ota in model.OTAS}
    parameters = model.model_parameters(caps, otas, KELVIN, 1, noise=True)
    assert set(parameters) == required_names()
    assert parameters["int1_c_virtual"] == pytest.approx(25e-15 + 1e-13)
    assert parameters["int2_c_virtual"] == pytest.approx(16.5e-15 + 1e-13)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run the model")
    target = tmp_path_factory.mktemp("model") / "kutla_biquad.vvp"
    sources = [ROOT / "rtl" / "phasegen.sv", ROOT / "model" / "kutla_biquad.sv", ROOT / "model" / "kutla_biquad_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "kutla_biquad_tb", "-o", str(target), *map(str, sources)], check=True)
    return target


def ideal_parameters(record):
    """An OTA of near-infinite gain and speed on the designed unit counts, noise off."""
    counts = filter.design_counts()
    values = {name.lower(): counts[name] * UNIT for name in ("C1", "C4", "CA", "C2", "C6", "CB")}
    values.update(c_adc=2e-12, gain_swing=0.3, sample_rate=model.FS, noise=0.0, seed=1.0,
                  noise_c1=1e-4, noise_c4=1e-4, noise_c2=1e-4, noise_c6=1e-4, noise_hold=1e-4)
    for index in (1, 2):
        values.update({f"int{index}_c_virtual": 0.5e-12, f"int{index}_c_output": 1e-12, f"int{index}_c_sense": 0.4e-12,
                       f"int{index}_gm": 1e-3, f"int{index}_tail": 1e-3, f"int{index}_white": 4e-15,
                       f"int{index}_flicker": 1e-11, f"int{index}_a0_low_db": 200.0,
                       f"int{index}_a0_mid_db": 200.0, f"int{index}_a0_high_db": 200.0})
    values.update(stimulus="step", record=record, pd_fall=20e-6, stop_time=1e-3, step_time=560.9e-6,
                  step_low=-0.3, step_high=0.3)
    return values


def test_model_realizes_the_loop_equations(compiled, tmp_path):
    arguments = model.plusargs(ideal_parameters("step.dat"))
    subprocess.run(["vvp", "-n", str(compiled), *arguments], cwd=tmp_path, check=True, capture_output=True)
    fit = model.step_figures(model.read_record(tmp_path / "step.dat"))
    assert fit["f3db_hz"] == pytest.approx(filter.f3db(*filter.coefficients(filter.design_counts())), abs=0.01)
    assert fit["q"] == pytest.approx(0.7092, abs=1e-3)


def test_model_without_a_parameter_fails(compiled, tmp_path):
    arguments = [word for word in model.plusargs(ideal_parameters("step.dat")) if not word.startswith("+int2_gm=")]
    result = subprocess.run(["vvp", "-n", str(compiled), *arguments], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "int2_gm" in result.stdout + result.stderr


def run_model(compiled, folder, **changes):
    values = ideal_parameters("step.dat")
    values.update(changes)
    subprocess.run(["vvp", "-n", str(compiled), *model.plusargs(values)], cwd=folder, check=True, capture_output=True)
    return model.read_record(folder / "step.dat")


def test_model_samples_at_the_fall_of_sample(compiled, tmp_path):
    """The bench clock's edges end 20 ns past each whole clock period, PHI1 first rises on the 23rd
    and SAMPLE falls 12 clocks after each rise of PHI1."""
    record = run_model(compiled, tmp_path)
    clock = 1 / (32 * model.FS)
    clocks = (record["time"] - 20e-9) / clock
    assert np.allclose(clocks, np.round(clocks), atol=1e-6)
    assert set(np.round(clocks).astype(int) % 32) == {(23 + 12) % 32}
    assert record["vin"][record["time"] < 560.9e-6] == pytest.approx(-0.3)
    assert record["vin"][record["time"] > 561.0e-6] == pytest.approx(0.3)


def test_sampler_kicks_a_slow_output(compiled, tmp_path):
    """The sampler joins VOUT from VCM and pulls it a quarter of the way to zero. A fast OTA2
    settles that out by the fall of SAMPLE. One with a hold time constant of 3 us leaves
    exp(-9.77/3), about 4 %, of the kick, so the ADC's samples sit about 1 % under those of
    a sampler too small to kick."""
    def last(name, **changes):
        (tmp_path / name).mkdir()
        return run_model(compiled, tmp_path / name, stop_time=2e-3, **changes)["vout"][-1]

    fast = last("fast")
    assert last("fast_light", c_adc=1e-18) == pytest.approx(fast, rel=1e-9)
    light = last("slow_light", c_adc=1e-18, int2_gm=2.7e-6)
    loaded = last("slow", int2_gm=2.7e-6)
    assert 0.005 < 1 - loaded / light < 0.03


# TRANSISTOR STEP DECK

sys.path.insert(0, str(ROOT / "benches"))
bench_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(bench_spec)
bench_spec.loader.exec_module(bench)


def test_project_step_deck_writes_the_sampler():
    written = [line.split() for line in bench.STEP_DECK.read_text().splitlines() if line.startswith("wrdata step.dat")]
    assert len(written) == 1 and {"sample", "adcp", "adcn"} <= set(written[0])
    assert {"sample", "adcp", "adcn"} <= set(bench.post.COLUMNS["step"])
