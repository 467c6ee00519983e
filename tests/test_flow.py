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
    text = "power_mw = n/a\ncells = 11000\ncell_area_um2 = 1.5e5\ndie_area_um2 = 2.9e5\n"
    with pytest.raises(figures.FlowError, match="power_mw"):
        figures.parse_report(text, "typ")


def test_typical_corner_reads_exponents():
    text = "power_mw = 2.5e+00\ncells = 11000\ncell_area_um2 = 1.5e5\ndie_area_um2 = 2.9e5\n"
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
