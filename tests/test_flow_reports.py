# ------------------------------------------------------------------------
# test_flow_reports.py   report reading of the flow bench
# ------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "flow_bench", Path(__file__).resolve().parents[1] / "benches" / "flow.py")
flow_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_bench)


def read(cases, name):
    return (cases / name).read_text()


# ---------------------------------------------------------------- timing, area and power
def test_reads_a_good_report(cases):
    text = read(cases, "flow_sta_good.txt")
    assert flow_bench.parse_timing(text) == {"setup": 0.214, "hold": 0.139, "cells": 2771, "area": 27289.9}
    assert flow_bench.parse_power(text) == pytest.approx(3.7103)


def test_missing_section_fails(cases):
    with pytest.raises(flow_bench.FlowError, match="no 'hold' section"):
        flow_bench.parse_timing(read(cases, "flow_sta_no_hold.txt"))


def test_garbled_number_fails(cases):
    with pytest.raises(flow_bench.FlowError, match="'0.2l4', not a number"):
        flow_bench.parse_timing(read(cases, "flow_sta_garbled.txt"))


def test_missing_power_fails(cases):
    text = read(cases, "flow_sta_good.txt").split("==== power")[0]
    with pytest.raises(flow_bench.FlowError, match="'power' section"):
        flow_bench.parse_power(text)


def test_negative_slack_is_kept(cases):
    text = read(cases, "flow_sta_good.txt").replace("worst slack max 0.214", "worst slack max -0.867")
    assert flow_bench.parse_timing(text)["setup"] == -0.867


# ---------------------------------------------------------------- route
def test_reads_route_violations(cases):
    assert flow_bench.parse_route(read(cases, "flow_route_good.log"), "") == 0


def test_route_count_must_match_the_drc_report(cases):
    with pytest.raises(flow_bench.FlowError, match="counts 0 violations, its DRC report lists 2"):
        flow_bench.parse_route(read(cases, "flow_route_good.log"), read(cases, "flow_route_drc.rpt"))


def test_route_log_without_count_fails():
    with pytest.raises(flow_bench.FlowError, match="no violation count"):
        flow_bench.parse_route("[INFO DRT-0180] Post processing.\n", "")
