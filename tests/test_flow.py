from pathlib import Path

import pytest

from lo6g import flow
from lo6g.flow import FlowError

CASES = Path(__file__).parent / "cases"
ROUTE = (CASES / "flow_route.log").read_text()
TIMING = (CASES / "flow_timing.log").read_text()
DRC = (CASES / "flow_drc.log").read_text()
SDC = (CASES / "flow_final.sdc").read_text()


def test_route_violations_of_the_last_iteration():
    assert flow.read_violations(ROUTE) == 0
    assert flow.read_violations(ROUTE.replace("Number of violations = 0.", "Number of violations = 3.")) == 3


@pytest.mark.parametrize("log, message", [
    ("", "no 'Number of violations"),
    (ROUTE.replace("Number of violations = 0.", "Number of violations = 0x."), "not a whole number"),
    (ROUTE.replace("Number of violations = 0.", "Number of violations = -1."), "not a whole number"),
])
def test_route_log_that_is_unusable(log, message):
    with pytest.raises(FlowError, match=message):
        flow.read_violations(log)


def test_antenna_nets_of_the_last_check():
    assert flow.read_antenna_nets(ROUTE) == 0


@pytest.mark.parametrize("log, message", [
    (ROUTE.replace("net violations", "nets"), "no antenna check"),
    (ROUTE.replace("Found 0 net", "Found O net"), "not a whole number"),
])
def test_antenna_count_that_is_unusable(log, message):
    with pytest.raises(FlowError, match=message):
        flow.read_antenna_nets(log)


def test_drc_errors():
    assert flow.read_drc_errors(DRC) == 0
    assert flow.read_drc_errors(DRC.replace("errors: 0", "errors: 15")) == 15


@pytest.mark.parametrize("log, message", [
    (DRC.replace("Number of DRC errors: 0\n", ""), "holds 0 lines"),
    (DRC.replace("errors: 0", "errors: none"), "not a whole number"),
])
def test_drc_log_that_is_unusable(log, message):
    with pytest.raises(FlowError, match=message):
        flow.read_drc_errors(log)


def test_slacks():
    assert flow.read_slacks(TIMING) == (0.25, -0.0125)


@pytest.mark.parametrize("log, message", [
    (TIMING.replace("worst slack min -0.0125\n", ""), "0 lines 'worst slack min'"),
    (TIMING + "worst slack max 0.3000\n", "2 lines 'worst slack max'"),
    (TIMING.replace("0.2500", "0.25e"), "not a number"),
    (TIMING.replace("0.2500", "INF"), "no path is timed"),
])
def test_timing_log_that_is_unusable(log, message):
    with pytest.raises(FlowError, match=message):
        flow.read_slacks(log)


def test_derate_as_written_and_split():
    flow.check_derate(SDC)
    split = SDC.replace("set_timing_derate -late 1.0500",
                        "set_timing_derate -late -cell_delay 1.0500\nset_timing_derate -late -net_delay 1.0500")
    flow.check_derate(split)


@pytest.mark.parametrize("sdc, message", [
    (SDC.replace("set_timing_derate -late 1.0500\n", ""), "-late derate"),
    (SDC.replace("-late 1.0500", "-late -cell_delay 1.0500"), "-late derate of 1.05 on net delays"),
    (SDC.replace("-early 0.9500", "-early 0.9000"), "-early derate"),
    (SDC.replace("-early 0.9500", "-early 0.95x"), "ends in no number"),
])
def test_derate_missing(sdc, message):
    with pytest.raises(FlowError, match=message):
        flow.check_derate(sdc)


def test_missing_results(tmp_path):
    liberty = tmp_path / "corner.lib"
    liberty.write_text("library (corner) {}\n")
    with pytest.raises(FlowError, match="no file .*6_final.odb"):
        flow.corner_slacks(tmp_path, liberty, tmp_path / "timing.log")


def test_missing_rtl(tmp_path, capsys):
    assert flow.main(["--dir", str(tmp_path / "run"), "--rtl", str(tmp_path / "none.sv")]) == 1
    assert "no RTL file" in capsys.readouterr().err


def test_no_flow_home(tmp_path, monkeypatch, capsys):
    rtl = tmp_path / "trim.sv"
    rtl.write_text("module lo6g_trim; endmodule\n")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--dir", str(tmp_path / "run"), "--rtl", str(rtl)]) == 1
    assert "FLOW_HOME is not set" in capsys.readouterr().err


def test_cores_capped():
    assert 1 <= flow.cores() <= flow.MAX_CORES
