import importlib.util
import pathlib

import pytest

from kutla import filter

ROOT = pathlib.Path(__file__).resolve().parent.parent


def counts(c1, c4, ca, c2, c6, cb):
    return {"C1": c1, "C4": c4, "CA": ca, "C2": c2, "C6": c6, "CB": cb}


# L1-NORMS

def test_l1_norm_of_an_undamped_integrator():
    """With no feedback V1 holds a1 for ever, and VOUT with full damping follows it times a2."""
    v1, vout = filter.l1_norms(counts(1, 0, 4, 1, 2, 2), periods=10)
    assert v1 == pytest.approx(10 * 0.25)
    assert vout == pytest.approx(10 * 0.25 * 0.5)


def test_l1_norm_counts_negative_samples():
    """a4 = 2 with a2 = a6 = 1 makes V1 and VOUT alternate between +1 and -1, each of size 1."""
    v1, vout = filter.l1_norms(counts(1, 2, 1, 1, 1, 1), periods=8)
    assert v1 == pytest.approx(8)
    assert vout == pytest.approx(8)


def test_design_swing_exceeds_full_scale():
    """The designed loop peaks, so its outputs swing past the 0.3 V differential full scale."""
    v1, vout = filter.output_swings(filter.design_counts())
    assert 0.3 < v1 < 0.36
    assert 0.3 < vout < 0.36


# GENERATED FILE

def test_swing_file_follows_the_unit_counts():
    written = (ROOT / "benches" / "swing.inc").read_text()
    assert written == filter.swing_include(filter.design_counts())


# MISMATCH SAMPLES OF THE START-UP BENCH

def mismatch_script():
    spec = importlib.util.spec_from_file_location("startup_mismatch", ROOT / "benches" / "startup_mismatch.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


HEADER = """* typ
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=1
.temp 27
"""


def test_sample_header_takes_the_mismatch_sections_and_the_seed():
    text = mismatch_script().sample_header(HEADER, 7)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text
    assert "cap_typ_mismatch" in text and "hbt_typ_mismatch" in text
    assert "dio_tt\n" in text and "dio_tt_mismatch" not in text
    assert ".option seed=7\n" in text and ".option seed=1" not in text


def test_sample_header_without_a_seed_fails():
    with pytest.raises(SystemExit):
        mismatch_script().sample_header(HEADER.replace(".option seed=1\n", ""), 3)
