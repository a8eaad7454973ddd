import re
from pathlib import Path

import pytest

from medra import flow_bench
from medra.flow_bench import BenchError

CASES = Path(__file__).resolve().parent / "cases"
DRC = (CASES / "flow_drc_two.rpt").read_text()
DRC_TABS = (CASES / "flow_drc_four.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route_two.log").read_text()
TIMING = (CASES / "flow_timing_slow.rpt").read_text()


def write(tmp_path, text, name="report.rpt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def reversed_paths(text):
    """The same report with the paths of each section in the opposite order."""
    parts = re.split(r"(\n=+\n[^\n]*report_checks[^\n]*\n-+\n)", text)
    out = [parts[0]]
    for banner, body in zip(parts[1::2], parts[2::2]):
        paths = [path for path in re.split(r"\n(?=Startpoint:)", body) if path.strip()]
        out.append(banner + "\n".join(reversed(paths)) + "\n")
    return "".join(out)


def flow_folder(tmp_path, drc=DRC, log=ROUTE_LOG, slow=TIMING, fast=None):
    reports = tmp_path / "reports" / flow_bench.DESIGN
    logs = tmp_path / "logs" / flow_bench.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if drc is not None:
        write(reports, drc, "5_route_drc.rpt")
    if log is not None:
        write(logs, log, "5_2_route.log")
    if slow is not None:
        write(reports, slow, "6_finish_slow.rpt")
    fast = TIMING.replace("slow", "fast") if fast is None else fast
    write(reports, fast, "6_finish_fast.rpt")
    return tmp_path


# detailed routing

def test_violations_counted(tmp_path):
    assert flow_bench.route_violations(write(tmp_path, DRC)) == 2


def test_violations_counted_in_tab_layout(tmp_path):
    assert flow_bench.route_violations(write(tmp_path, DRC_TABS)) == 4


def test_clean_report_has_no_violation(tmp_path):
    assert flow_bench.route_violations(write(tmp_path, "")) == 0


def test_router_count_is_the_last_iteration(tmp_path):
    assert flow_bench.router_count(write(tmp_path, ROUTE_LOG)) == 2


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(BenchError, match="no such report"):
        flow_bench.route_violations(tmp_path / "5_route_drc.rpt")


@pytest.mark.parametrize("text", [
    DRC.replace("    srcs:", "    sources:", 1),
    DRC.replace("on Layer Metal2\n", "\n", 1),
    DRC + "  violation type: Short\n",
    "Number of violations = 0\n",
])
def test_garbled_drc_report_fails(tmp_path, text):
    with pytest.raises(BenchError):
        flow_bench.route_violations(write(tmp_path, text))


@pytest.mark.parametrize("text", [
    DRC_TABS.replace("\tsrcs:", "srcs:", 1),
    DRC_TABS.replace(" on Layer Metal3\n", "\n", 1),
    DRC_TABS.replace("(28.3100, 330.4050)", "(28.3100 330.4050)", 1),
    DRC_TABS[:DRC_TABS.rindex("\tbbox")],
])
def test_garbled_tab_layout_fails(tmp_path, text):
    with pytest.raises(BenchError):
        flow_bench.route_violations(write(tmp_path, text))


def test_router_log_without_count_fails(tmp_path):
    with pytest.raises(BenchError, match="no violation count"):
        flow_bench.router_count(write(tmp_path, "[INFO DRT-0198] Complete detail routing.\n"))


def test_report_and_log_must_agree(tmp_path):
    folder = flow_folder(tmp_path, log=ROUTE_LOG.replace("= 2.", "= 0."))
    with pytest.raises(BenchError, match="logged 0"):
        flow_bench.figures(folder)


# timing

def test_worst_setup_and_hold(tmp_path):
    assert flow_bench.corner_slack(write(tmp_path, TIMING), "slow") == (0.3709, 0.2720)


def test_worst_in_either_order(tmp_path):
    text = reversed_paths(TIMING)
    assert text.index("0.3709   slack") < text.index("2.7474   slack")
    assert text.index("0.2890   slack") < text.index("0.2720   slack")
    assert flow_bench.corner_slack(write(tmp_path, text), "slow") == (0.3709, 0.2720)


def test_negative_slack_is_the_worst(tmp_path):
    text = TIMING.replace("2.7474   slack (MET)", "-0.1250   slack (VIOLATED)")
    assert flow_bench.corner_slack(write(tmp_path, text), "slow") == (-0.125, 0.2720)


def test_figures_of_both_corners(tmp_path):
    fast = TIMING.replace("slow", "fast").replace("0.2720   slack", "0.0310   slack")
    values = flow_bench.figures(flow_folder(tmp_path, fast=fast))
    assert values["route_violations"] == 2
    assert values["slack_slow_ns"] == 0.2720
    assert values["slack_fast_ns"] == 0.0310
    assert values["setup_fast_ns"] == 0.3709


def test_missing_corner_report_fails(tmp_path):
    with pytest.raises(BenchError, match="6_finish_slow.rpt"):
        flow_bench.figures(flow_folder(tmp_path, slow=None))


def test_missing_hold_section_fails(tmp_path):
    text = TIMING[:TIMING.index("\n==========", 10)]
    with pytest.raises(BenchError, match="no hold section"):
        flow_bench.corner_slack(write(tmp_path, text), "slow")


def test_section_without_paths_fails(tmp_path):
    setup, hold = TIMING.split("slow hold report_checks")
    text = setup[:setup.index("Startpoint")] + "No paths found.\n\n==========\nslow hold report_checks" + hold
    with pytest.raises(BenchError):
        flow_bench.corner_slack(write(tmp_path, text), "slow")


def test_report_of_the_other_corner_fails(tmp_path):
    with pytest.raises(BenchError, match="corner fast"):
        flow_bench.corner_slack(write(tmp_path, TIMING.replace("slow", "fast")), "slow")


@pytest.mark.parametrize("old, new", [
    ("0.3709   slack (MET)", "0.3709   slack (OK)"),
    ("0.3709   slack (MET)", "slack (MET)"),
    ("0.2720   slack (MET)", "-0.2720   slack (MET)"),
    ("0.2890   slack (MET)", "0.2890   slack (VIOLATED)"),
])
def test_garbled_slack_line_fails(tmp_path, old, new):
    with pytest.raises(BenchError):
        flow_bench.corner_slack(write(tmp_path, TIMING.replace(old, new)), "slow")


def test_time_record(tmp_path):
    assert flow_bench.flow_times(write(tmp_path, "612.40 1010.50 35.25\n")) == (612.4, 1045.75)


@pytest.mark.parametrize("text", ["", "Command exited with non-zero status 2\n612.40 1010.50 35.25\n"])
def test_garbled_time_record_fails(tmp_path, text):
    with pytest.raises(BenchError):
        flow_bench.flow_times(write(tmp_path, text))


# step times

STEP_LOG = "[INFO DRT-0198] Complete detail routing.\n{}\nLog    Elapsed/s\n"
ROUTE_TIME = "Elapsed time: 6:39.22[h:]min:sec. CPU time: user 648.08 sys 4.06 (163%). Peak memory: 858660KB."
LONG_TIME = "Elapsed time: 1:02:03.50[h:]min:sec. CPU time: user 3000.25 sys 12.75 (80%). Peak memory: 1KB."


def test_step_times(tmp_path):
    write(tmp_path, STEP_LOG.format(ROUTE_TIME), "5_2_route.log")
    write(tmp_path, STEP_LOG.format(LONG_TIME), "5_1_grt.log")
    times = flow_bench.step_times(tmp_path)
    assert list(times) == ["5_1_grt", "5_2_route"]
    assert times["5_2_route"] == pytest.approx((399.22, 652.14))
    assert times["5_1_grt"] == pytest.approx((3723.5, 3013.0))


@pytest.mark.parametrize("text", [
    STEP_LOG.format("Took 321 seconds: detailed_route"),
    STEP_LOG.format(ROUTE_TIME + "\n" + ROUTE_TIME),
    STEP_LOG.format(ROUTE_TIME.replace("user 648.08", "user ?")),
])
def test_step_without_one_time_record_fails(tmp_path, text):
    write(tmp_path, STEP_LOG.format(ROUTE_TIME), "5_1_grt.log")
    write(tmp_path, text, "5_2_route.log")
    with pytest.raises(BenchError, match="5_2_route.log"):
        flow_bench.step_times(tmp_path)


def test_no_step_logs_fails(tmp_path):
    with pytest.raises(BenchError, match="no step logs"):
        flow_bench.step_times(tmp_path)
