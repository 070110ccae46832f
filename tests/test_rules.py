import importlib.util
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def module(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


rules = module("layout/rules.py", "rules")
draw = module("tests/cases/rules/draw.py", "draw")


def run(capsys, *argv):
    code = rules.main([str(arg) for arg in argv])
    return code, capsys.readouterr().out


def counts(output):
    return {rule: int(count) for rule, count in re.findall(r"^(\S+)\s+(\d+)$", output, re.MULTILINE)}


# DRAWN CASES

@pytest.mark.parametrize("name", list(draw.CASES))
def test_case(name, tmp_path, capsys):
    shapes, chosen, expected = draw.CASES[name]
    path = tmp_path / f"{name}.gds"
    draw.write(path, shapes)
    code, output = run(capsys, path, draw.TOP, "--only", *chosen)
    assert counts(output) == expected, output
    assert code == (1 if any(expected.values()) else 0), output
    for rule, count in expected.items():
        assert len(re.findall(rf"^{re.escape(rule)} [A-Z]", output, re.MULTILINE)) == count, output


def test_far_tie_gives_place_and_distance(tmp_path, capsys):
    path = tmp_path / "far.gds"
    draw.write(path, draw.tie(0, 0) + draw.nplus(26, 0, 28, 2))
    code, output = run(capsys, path, draw.TOP, "--only", "LU.b")
    assert code == 1
    assert "LU.b Activ (1/0) N+ at (26.000, 0.000) to (28.000, 2.000): 4.00 um2" in output
    assert "27.02 um away" in output


def test_far_end_only_is_reported(tmp_path, capsys):
    path = tmp_path / "long.gds"
    draw.write(path, draw.tie(0, 0) + draw.nplus(6, 0, 31, 1))
    code, output = run(capsys, path, draw.TOP, "--only", "LU.b")
    place = re.search(r"N\+ at \(([\d.]+), [\d.-]+\) to \(([\d.]+),", output)
    assert code == 1 and place, output
    assert abs(float(place.group(1)) - 21.0) < 0.01 and float(place.group(2)) == 31.0


def test_space_and_run_are_printed(tmp_path, capsys):
    path = tmp_path / "m1.gds"
    draw.write(path, draw.beside("Metal1", 0.5, 0.2, 2.0))
    code, output = run(capsys, path, draw.TOP, "--only", "M1.e")
    assert code == 1
    assert "M1.e Metal1 (8/0)" in output and "space 0.200 um over a run of 2.000 um" in output


def test_no_nplus_is_noted(tmp_path, capsys):
    path = tmp_path / "tie.gds"
    draw.write(path, draw.tie(0, 0))
    code, output = run(capsys, path, draw.TOP, "--only", "LU.b")
    assert code == 0 and "note: LU.b: no N+ Activ" in output


# INPUTS THAT CAN'T BE CHECKED

def test_no_activ_fails(tmp_path, capsys):
    path = tmp_path / "metal.gds"
    draw.write(path, [("Metal1", (0, 0, 1, 1))])
    code, output = run(capsys, path, draw.TOP, "--only", "LU.b")
    assert code == 2
    assert "Activ (1/0) is empty" in output and "LU.b can't run" in output
    assert counts(output) == {}


def test_empty_metal_fails_the_whole_run(tmp_path, capsys):
    path = tmp_path / "metal1.gds"
    draw.write(path, draw.tie(0, 0) + draw.nplus(2, 0, 3, 1) + [("Metal1", (0, 0, 1, 1))])
    code, output = run(capsys, path, draw.TOP)
    assert code == 2
    assert "Metal3 (30/0) is empty" in output and "TopMetal2 (134/0) is empty" in output
    assert counts(output) == {"LU.b": 0, "M1.e": 0, "M1.f": 0}


def test_missing_gds_fails(tmp_path, capsys):
    code, output = run(capsys, tmp_path / "absent.gds", "int1")
    assert code == 2 and "no such file" in output


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file at all")
    code, output = run(capsys, path, "int1")
    assert code == 2 and "not a readable layout" in output


def test_missing_top_cell_fails(tmp_path, capsys):
    path = tmp_path / "case.gds"
    draw.write(path, draw.tie(0, 0))
    code, output = run(capsys, path, "int1")
    assert code == 2 and "has no cell int1" in output


def test_unknown_rule_fails(tmp_path, capsys):
    path = tmp_path / "case.gds"
    draw.write(path, draw.tie(0, 0))
    code, output = run(capsys, path, draw.TOP, "--only", "M6.e")
    assert code == 2 and "unknown rule M6.e" in output


# COMMAND LINE

def test_exit_status_from_the_shell(tmp_path):
    for name, status in (("tie_25um", 1), ("tie_15um", 0)):
        shapes, chosen, _ = draw.CASES[name]
        path = tmp_path / f"{name}.gds"
        draw.write(path, shapes)
        result = subprocess.run([sys.executable, str(ROOT / "layout/rules.py"), str(path), draw.TOP, "--only", *chosen],
                                capture_output=True, text=True)
        assert result.returncode == status, result.stdout + result.stderr
