from pathlib import Path

import pytest

from lahtr import flow
from lahtr.flow import FlowReportError

CASES = Path(__file__).parent / "cases"
SLOW = (CASES / "flow_sta_slow.log").read_text()
FAST = (CASES / "flow_sta_fast.log").read_text()
ROUTER = (CASES / "flow_drt.log").read_text()


def test_corner_slacks_are_setup_then_hold():
    assert flow.corner_slacks(SLOW) == (-1.2595, 0.3635)
    assert flow.corner_slacks(FAST) == (0.0948, 0.2453)


def test_worst_slack_of_either_order():
    slow, fast = flow.corner_slacks(SLOW), flow.corner_slacks(FAST)
    assert flow.worst_slacks({"slow": slow, "fast": fast}) == (-1.2595, "slow", 0.2453, "fast")
    assert flow.worst_slacks({"fast": fast, "slow": slow}) == (-1.2595, "slow", 0.2453, "fast")
    assert flow.worst_slacks({"slow": (0.5, -0.1), "fast": (0.2, 0.3)}) == (0.2, "fast", -0.1, "slow")


@pytest.mark.parametrize("text", [
    "worst slack max -0.5\n",
    "worst slack min 0.1\n",
    "worst slack max INF\nworst slack min 0.1\n",
    "worst slack max 1e+30\nworst slack min 0.1\n",
    "worst slack max -0.5ns\nworst slack min 0.1\n",
    "worst slack max -0.5\nworst slack max -0.4\nworst slack min 0.1\n",
    "",
])
def test_a_garbled_or_short_timing_output_raises(text):
    with pytest.raises(FlowReportError):
        flow.corner_slacks(text)


def test_route_violations_are_the_last_count():
    assert flow.route_violations(ROUTER) == 4


def test_a_router_log_cut_short_raises():
    cut = ROUTER[:ROUTER.index("[INFO DRT-0198]")]
    with pytest.raises(FlowReportError):
        flow.route_violations(cut)
    with pytest.raises(FlowReportError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_corner_libraries_from_the_flow_log():
    libraries = flow.corner_libraries((CASES / "flow_report.log").read_text())
    assert libraries == {"slow": "/kit/lib/cells__ss_100C_1v60.lib", "fast": "/kit/lib/cells__ff_n40C_1v95.lib"}


def test_a_missing_corner_library_raises():
    text = "read_liberty -corner slow /kit/lib/cells__ss_100C_1v60.lib\n"
    with pytest.raises(FlowReportError):
        flow.corner_libraries(text)
    with pytest.raises(FlowReportError):
        flow.corner_libraries(text + "read_liberty -corner slow /kit/lib/other.lib\n"
                              "read_liberty -corner fast /kit/lib/cells__ff_n40C_1v95.lib\n")


def test_cells_and_die():
    assert flow.cell_count(SLOW) == 226
    assert flow.die_size(SLOW) == pytest.approx((74.285, 74.285))
    with pytest.raises(FlowReportError):
        flow.cell_count("cells\n")
    with pytest.raises(FlowReportError):
        flow.die_size("die_um 0 0 0 74.285\n")
