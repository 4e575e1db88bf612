import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "flow"))
from run_flow import FlowError, check_derates, route_violations


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_clean_route_reads_zero(tmp_path):
    write(tmp_path, "5_route_drc.rpt", "")
    write(tmp_path, "5_2_route.log", "[INFO] Number of violations = 12\n[INFO] Number of violations = 0\n")
    assert route_violations(tmp_path, tmp_path) == 0


def test_route_violations_are_counted(tmp_path):
    write(tmp_path, "5_route_drc.rpt", "violation type: Short\n  bbox\nviolation type: Metal Spacing\n")
    write(tmp_path, "5_2_route.log", "Number of violations = 2\n")
    assert route_violations(tmp_path, tmp_path) == 2


@pytest.mark.parametrize("report, log", [
    ("violation type: Short\n", "Number of violations = 0\n"),
    ("garbled text\n", "Number of violations = 1\n"),
    ("", "no count here\n"),
])
def test_route_report_that_disagrees_or_cannot_be_read_fails(tmp_path, report, log):
    write(tmp_path, "5_route_drc.rpt", report)
    write(tmp_path, "5_2_route.log", log)
    with pytest.raises(FlowError):
        route_violations(tmp_path, tmp_path)


def test_missing_route_report_fails(tmp_path):
    write(tmp_path, "5_2_route.log", "Number of violations = 0\n")
    with pytest.raises(FlowError):
        route_violations(tmp_path, tmp_path)


def test_derates_in_force(tmp_path):
    sdc = write(tmp_path, "loaded.sdc", "set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n")
    check_derates(sdc)


@pytest.mark.parametrize("text", [
    "set_timing_derate -early 1.05\nset_timing_derate -late 0.95\n",
    "set_timing_derate -late 1.05\n",
    "",
])
def test_missing_or_swapped_derate_fails(tmp_path, text):
    sdc = write(tmp_path, "loaded.sdc", text)
    with pytest.raises(FlowError):
        check_derates(sdc)


def test_unwritten_sdc_fails(tmp_path):
    with pytest.raises(FlowError):
        check_derates(tmp_path / "absent.sdc")
