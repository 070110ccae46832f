import importlib.util
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))  # the flow script imports the testbench's parser beside it

spec = importlib.util.spec_from_file_location("phasegen_flow", ROOT / "benches" / "phasegen_flow.py")
phasegen_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phasegen_flow)
FlowError = phasegen_flow.FlowError

# Real tool output on the routed phase generator: OpenSTA's slow-corner session of the
# flow script, the detailed router stopped after its first iteration, and the router's
# metrics. electrical_fanout.log is the electrical section with the fanout limit at 6, and
# sta_late_outputs.log a session with an output delay of 1.01 periods, whose routed
# design kept a dummy clock load with its output open.
CASES = ROOT / "tests" / "cases" / "phasegen_flow"


def case(name):
    return (CASES / name).read_text()


def metrics():
    return json.loads(case("route_metrics.json"))


# TIMING SESSION

def test_slow_session():
    figures = phasegen_flow.parse_sta(case("sta_slow.log"))
    assert figures == {"setup": pytest.approx(243.1051), "hold": pytest.approx(0.3688), "electrical": 0}


def test_late_outputs_and_open_dummy_load():
    figures = phasegen_flow.parse_sta(case("sta_late_outputs.log"))
    assert figures == {"setup": pytest.approx(-10.7815), "hold": pytest.approx(0.388), "electrical": 0}


def test_unannotated_driver_with_load_fails():
    text = case("sta_late_outputs.log").replace("== open outputs\nclkload0/X\n", "== open outputs\n")
    with pytest.raises(FlowError, match="1 unannotated drivers with a load, first clkload0/X"):
        phasegen_flow.parse_sta(text)


def test_unannotated_count_and_list_disagree():
    text = case("sta_late_outputs.log").replace("Found 1 unannotated", "Found 2 unannotated")
    with pytest.raises(FlowError, match="2 unannotated drivers were reported and 1 listed"):
        phasegen_flow.parse_sta(text)


def test_negative_slack_is_kept():
    text = case("sta_slow.log").replace("worst slack min 0.3688", "worst slack min -0.0420")
    assert phasegen_flow.parse_sta(text)["hold"] == pytest.approx(-0.042)


def test_electrical_violations_are_counted():
    empty = "== electrical\n== end\n"
    text = case("sta_slow.log")
    assert empty in text
    assert phasegen_flow.parse_sta(text.replace(empty, case("electrical_fanout.log")))["electrical"] == 5


def test_electrical_report_without_rows_fails():
    text = case("sta_slow.log").replace("== electrical\n", "== electrical\nmax fanout\n")
    with pytest.raises(FlowError, match="without a violation"):
        phasegen_flow.parse_sta(text)


@pytest.mark.parametrize("line", ["worst slack max 243.1051\n", "worst slack min 0.3688\n",
                                  "Found 0 unannotated drivers.\n"])
def test_missing_line_fails(line):
    text = case("sta_slow.log")
    assert line in text
    with pytest.raises(FlowError, match="found 0"):
        phasegen_flow.parse_sta(text.replace(line, ""))


def test_two_sessions_in_one_log_fail():
    with pytest.raises(FlowError):
        phasegen_flow.parse_sta(case("sta_slow.log") * 2)


def test_garbled_slack_fails():
    text = case("sta_slow.log").replace("worst slack max 243.1051", "worst slack max INF")
    with pytest.raises(FlowError, match="setup slack"):
        phasegen_flow.parse_sta(text)


def test_warning_fails():
    text = "Warning: constraint.sdc line 20, port 'pd' not found.\n" + case("sta_slow.log")
    with pytest.raises(FlowError, match="port 'pd' not found"):
        phasegen_flow.parse_sta(text)


def test_check_setup_finding_fails():
    text = case("sta_slow.log").replace(
        "== check_setup\n", "== check_setup\nWarning: There are 2 unconstrained endpoints.\n")
    with pytest.raises(FlowError):
        phasegen_flow.parse_sta(text)
    text = case("sta_slow.log").replace("== check_setup\n", "== check_setup\nUnclocked register/latch pins.\n")
    with pytest.raises(FlowError, match="check_setup found"):
        phasegen_flow.parse_sta(text)


def test_partially_unannotated_driver_fails():
    text = case("sta_slow.log").replace("Found 0 partially unannotated drivers.\n",
                                        "Found 1 partially unannotated drivers.\n _44_/X\n")
    with pytest.raises(FlowError, match="1 partially unannotated drivers with a load, first _44_/X"):
        phasegen_flow.parse_sta(text)


# ROUTING

def test_drc_report_entries():
    assert phasegen_flow.count_drc_report(case("route_drc_4.rpt")) == 4


def test_empty_drc_report_is_clean():
    assert phasegen_flow.count_drc_report("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError, match="no violation entry"):
        phasegen_flow.count_drc_report("bbox = (81.0200, 93.3850) - (81.2250, 93.5600) on Layer Metal2\n")


def test_clean_route():
    assert phasegen_flow.route_violations(metrics(), "") == {"drc": 0, "antenna": 0}


def test_route_with_violations():
    data = metrics()
    data["detailedroute__route__drc_errors"] = 4
    data["detailedroute__antenna__violating__nets"] = 2
    assert phasegen_flow.route_violations(data, case("route_drc_4.rpt")) == {"drc": 4, "antenna": 2}


def test_report_and_metric_disagree():
    with pytest.raises(FlowError, match="lists 4 violations, its metric 0"):
        phasegen_flow.route_violations(metrics(), case("route_drc_4.rpt"))


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
@pytest.mark.parametrize("value", [None, "0", -1, True, 0.5])
def test_bad_metric_fails(key, value):
    data = metrics()
    if value is None:
        del data[key]
    else:
        data[key] = value
    with pytest.raises(FlowError, match=key):
        phasegen_flow.route_violations(data, "")


# GATE-LEVEL TESTBENCH

def test_gate_bench_figures():
    assert phasegen_flow.parse_gate_bench("failures = 2\nchecks = 6805\n") == {"failures": 2, "checks": 6805}


@pytest.mark.parametrize("text", ["checks = 6805\n", "failures = 0\nfailures = 0\nchecks = 6805\n",
                                  "failures = x\nchecks = 6805\n", "failures = 0\nchecks = 0\n"])
def test_gate_bench_bad_output_fails(text):
    with pytest.raises(FlowError):
        phasegen_flow.parse_gate_bench(text)
