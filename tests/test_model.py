# =============================================================================
# test_model.py  --  tests of the VCII model parameter extraction
# =============================================================================

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from sourwood.measure import read_wrdata  # noqa: E402
from sourwood.model import (C_LOAD, I_KNEE, R_LOAD, ModelError,  # noqa: E402
                            compliance_fit, model_subckt, parameters, pole_error_pct, pole_hz, printed,
                            replace_subckt, roll_off, series_fit, shunt_fit, terminal_responses,
                            trim_block, value_at)

FREQ = np.logspace(0, 6, 121)
S = 2j * math.pi * FREQ
R_FORCE = 1e3

KNOWN = {
    "alpha": 0.97, "beta": 0.94, "r_y": 7.5e3, "L_y": 0.04, "r_x": 150e6, "C_x": 70e-15,
    "r_z": 4.8e3, "L_z": 0.12, "x_low": 0.13, "v_knee": 0.035, "tz_alpha": 0.0,
    "t1_alpha": 0.9e-6, "t2_alpha": 2.3e-6, "tz_beta": 0.8e-6, "t1_beta": 2.5e-6, "t2_beta": 0.0,
}
V_OP = 0.3
SWEEP = np.arange(0, 1.2001, 0.002)


def tail(p, v):
    return I_KNEE * np.exp((p["x_low"] - v) / p["v_knee"])


def range_run(p):
    """DC sweep of X on a model VCII: current into X, its sink short by the tail."""
    i_x = (SWEEP - 0.6) / p["r_x"] - tail(p, SWEEP)
    return SWEEP, [SWEEP, p["alpha"] * SWEEP, -i_x]


def transfer(gain, tz, t1, t2, s=S):
    return gain * (1 + s * tz) / (1 + s * t1 + (s * t2) ** 2)


def probe_runs(p, s=S):
    """The three runs of benches/model_vcii.sp on a VCII that follows the model exactly."""
    z_y = p["r_y"] + s * p["L_y"]
    y_x = 1 / p["r_x"] + tail(p, V_OP) / p["v_knee"] + s * p["C_x"]
    z_z = p["r_z"] + s * p["L_z"]
    alpha = transfer(p["alpha"], p["tz_alpha"], p["t1_alpha"], p["t2_alpha"], s)
    beta = transfer(p["beta"], p["tz_beta"], p["t1_beta"], p["t2_beta"], s)
    y_load = 1 / R_LOAD + s * C_LOAD

    # unit current into Y, X held through R_FORCE
    v_x1 = -R_FORCE * beta / (1 + R_FORCE * y_x)
    i_force1 = -(beta + y_x * v_x1)
    y_run = (FREQ, [z_y, i_force1, v_x1])

    # unit voltage behind R_FORCE at X
    v_x2 = 1 / (1 + R_FORCE * y_x)
    v_z2 = alpha * v_x2 / (1 + z_z * y_load)
    x_run = (FREQ, [v_x2, v_z2, -y_x * v_x2])

    # unit current into Z
    v_z3 = z_z / (1 + z_z * y_load)
    z_run = (FREQ, [v_z3, np.zeros_like(v_z3)])
    return y_run, x_run, z_run


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

def test_value_at_interpolates_in_log_frequency():
    freq = np.array([1e3, 1e4])
    assert value_at(freq, np.array([1 + 1j, 3 + 5j]), math.sqrt(1e7)) == pytest.approx(2 + 3j)


def test_value_at_refuses_outside_or_unsorted():
    with pytest.raises(ModelError):
        value_at(np.array([1e3, 1e4]), np.array([1, 2]), 2e4)
    with pytest.raises(ModelError):
        value_at(np.array([1e4, 1e3]), np.array([1, 2]), 5e3)


def test_series_fit_gives_r_and_l():
    r, inductance = series_fit(FREQ, 8e3 + S * 0.04)
    assert r == pytest.approx(8e3, rel=1e-9)
    assert inductance == pytest.approx(0.04, rel=1e-6)


def test_shunt_fit_gives_r_and_c():
    r, capacitance = shunt_fit(FREQ, 1 / 150e6 + S * 70e-15)
    assert r == pytest.approx(150e6, rel=1e-9)
    assert capacitance == pytest.approx(70e-15, rel=1e-6)


def test_shunt_fit_refuses_negative_conductance():
    with pytest.raises(ModelError):
        shunt_fit(FREQ, -1 / 150e6 + S * 70e-15)


def test_roll_off_of_a_peaking_transfer():
    tz, t1, t2 = roll_off(FREQ, transfer(0.99, 0.0, 0.9e-6, 2.3e-6))
    assert (tz, t1, t2) == pytest.approx((0.0, 0.9e-6, 2.3e-6), rel=0.01, abs=1e-12)


def test_roll_off_of_a_transfer_with_a_zero():
    tz, t1, t2 = roll_off(FREQ, transfer(0.99, 0.8e-6, 2.5e-6, 0.0))
    assert (tz, t1, t2) == pytest.approx((0.8e-6, 2.5e-6, 0.0), rel=0.01, abs=1e-12)


def test_roll_off_refuses_a_lead():
    with pytest.raises(ModelError):
        roll_off(FREQ, 1 + S * 1e-6)


def test_parameters_recover_a_known_vcii():
    # The roll-off is read against F_LOW, not DC, which costs under 1 %.
    found = parameters(*probe_runs(KNOWN), range_run(KNOWN), V_OP)
    assert set(found) == set(KNOWN)
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=0.01, abs=1e-12), name


def test_parameters_take_alpha_behind_the_load():
    # Without the de-embedding, alpha would read r_load/(r_load + r_z) low.
    heavy = dict(KNOWN, r_z=80e3)
    found = parameters(*probe_runs(heavy), range_run(heavy), V_OP)
    assert found["alpha"] == pytest.approx(0.97, rel=1e-6)


def test_parameters_refuse_mismatched_runs():
    y_run, x_run, z_run = probe_runs(KNOWN)
    with pytest.raises(ModelError):
        terminal_responses(y_run, (x_run[0][:-1], [v[:-1] for v in x_run[1]]), z_run)


def test_compliance_fit_gives_level_knee_and_r_x():
    total = 1 / KNOWN["r_x"] + tail(KNOWN, V_OP) / KNOWN["v_knee"]
    sweep, (_, _, i_force) = range_run(KNOWN)
    x_low, v_knee, r_x = compliance_fit(sweep, -i_force, V_OP, 1 / total)
    assert x_low == pytest.approx(0.13, abs=1e-3)
    assert v_knee == pytest.approx(0.035, rel=0.01)
    assert r_x == pytest.approx(150e6, rel=0.01)


def test_compliance_fit_refuses_a_sweep_without_a_knee():
    sweep = np.arange(0, 1.2001, 0.002)
    with pytest.raises(ModelError):
        compliance_fit(sweep, (sweep - 0.6) / 150e6, V_OP, 150e6)
    with pytest.raises(ModelError):
        compliance_fit(sweep[::-1], (sweep - 0.6) / 150e6, V_OP, 150e6)


# -----------------------------------------------------------------------------
# Pole
# -----------------------------------------------------------------------------

def test_pole_of_a_first_order_response():
    # -3 dB, as the pole bench reads it, lies at 0.9977 of a first-order pole
    freq = np.logspace(2, 6, 401)
    edge = math.sqrt(10 ** 0.3 - 1)
    assert pole_hz(freq, 0.3 / (1 + 1j * freq / 10e3)) == pytest.approx(10e3 * edge, rel=1e-4)
    assert pole_hz(freq, 0.3 / (1 + 1j * freq / 20e3)) == pytest.approx(20e3 * edge, rel=1e-4)


def test_pole_refuses_a_flat_response():
    with pytest.raises(ModelError):
        pole_hz(np.logspace(2, 6, 161), np.ones(161))


def test_pole_error_is_signed():
    assert pole_error_pct(10.5, 10.0) == pytest.approx(5.0)
    assert pole_error_pct(10.0, 10.5) == pytest.approx(-4.7619, rel=1e-4)


# -----------------------------------------------------------------------------
# Netlists and logs
# -----------------------------------------------------------------------------

NETLIST = """* cells
.subckt bias_mirror vdd vss ibias vpb vgp
r0 ibias vss 1
.ends
.subckt vcii vdd vss y ys x z zs vcm vpb vgp
r1 y x 1
.ends vcii
.subckt vcii_b a b
r2 a b 1
.ends
"""


def test_replace_subckt_swaps_one_definition():
    text = replace_subckt(NETLIST, "vcii", ".subckt vcii a\nrnew a 0 1\n.ends vcii")
    assert "r1 y x 1" not in text
    assert "rnew a 0 1" in text
    assert "r0 ibias vss 1" in text and "r2 a b 1" in text


def test_replace_subckt_refuses_missing_or_open():
    with pytest.raises(ModelError):
        replace_subckt(NETLIST, "nokit_cell", "")
    with pytest.raises(ModelError):
        replace_subckt(".subckt vcii a\nr1 a 0 1\n", "vcii", "")
    with pytest.raises(ModelError):
        replace_subckt(NETLIST + NETLIST, "vcii", "")


def test_printed_reads_one_value():
    assert printed("x\ncode = 11\nhalf_inserted = 1\n", "code") == 11
    with pytest.raises(ModelError):
        printed("code = eleven\n", "code")
    with pytest.raises(ModelError):
        printed("half_inserted = 1\n", "code")
    with pytest.raises(ModelError):
        printed("code = 11\ncode = 12\n", "code")


def test_trim_block_sets_each_bit():
    block = trim_block(11, 1)
    for bit, high in enumerate([1, 1, 0, 1, 0]):
        assert f"alter vt{bit} dc = {'$&vdd_level' if high else '0'}" in block
    assert "alter vhalf dc = $&vdd_level" in block
    assert "alter vsel dc = 0" in block
    with pytest.raises(ModelError):
        trim_block(32, 0)


# -----------------------------------------------------------------------------
# Compiled model in ngspice
# -----------------------------------------------------------------------------

def test_compiled_model_returns_its_own_parameters(tmp_path):
    """The probe bench on the compiled model gives back the parameters it was given."""
    osdi = os.path.join(ROOT, "build", "model", "vcii.osdi")
    assert os.path.exists(osdi), "build/model/vcii.osdi is missing; run make model"
    assert shutil.which("ngspice"), "ngspice is missing"
    bias = ".subckt bias_mirror vdd vss ibias vpb vgp\nrb ibias vss 1meg\n.ends bias_mirror\n"
    netlist = tmp_path / "cells.spice"
    netlist.write_text(bias + model_subckt(KNOWN, osdi) + "\n")
    with open(os.path.join(ROOT, "benches", "model_vcii.sp")) as file:
        title, _, body = file.read().partition("\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"{title}\n.param vdd=1.2\n.include {netlist}\n{body}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    sweep = read_wrdata(tmp_path / "model_range", 3)
    for point, level in (("800k", 0.3), ("3200k", 0.525)):
        runs = [read_wrdata(tmp_path / f"model_{probe}_{point}", count, complex_values=True)
                for probe, count in (("y", 3), ("x", 3), ("z", 2))]
        found = parameters(*runs, sweep, level)
        for name, value in KNOWN.items():
            assert found[name] == pytest.approx(value, rel=0.01, abs=1e-12), (point, name)
