# =============================================================================
# test_flow.py  --  tests of the stock flow report parsers
# =============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from sourwood.flow import (SDC, FlowError, drc_count, make_variable,  # noqa: E402
                           route_log_violations, sta_script, worst_corner, worst_slacks)

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as file:
        return file.read()


# -----------------------------------------------------------------------------
# Timing reports
# -----------------------------------------------------------------------------

def test_slacks_of_each_corner():
    assert worst_slacks(case("flow_sta_slow.rpt")) == (49998.3555, 0.3794)
    assert worst_slacks(case("flow_sta_fast.rpt")) == (49999.2539, 0.0993)


def test_slacks_in_either_order():
    text = "worst slack min -0.0125\nworst slack max 12.5\n"
    assert worst_slacks(text) == (12.5, -0.0125)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 12.5\n",
    "worst slack min 0.2\n",
    "worst slack max INF\nworst slack min INF\n",
    "worst slack max 12.5\nworst slack min 0,2\n",
    "worst slack max 12.5\nworst slack max 11.0\nworst slack min 0.2\n",
])
def test_garbled_timing_report_fails(text):
    with pytest.raises(FlowError):
        worst_slacks(text)


def test_truncated_timing_report_fails():
    text = case("flow_sta_fast.rpt")
    with pytest.raises(FlowError):
        worst_slacks(text[:text.index("worst slack min")])


def test_worst_corner_in_both_orders():
    slow = (49998.3555, 0.3794)
    fast = (49999.2539, 0.0993)
    for slacks in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert worst_corner(slacks) == ((49998.3555, "slow"), (0.0993, "fast"))


def test_worst_corner_keeps_setup_and_hold_apart():
    slacks = {"slow": (3.0, -0.2), "fast": (-1.0, 0.4)}
    assert worst_corner(slacks) == ((-1.0, "fast"), (-0.2, "slow"))
    slacks = {"slow": (-1.0, 0.4), "fast": (3.0, -0.2)}
    assert worst_corner(slacks) == ((-1.0, "slow"), (-0.2, "fast"))


def test_no_corner_fails():
    with pytest.raises(FlowError):
        worst_corner({})


def test_timing_script_loads_one_corner():
    script = sta_script(["/lib/slow_a.lib", "/lib/slow_b.lib"], "/run")
    lines = script.splitlines()
    assert lines[:3] == ["read_liberty /lib/slow_a.lib", "read_liberty /lib/slow_b.lib",
                         "read_db /run/6_final.odb"]
    assert f"read_sdc {SDC}" in lines
    assert "read_spef /run/6_final.spef" in lines
    assert "-corner" not in script


def test_constraints_hold_the_derate():
    with open(SDC) as file:
        lines = [line.split() for line in file]
    assert ["set_timing_derate", "-early", "0.95"] in lines
    assert ["set_timing_derate", "-late", "1.05"] in lines


# -----------------------------------------------------------------------------
# Routing reports
# -----------------------------------------------------------------------------

def test_drc_report_count():
    assert drc_count(case("flow_route_drc.rpt")) == 3
    assert drc_count("") == 0


@pytest.mark.parametrize("text", [
    "Segmentation fault (core dumped)\n",
    "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = (1.0, 2.0) - (3.0, 4.0) on\n",
])
def test_garbled_drc_report_fails(text):
    with pytest.raises(FlowError):
        drc_count(text)


def test_route_log_final_count():
    assert route_log_violations(case("flow_route.log")) == 0


def test_route_log_last_iteration_counts():
    text = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = 2.")
    assert route_log_violations(text) == 2


def test_route_log_cut_short_fails():
    lines = case("flow_route.log").splitlines()
    with pytest.raises(FlowError):
        route_log_violations("\n".join(lines[:9]))
    with pytest.raises(FlowError):
        route_log_violations("[INFO DRT-0198] Complete detail routing.\n")


# -----------------------------------------------------------------------------
# Flow variables and command line
# -----------------------------------------------------------------------------

def test_make_variable():
    text = "SLOW_LIB_FILES: /lib/a.lib /lib/b.lib \nCORNERS: slow fast\n"
    assert make_variable(text, "CORNERS") == "slow fast"
    assert make_variable(text, "SLOW_LIB_FILES") == "/lib/a.lib /lib/b.lib"
    with pytest.raises(FlowError):
        make_variable(text, "FAST_LIB_FILES")
    with pytest.raises(FlowError):
        make_variable("CORNERS: \n", "CORNERS")


def test_run_without_flow_fails(tmp_path):
    env = dict(os.environ, PYTHONPATH=ROOT)
    env.pop("FLOW_HOME", None)
    env.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, "-m", "sourwood.flow", "--work", str(tmp_path)],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "FLOW_HOME" in result.stderr
