import pathlib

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
