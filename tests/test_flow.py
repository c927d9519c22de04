import importlib.util

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def figures(route="flow_route.json", final="flow_final.json", log="flow_final.log"):
    return run_flow.read_figures(CASES / route, CASES / final, CASES / log)


def test_figures_read():
    assert figures() == {
        "route_violations": 4,
        "setup_slack_ns": 12.5,
        "hold_slack_ns": -0.0125,
    }


def test_missing_hold_refused():
    with pytest.raises(run_flow.FlowError, match="finish__timing__hold__ws"):
        figures(final="flow_final_no_hold.json")


def test_garbled_metrics_refused():
    with pytest.raises(run_flow.FlowError, match="not valid JSON"):
        figures(final="flow_final_garbled.json")


def test_text_count_refused():
    with pytest.raises(run_flow.FlowError, match="not a number"):
        figures(route="flow_route_text.json")


def test_untimed_design_refused():
    with pytest.raises(run_flow.FlowError, match="no path was timed"):
        figures(final="flow_final_untimed.json")


def test_single_corner_refused():
    with pytest.raises(run_flow.FlowError, match="corner fast"):
        figures(log="flow_final_one_corner.log")


def test_missing_report_refused():
    with pytest.raises(run_flow.FlowError, match="cannot read"):
        figures(route="flow_absent.json")
