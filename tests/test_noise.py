import importlib.util
import pathlib

import numpy as np
import pytest

from kutla import filter, netlist, noise
from kutla.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "netlist"
COUNTS = {"C1": 3, "C4": 3, "CA": 8, "C2": 4, "C6": 3, "CB": 9}  # of the test netlists


# SAMPLED NOISE

def test_kt_over_c_known_answer():
    """1 pF at 300 K with n_f = 1.5 leaves 3 kT/C, 111.5 uVrms, per side."""
    power = noise.sampled_noise(1e-12, 1.5, 300.0)
    assert power == pytest.approx(3 * 1.380649e-23 * 300.0 / 1e-12, rel=1e-12)
    assert np.sqrt(power) * 1e6 == pytest.approx(111.47, abs=0.01)


# OTA NOISE FACTOR

def white_sweep(white, flicker, top=1e6):
    """f and density of white plus 1/f noise, ten points a decade from 1 Hz to top."""
    f = 10 ** (np.arange(int(round(10 * np.log10(top))) + 1) / 10)
    return f, np.sqrt(white + flicker / f)


def test_noise_factor_of_the_reference_density():
    """A white density of exactly 16 kT/(3 gm) is n_f = 1, and twice that power is 2."""
    gm, kelvin = 14e-6, 300.0
    white = 16 * noise.BOLTZMANN * kelvin / (3 * gm)
    f, density = white_sweep(white, 0.0)
    nf, found, flicker = noise.noise_factor(f, density, gm, kelvin)
    assert nf == pytest.approx(1.0, rel=1e-9)
    assert found == pytest.approx(white, rel=1e-9)
    assert flicker == pytest.approx(0.0, abs=1e-20)
    assert noise.noise_factor(f, np.sqrt(2) * density, gm, kelvin)[0] == pytest.approx(2.0, rel=1e-9)
    assert noise.noise_factor(f, density, 2 * gm, kelvin)[0] == pytest.approx(2.0, rel=1e-9)


def test_noise_factor_of_white_plus_flicker():
    """57.7 nV/rtHz white with a 3.4 kHz flicker corner at 14.4 uS and 300.15 K is n_f = 2.169."""
    white, corner = 57.7e-9 ** 2, 3.4e3
    f, density = white_sweep(white, white * corner)
    nf, found, flicker = noise.noise_factor(f, density, 14.4e-6, 300.15)
    assert found == pytest.approx(white, rel=1e-6)
    assert flicker / found == pytest.approx(corner, rel=1e-6)
    assert nf == pytest.approx(3 * 14.4e-6 * white / (16 * 1.380649e-23 * 300.15), rel=1e-6)
    assert nf == pytest.approx(2.169, abs=0.001)


def test_sweep_short_of_the_white_floor_fails():
    white = 57.7e-9 ** 2
    f, density = white_sweep(white, white * 3.4e3, top=16e3)
    with pytest.raises(MeasurementError, match="flicker corner"):
        noise.noise_factor(f, density, 14.4e-6, 300.15)


@pytest.mark.parametrize("gm, kelvin", [(0.0, 300.0), (-14e-6, 300.0), (np.nan, 300.0), (14e-6, 0.0)])
def test_noise_factor_without_gm_or_temperature_fails(gm, kelvin):
    f, density = white_sweep(4e-15, 1e-11)
    with pytest.raises(MeasurementError, match="no noise factor"):
        noise.noise_factor(f, density, gm, kelvin)


def test_noise_factor_under_shot_noise_fails():
    gm, kelvin = 14e-6, 300.0
    f, density = white_sweep(0.7 * 16 * noise.BOLTZMANN * kelvin / (3 * gm), 1e-11)
    with pytest.raises(MeasurementError, match="under 0.75"):
        noise.noise_factor(f, density, gm, kelvin)


def test_garbled_density_fails():
    f, density = white_sweep(4e-15, 1e-11)
    density[7] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        noise.noise_factor(f, density, 14e-6, 300.0)
    with pytest.raises(MeasurementError, match="differ in length"):
        noise.noise_factor(f, density[:-1], 14e-6, 300.0)


def test_impulse_sum_of_one_pole():
    """g z^-1 / (1 - p z^-1) has a squared impulse sum of g^2 / (1 - p^2)."""
    response = filter.impulse([0.0, 0.3], [1.0, -0.8], n=400)
    assert np.sum(response ** 2) == pytest.approx(0.09 / (1 - 0.64), rel=1e-9)


def test_branch_terms_known_answer():
    nf = {"int1": 1.5, "int2": 1.2}
    unit = 0.2e-12
    terms = noise.branch_terms(COUNTS, unit, nf, 26.85)
    gains = filter.branch_noise_gains(3 / 8, 4 / 9, 3 / 8, 3 / 9)
    kt = 1.380649e-23 * 300.0
    for branch, cell in (("C1", "int1"), ("C4", "int1"), ("C2", "int2"), ("C6", "int2")):
        per_side = (1 + 4 * nf[cell] / 3) * kt / (COUNTS[branch] * unit)
        assert terms[branch] == pytest.approx(np.sqrt(2 * per_side * gains[branch]) * 1e6, rel=1e-9)


def test_branch_terms_follow_their_ota():
    base = noise.branch_terms(COUNTS, 0.2e-12, {"int1": 1.5, "int2": 1.5}, 27.0)
    noisier = noise.branch_terms(COUNTS, 0.2e-12, {"int1": 3.0, "int2": 1.5}, 27.0)
    assert noisier["C1"] == pytest.approx(base["C1"] * np.sqrt(5 / 3), rel=1e-9)
    assert noisier["C4"] == pytest.approx(base["C4"] * np.sqrt(5 / 3), rel=1e-9)
    assert noisier["C2"] == pytest.approx(base["C2"], rel=1e-12)
    assert noisier["C6"] == pytest.approx(base["C6"], rel=1e-12)


def test_total_is_root_sum_square():
    assert noise.total({"C1": 30.0, "hold": 40.0}) == pytest.approx(50.0)
    with pytest.raises(MeasurementError):
        noise.total({"C1": 30.0, "hold": -1.0})


# UNIT COUNTS BY NETS

def test_counts_of_schematic_and_extraction_agree():
    schematic = noise.unit_counts(netlist.read(CASES / "int1.spice", CASES / "int2.spice"))
    extracted = noise.unit_counts(netlist.read(CASES / "int1_flat.spice", CASES / "int2.spice"))
    assert schematic == COUNTS
    assert extracted == COUNTS


def test_uneven_sides_fail(tmp_path):
    lines = (CASES / "int1_flat.spice").read_text().splitlines()
    (tmp_path / "int1.spice").write_text("\n".join(line for line in lines if not line.startswith("XC18 ")))
    subcircuits = netlist.read(tmp_path / "int1.spice", CASES / "int2.spice")
    with pytest.raises(MeasurementError, match="CA holds 8 units on the p side and 7 on the n side"):
        noise.unit_counts(subcircuits)


def test_missing_integrator_fails():
    with pytest.raises(MeasurementError, match="int2 is not in the netlist"):
        noise.unit_counts(netlist.read(CASES / "int1.spice"))


def test_schematic_holds_the_generated_counts():
    counts = noise.unit_counts(netlist.read(ROOT / "spice" / "int1.spice", ROOT / "spice" / "int2.spice"))
    designed = filter.design_counts()
    assert counts == {name: designed[name] for name in counts}


# IN-BAND OTA NOISE

def test_inband_white_known_answer():
    f = np.linspace(1.0, 16e3, 2001)
    term = noise.inband_term(f, np.full(f.shape, 100e-9), np.full(f.shape, 2.0))
    assert term == pytest.approx(2 * 100e-9 * np.sqrt(16e3 - 1.0) * 1e6, rel=1e-9)


def test_inband_flicker_known_answer():
    f = np.logspace(0, np.log10(16e3), 4001)
    density = 1e-6 / np.sqrt(f)  # 1 uV/rtHz at 1 Hz, falling as 1/f in power
    term = noise.inband_term(f, density, np.ones(f.shape))
    assert term == pytest.approx(1.0 * np.sqrt(np.log(16e3)), rel=1e-4)


def test_inband_rejects_bad_sweeps():
    f = np.linspace(1.0, 16e3, 11)
    with pytest.raises(MeasurementError):
        noise.inband_term(f[::-1], np.ones(11), np.ones(11))
    with pytest.raises(MeasurementError):
        noise.inband_term(f, np.full(11, np.nan), np.ones(11))
    with pytest.raises(MeasurementError):
        noise.inband_term(f, np.ones(10), np.ones(11))


def loop_response(counts, cell, freq, periods=4000):
    """Output amplitude of the loop equations, run period by period, for a unit sine at the virtual ground."""
    a1, a2, a4, a6 = filter.coefficients(counts)
    e = np.sin(2 * np.pi * freq * np.arange(periods) / filter.FS)
    v1 = v2 = previous = 0.0
    out = np.zeros(periods)
    for n in range(periods):
        if cell == "int1":
            v1 = v1 - a4 * v2 + (1 + a1 + a4) * e[n] - previous
            v2 = (1 - a6) * v2 + a2 * v1
        else:
            v1 = v1 - a4 * v2
            v2 = (1 - a6) * v2 + a2 * v1 + (1 + a2 + a6) * e[n] - previous
        previous = e[n]
        out[n] = v2
    tail = out[periods // 2:]
    phase = 2 * np.pi * freq * np.arange(periods // 2, periods) / filter.FS
    basis = np.column_stack([np.sin(phase), np.cos(phase)])
    (s, c), *_ = np.linalg.lstsq(basis, tail, rcond=None)
    return float(np.hypot(s, c))


def test_ota_noise_gain_at_dc_and_in_band():
    counts = filter.design_counts()
    a1, a2, a4, a6 = filter.coefficients(counts)
    low = filter.ota_noise_gain([0.01], counts, "int1")[0]
    assert low == pytest.approx((a1 + a4) / a4, rel=1e-4)
    assert filter.ota_noise_gain([0.01], counts, "int2")[0] < 1e-4
    for cell in ("int1", "int2"):
        for freq in (700.0, 5e3):
            assert filter.ota_noise_gain([freq], counts, cell)[0] == pytest.approx(
                loop_response(counts, cell, freq), rel=2e-3)
    with pytest.raises(ValueError):
        filter.ota_noise_gain([1.0], counts, "int3")


# FROZEN SAMPLER

frozen_spec = importlib.util.spec_from_file_location("frozen", ROOT / "benches" / "frozen.py")
frozen = importlib.util.module_from_spec(frozen_spec)
frozen_spec.loader.exec_module(frozen)
FIXTURE = ROOT / "tests" / "cases" / "frozen" / "fixture.inc"


def fixture_case(monkeypatch, edit=lambda text: text):
    text = edit(FIXTURE.read_text())
    monkeypatch.setattr(frozen, "fixture", lambda: text.splitlines())


def test_sampler_tracks_in_phi1_alone(monkeypatch):
    """The track switches stay open, and noiseless resistors of their 1 kOhm close the track in phi1."""
    fixture_case(monkeypatch)
    for state in frozen.STATES:
        lines = frozen.sampler_lines(state)
        assert "VF_sample sample_in 0 0" in lines
        assert any(line.startswith("AFADC [0 0] [phi1e_logic clk_logic]") for line in lines)
        resistors = [line for line in lines if line.startswith("R")]
        expected = ["RFSTP voutp adcp 1000 noisy=0", "RFSTN voutn adcn 1000 noisy=0"] if state == "phi1" else []
        assert resistors == expected


def test_track_resistance_follows_the_switch_model(monkeypatch):
    fixture_case(monkeypatch, lambda text: text.replace("ron=1k", "ron=2.5k"))
    assert [switch[3] for switch in frozen.adc_track_switches()] == [2500.0, 2500.0]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("STN voutn adcn sample_in", "STN voutp adcn sample_in"), "one on each"),
    (lambda text: text.replace("ron=1k ", ""), "no single ron"),
])
def test_broken_sampler_fails(monkeypatch, edit, message):
    fixture_case(monkeypatch, edit)
    with pytest.raises(frozen.BenchError, match=message):
        frozen.adc_track_switches()


def test_reset_gates_take_their_bridge_model(monkeypatch):
    fixture_case(monkeypatch)
    models = frozen.fixture_models()
    assert models[0].startswith(".model phasegen_out dac_bridge(")
    fixture_case(monkeypatch, lambda text: text.replace("phasegen_out", "adc_out"))
    with pytest.raises(frozen.BenchError, match="no model of adc_out"):
        frozen.fixture_models()


def test_project_fixture_holds_the_sampler():
    switches = frozen.adc_track_switches()
    assert [(output, plate) for _, output, plate, _ in switches] == [("voutp", "adcp"), ("voutn", "adcn")]
    assert all(line.startswith((".model", "+")) for line in frozen.fixture_models())
