# =============================================================================
# test_logic.py  --  tests of the logic bench runner and the reset test
# =============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from sourwood.logic import (MODEL, RESET_TEST, LogicError, figure, reset_test,  # noqa: E402
                            run)

BENCH_LOG = """FAIL at 751 us, target 2.0: period 5, trim 24 where 8 was expected
36870 checks over 195 searches
failures = 37
- Verilator: $finish at 558ms; walltime 0.046 s; speed 12.201 s/s
"""

SAT_RESET = "      sat        <= 1'b0;\n"


# -----------------------------------------------------------------------------
# Printed figures
# -----------------------------------------------------------------------------

def test_figure_known_answer():
    assert figure(BENCH_LOG, "failures") == 37
    assert figure("60 edges checked\nunknown_outputs = 0\n", "unknown_outputs") == 0


def test_figure_name_is_exact():
    with pytest.raises(LogicError):
        figure("unknown_failures = 3\n", "failures")


def test_missing_figure_fails():
    with pytest.raises(LogicError):
        figure(BENCH_LOG.replace("failures = 37", ""), "failures")


def test_repeated_figure_fails():
    with pytest.raises(LogicError):
        figure(BENCH_LOG + "failures = 0\n", "failures")


@pytest.mark.parametrize("value", ["", "x", "3.5", "-1", "1e3", "0 0"])
def test_garbled_figure_fails(value):
    with pytest.raises(LogicError):
        figure(f"failures = {value}\n", "failures")


# -----------------------------------------------------------------------------
# Steps and the command
# -----------------------------------------------------------------------------

def test_failed_step_fails(tmp_path):
    with pytest.raises(LogicError):
        run([sys.executable, "-c", "print('failures = 0'); raise SystemExit(3)"],
            str(tmp_path), "step.log")
    assert "failures = 0" in (tmp_path / "step.log").read_text()


def test_missing_tool_fails(tmp_path):
    with pytest.raises(OSError):
        run(["no-such-simulator"], str(tmp_path), "step.log")


def test_command_without_run_folder_fails():
    env = dict(os.environ, PYTHONPATH=ROOT)
    env.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, "-m", "sourwood.logic"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


# -----------------------------------------------------------------------------
# Reset test on the RTL and on a copy with one register left out of reset
# -----------------------------------------------------------------------------

def reset_sources(rtl):
    return [os.path.join(ROOT, RESET_TEST), os.path.join(ROOT, MODEL), rtl]


def test_reset_test_passes_on_rtl(tmp_path):
    rtl = os.path.join(ROOT, "rtl", "trim_search.sv")
    assert reset_test(str(tmp_path), reset_sources(rtl)) == 0


def test_reset_test_finds_unreset_register(tmp_path):
    with open(os.path.join(ROOT, "rtl", "trim_search.sv")) as file:
        text = file.read()
    assert text.count(SAT_RESET) == 1
    rtl = tmp_path / "trim_search.sv"
    rtl.write_text(text.replace(SAT_RESET, ""))
    assert reset_test(str(tmp_path), reset_sources(str(rtl))) > 0
