# =============================================================================
# test_model_sweeps.py  --  tests of the model sweep figures
# =============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from sourwood.model import ModelError  # noqa: E402
from sourwood.model_sweeps import (deviation_mv, gain_error_pct, held_window,  # noqa: E402
                                   level_for, range_low)


# -----------------------------------------------------------------------------
# Parameter set
# -----------------------------------------------------------------------------

def test_level_follows_the_nearer_z_level():
    # Z = 0.6 - 0.3 * 800k / R1; the two sets sit at 0.30 and 0.525 V
    assert level_for(800e3) == "800k"
    assert level_for(3.2e6) == "3200k"
    assert level_for(1.1e6) == "800k"      # Z = 0.382
    assert level_for(1.4e6) == "3200k"     # Z = 0.429


# -----------------------------------------------------------------------------
# Output errors
# -----------------------------------------------------------------------------

def test_gain_error_of_an_exact_output():
    assert gain_error_pct(0.3, 0.3) == pytest.approx(0.0)
    assert gain_error_pct(0.294, 0.3) == pytest.approx(2.0)


def test_deviation_is_signed_in_mv():
    # ideal |Vo - vcm| at 1.6 MOhm is 0.15 V
    assert deviation_mv(0.452, 0.3, 1.6e6) == pytest.approx(-2.0)
    assert deviation_mv(0.447, 0.3, 1.6e6) == pytest.approx(3.0)


# -----------------------------------------------------------------------------
# Sensor range
# -----------------------------------------------------------------------------

def test_range_ends_at_the_first_miss_below_the_reference():
    rows = [(400e3, -68.0), (475e3, -20.0), (565e3, -3.0), (672e3, 1.8), (800e3, 3.9),
            (1600e3, 4.4)]
    assert range_low(rows) == 565e3


def test_range_stops_at_the_first_miss_even_if_lower_values_meet():
    rows = [(400e3, 1.0), (475e3, -13.0), (565e3, 2.0), (800e3, 3.0)]
    assert range_low(rows) == 565e3


def test_range_refuses_a_miss_at_the_reference():
    with pytest.raises(ModelError):
        range_low([(565e3, 1.0), (800e3, 12.5)])
    with pytest.raises(ModelError):
        range_low([(1600e3, 1.0)])


# -----------------------------------------------------------------------------
# Held-code window
# -----------------------------------------------------------------------------

def test_window_to_the_nearer_interpolated_crossing():
    rows = [(10, 5.0), (25, 2.0), (40, -1.0), (55, -5.0)]
    # +4 % at 15 C, -4 % at 51.25 C; search at 27 C
    assert held_window(rows, 27) == (pytest.approx(12.0), True)


def test_window_without_a_crossing_is_the_nearer_end():
    rows = [(-20, 1.0), (27, 0.0), (85, -1.0)]
    assert held_window(rows, 27) == (47, False)


def test_window_refuses_a_search_outside_the_sweep():
    with pytest.raises(ModelError):
        held_window([(-20, 1.0), (85, -1.0)], 100)
    with pytest.raises(ModelError):
        held_window([(25, 1.0)], 25)
