import json
import pathlib
import shutil

import pytest

from kutla import datasheet

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "datasheet"
CORNER_ROW = {"name": "f3db", "min": 960, "max": 1040, "unit": "Hz"}


def at(found, corner):
    return [item for item in found if item[0].split(" ")[0] == corner]


@pytest.fixture
def run_folder(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text((CASES / "values.csv").read_text())
    return tmp_path


def test_values_by_row(run_folder):
    found = datasheet.read_values(run_folder)
    assert found["f3db"] == [("typ", 1000.26, "Hz"), ("slow", 1000.2, "Hz")]
    assert len(found["f3db_mismatch"]) == 2


def test_corner_figures(run_folder):
    found = datasheet.read_values(run_folder)
    assert datasheet.corner_text(CORNER_ROW, at(found["f3db"], "typ")) == "1,000.3"
    assert datasheet.corner_text(CORNER_ROW, at(found["f3db"], "fast")) == ""
    assert datasheet.corner_text(CORNER_ROW, found["f3db_mismatch"]) == "999.7 to 1,000.1 (2 samples)"
    assert datasheet.corner_text({"max": 100}, found["noise"]) == "80.74 (temp=70)"
    assert datasheet.corner_text({"max": 10}, found["settling"]) == "7.705"
    assert datasheet.number(6805.0) == "6,805"


def test_limits_and_stretch():
    assert datasheet.limit_text(CORNER_ROW) == "960 to 1040 Hz"
    assert datasheet.limit_text({"min": 0.95}) == "0.95 or more"
    stretch = {"max": 70, "stretch": True}
    assert datasheet.status_text(stretch, "fail", [("fast temp=70", 80.74, "uVrms")]) == "stretch, missed"
    assert datasheet.status_text(stretch, "fail", [("typ", 60.0, "uVrms")]) == "stretch, met"
    assert datasheet.status_text(CORNER_ROW, "pass", []) == "not measured"


def test_garbled_values_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text((CASES / "garbled.csv").read_text())
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


def test_readme_markers():
    block = datasheet.markdown_table([["a", "b", "c", "d", "e", "f", "g"]], "test run")
    text = f"intro\n{datasheet.README_START}\nold\n{datasheet.README_END}\nrest\n"
    replaced = datasheet.replace_readme(text, block)
    assert "old" not in replaced and "| a | b |" in replaced and replaced.endswith("rest\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_readme("no markers\n", block)


# OFFSET UNDER MISMATCH

MISMATCH_ROW = '[[spec]]\nname = "f3db_mismatch"\nfigure = "step.f3db_hz"\nmin = 960\nmax = 1040\nsamples = {}\n'


@pytest.fixture
def offset_run(tmp_path):
    """A run folder with the step bench's mismatch samples at typ in values.csv and their post logs,
    and a configuration whose mismatch row runs that many samples."""
    case = json.loads((CASES / "offset" / "post.json").read_text())
    (tmp_path / "config.toml").write_text(MISMATCH_ROW.format(case["samples"]))
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / "offset" / "values.csv", tmp_path / "spec" / "values.csv")
    for folder, offset in case["offsets_mv"].items():
        (tmp_path / "spec" / "step" / folder).mkdir(parents=True)
        (tmp_path / "spec" / "step" / folder / "post.log").write_text(case["log"].replace("{offset}", offset))
    return tmp_path, case


def test_offset_statistics(offset_run):
    build, case = offset_run
    found = datasheet.offset_statistics(build, config=build / "config.toml")
    assert found["samples"] == case["samples"]
    assert found["mean_mv"] == pytest.approx(case["mean_mv"], abs=1e-9)
    assert found["std_mv"] == pytest.approx(case["std_mv"], rel=1e-8)


def test_offset_table(offset_run):
    """The datasheet's offset table gives the same mean and standard deviation, with the sample count."""
    build, case = offset_run
    lines = datasheet.offset_table(build, config=build / "config.toml")
    assert f"over the {case['samples']} mismatch samples" in lines[0]
    assert lines[lines.index("   * - mean (mV)") + 1] == f"     - {datasheet.number(case['mean_mv'])}"
    assert lines[-1] == f"     - {datasheet.number(case['std_mv'])}"


def test_offset_statistics_of_another_sign(offset_run):
    build, case = offset_run
    for folder, offset in case["offsets_mv"].items():
        negated = offset[1:] if offset.startswith("-") else "-" + offset
        (build / "spec" / "step" / folder / "post.log").write_text(case["log"].replace("{offset}", negated))
    found = datasheet.offset_statistics(build, config=build / "config.toml")
    assert found["mean_mv"] == pytest.approx(-case["mean_mv"], abs=1e-9)
    assert found["std_mv"] == pytest.approx(case["std_mv"], rel=1e-8)


def test_offset_statistics_needs_every_planned_sample(offset_run):
    """The project's mismatch row plans 8 samples, so a run that holds 4 does not give the figure."""
    build, _ = offset_run
    with pytest.raises(datasheet.DatasheetError, match="4 mismatch samples of the step bench at typ.*8 needed"):
        datasheet.offset_statistics(build)


def test_sample_folders():
    assert datasheet.sample_folder("typ sample 3") == "typ_sample_3"
    assert datasheet.sample_folder("slow temp=70.0") == "slow_temp_70.0"


@pytest.mark.parametrize("damage, message", [
    ("missing", "post.log is missing"),
    ("garbled", "which is no number"),
    ("old post", "printed no offset_mv"),
])
def test_offset_statistics_damaged_log_fails(offset_run, damage, message):
    build, case = offset_run
    log = build / "spec" / "step" / "typ_sample_3" / "post.log"
    if damage == "missing":
        log.unlink()
    elif damage == "garbled":
        log.write_text(case["log"].replace("{offset}", "0.05x"))
    else:
        log.write_text("".join(line + "\n" for line in case["log"].splitlines() if not line.startswith("offset_mv")))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.offset_statistics(build, config=build / "config.toml")


def test_offset_statistics_needs_samples(offset_run, tmp_path):
    build, _ = offset_run
    values = build / "spec" / "values.csv"
    lines = values.read_text().splitlines(keepends=True)
    values.write_text("".join(line for line in lines if "sample" not in line or "sample 1," in line))
    with pytest.raises(datasheet.DatasheetError, match="1 mismatch samples of the step bench at typ.*4 needed"):
        datasheet.offset_statistics(build, config=build / "config.toml")
    with pytest.raises(datasheet.DatasheetError, match="0 mismatch samples of the step bench at slow.*4 needed"):
        datasheet.offset_statistics(build, corner="slow", config=build / "config.toml")

    values.write_text((CASES / "garbled.csv").read_text())
    with pytest.raises(datasheet.DatasheetError, match="no row of values"):
        datasheet.offset_statistics(build, config=build / "config.toml")
    values.unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv is missing"):
        datasheet.offset_statistics(build, config=build / "config.toml")
