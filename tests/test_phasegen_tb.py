import importlib.util
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "phasegen"
FAULT = ROOT / "tests" / "faults" / "phasegen_early_phase.patch"

spec = importlib.util.spec_from_file_location("phasegen_tb", ROOT / "benches" / "phasegen_tb.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def summary(name):
    return bench.parse_summary((CASES / name).read_text())


def run_bench(root, folder):
    return subprocess.run([sys.executable, "benches/phasegen_tb.py", str(folder)],
                          cwd=root, capture_output=True, text=True)


# PARSING THE SUMMARY

def test_clean_summary():
    assert summary("clean.log") == (0, 6805)


def test_failing_summary():
    assert summary("failing.log") == (42, 6805)


@pytest.mark.parametrize("name, message", [
    ("missing.log", "no 'failures = N' line"),
    ("twice.log", "printed 2 'failures' lines"),
    ("garbled.log", "garbled"),
    ("no_checks.log", "no checks"),
])
def test_bad_summary_fails(name, message):
    with pytest.raises(bench.BenchError, match=message):
        summary(name)


# SIMULATION

def test_clean_design_passes(tmp_path):
    result = run_bench(ROOT, tmp_path / "clean")
    assert result.returncode == 0, result.stderr
    failures, checks = bench.parse_summary(result.stdout)
    assert failures == 0
    assert checks > 1000


def copy_project(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    (copy / "benches").mkdir()
    for name in ("phasegen_tb.sv", "phasegen_tb.py"):
        shutil.copy(ROOT / "benches" / name, copy / "benches")
    return copy


def test_early_phase_fault_is_a_failing_figure(tmp_path):
    copy = copy_project(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)

    result = run_bench(copy, "run")
    assert result.returncode == 0, result.stderr
    failures, _ = bench.parse_summary(result.stdout)
    assert failures > 0
    assert "PHI1E is 1, expected 0" in result.stderr


# SAMPLE TIMING RULES
# Each slip moves SAMPLE in a copy of the RTL and must break its own rule.
SAMPLE_LINE = "else sample <= !rst && count_next >= 5'd2 && count_next <= 5'd11;"
STROBE_LABEL = "  // ADC STROBE\n"


@pytest.mark.parametrize("edits, message", [
    ([("<= 5'd11;", "<= 5'd12;")], "SAMPLE moved on the same CLK edge as a phase"),
    ([("<= 5'd11;", "<= 5'd13;")], "SAMPLE fell less than one CLK period before PHI1"),
    ([("sample <= !rst && ", "sample <= ")], "SAMPLE is 1 with PHI1 1, PHI1E 1 and RST 1"),
    ([("if (powered_down) sample", "if (powered_down) sample_held"), ("else sample", "else sample_held"),
      (STROBE_LABEL, "  logic sample_held;\n  assign sample = sample_held && clk;\n\n" + STROBE_LABEL)],
     "SAMPLE moved between CLK edges"),
], ids=["falls_with_phi1e", "falls_with_phi1", "ignores_rst", "gated_by_clk"])
def test_sample_slip_breaks_its_rule(tmp_path, edits, message):
    copy = copy_project(tmp_path)
    rtl = copy / "rtl" / "phasegen.sv"
    text = rtl.read_text()
    assert SAMPLE_LINE in text and STROBE_LABEL in text
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    rtl.write_text(text)

    result = run_bench(copy, "run")
    assert result.returncode == 0, result.stderr
    failures, _ = bench.parse_summary(result.stdout)
    assert failures > 0
    assert message in result.stderr


def test_missing_netlist_fails(tmp_path):
    assert bench.main([str(tmp_path), "--netlist", str(tmp_path / "absent.v")]) != 0


def test_missing_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) != 0
