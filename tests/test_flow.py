"""flow/figures.py: the report's lines and the router's count."""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import figures  # noqa: E402


def test_slow_corner_lines_keep_their_signs():
    text = "[INFO ODB-0227] reading\nsetup_slack_slow_ns = -0.2500\nhold_slack_slow_ns = 0.0312\n"
    assert figures.parse_report(text, "slow") == {"setup_slack_slow_ns": -0.25, "hold_slack_slow_ns": 0.0312}


def test_fast_corner_does_not_take_slow_names():
    text = "setup_slack_slow_ns = 1.0\nhold_slack_slow_ns = 2.0\n"
    with pytest.raises(figures.FlowError, match="setup_slack_fast_ns"):
        figures.parse_report(text, "fast")


def test_garbled_value_is_missing_not_zero():
    text = typical(33780, 0).replace("power_mw = 7.5", "power_mw = n/a")
    with pytest.raises(figures.FlowError, match="power_mw"):
        figures.parse_report(text, "typ")


def test_typical_corner_reads_exponents():
    text = typical(33780, 0).replace("power_mw = 7.5", "power_mw = 2.5e+00")
    assert figures.parse_report(text, "typ")["power_mw"] == 2.5


def test_route_violations_from_metrics(tmp_path):
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert figures.route_violations(tmp_path) == 3


def test_route_violations_missing_file_fails(tmp_path):
    with pytest.raises(figures.FlowError, match="missing"):
        figures.route_violations(tmp_path)


def test_route_violations_missing_key_fails(tmp_path):
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__wirelength": 10}))
    with pytest.raises(figures.FlowError, match="drc_errors"):
        figures.route_violations(tmp_path)


def typical(annotated, unannotated):
    return (f"activity_vcd_pins = {annotated}\nactivity_unannotated_pins = {unannotated}\n"
            "power_mw = 7.5\ncells = 11000\ncell_area_um2 = 1.5e5\ndie_area_um2 = 2.9e5\n")


def test_typical_corner_takes_a_fully_annotated_vcd():
    assert figures.parse_report(typical(33780, 0), "typ")["power_mw"] == 7.5


@pytest.mark.parametrize("annotated, unannotated", [(204, 33576), (0, 0), (30000, 3780)])
def test_typical_corner_refuses_a_vcd_that_missed_the_cells(annotated, unannotated):
    with pytest.raises(figures.FlowError, match="VCD"):
        figures.parse_report(typical(annotated, unannotated), "typ")


def test_route_iterations_count_every_pass(tmp_path):
    lines = ["[INFO DRT-0195] Start 0th optimization iteration.", "    Completing 10% with 5 violations.",
             "[INFO DRT-0195] Start 1st optimization iteration.", "[INFO DRT-0195] Start 2nd optimization iteration.",
             "[INFO DRT-0195] Start 3rd optimization iteration.", "[INFO DRT-0195] Start 4th guides tiles iteration.",
             "[INFO GRT-0015] Inserted 1 diodes.",
             "[INFO DRT-0195] Start 0th optimization iteration.", "[INFO DRT-0195] Start 1st optimization iteration."]
    (tmp_path / "5_2_route.log").write_text("\n".join(lines))
    assert figures.route_iterations(tmp_path) == 7


def test_route_iterations_missing_log_fails(tmp_path):
    with pytest.raises(figures.FlowError, match="missing"):
        figures.route_iterations(tmp_path)


def test_route_iterations_without_a_pass_fail(tmp_path):
    (tmp_path / "5_2_route.log").write_text("[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(figures.FlowError, match="no optimization iteration"):
        figures.route_iterations(tmp_path)


def test_figures_refuse_a_flow_without_its_vcd(tmp_path, monkeypatch):
    run = tmp_path / "results" / figures.PLATFORM / figures.DESIGN / "base"
    run.mkdir(parents=True)
    for name in ("6_final.odb", "6_final.spef"):
        (run / name).write_text("")
    monkeypatch.setattr(sys, "argv", ["figures.py", str(tmp_path)])
    with pytest.raises(figures.FlowError, match="gate-level run left no"):
        figures.main()


def test_activity_run_needs_its_netlist(tmp_path):
    import activity
    with pytest.raises(activity.ActivityError, match="missing"):
        activity.gate_level_run(tmp_path / "6_final.v", tmp_path / "activity")
