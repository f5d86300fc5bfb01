# =============================================================================
# test_measure.py  --  tests of the measurement functions and post scripts
# =============================================================================

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

# Import the package from this work tree, whichever folder pytest starts in
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from sourwood.measure import (WrdataError, loop_gain_tian, phase_margin,  # noqa: E402
                              read_wrdata, thd_db)

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def run_module(module, *args, env=None):
    full_env = dict(os.environ, PYTHONPATH=ROOT)
    full_env.pop("SIGNOFF_DIR", None)
    full_env.update(env or {})
    return subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT, env=full_env,
                          capture_output=True, text=True)


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


# -----------------------------------------------------------------------------
# wrdata reader
# -----------------------------------------------------------------------------

# RC low-pass with its pole at 1 kHz, written by wrdata_formats.sp
AC_FREQ = [100, 316.227766, 1e3, 3162.27766, 1e4]


@pytest.mark.parametrize("name", ["ac_default.txt", "ac_named.txt", "ac_named_single.txt"])
def test_reader_complex_layouts(name):
    freq, (out, vin) = read_wrdata(case(name), 2, complex_values=True)
    assert freq == pytest.approx(AC_FREQ)
    assert out[2] == pytest.approx(0.5 - 0.5j, abs=1e-6)
    assert out[0] == pytest.approx(1 / (1 + 0.1j), abs=1e-6)
    assert np.all(vin == 1)


def test_reader_real_layout():
    t, (out, vin) = read_wrdata(case("tran_default.txt"), 2)
    assert t[0] == 0 and t[-1] == pytest.approx(1e-3)
    assert np.all(np.diff(t) > 0)
    assert vin == pytest.approx(np.sin(2 * np.pi * 1e3 * t), abs=1e-6)
    assert np.all(np.abs(out) < 1)


def test_reader_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", 1)


def test_reader_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(WrdataError, match="no data"):
        read_wrdata(path, 1)


def test_reader_header_only(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time  v(out)\n")
    with pytest.raises(WrdataError, match="no data"):
        read_wrdata(path, 1)


def edited_case(tmp_path, line_number, new_line):
    lines = open(case("tran_default.txt")).read().splitlines()
    lines[line_number] = new_line
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("row, text, message", [
    (5, " 1.0e-4  2.0e-4  1.0e-4", ":6: 3 columns"),
    (7, " 1.0e-4  2.0e-4  1.0e-4  0.5v", ":8: non-numeric"),
    (3, " 1.0e-4  nan  1.0e-4  0.5", ":4: value is not finite"),
    (10, "", "blank line"),
])
def test_reader_garbled_line(tmp_path, row, text, message):
    path = edited_case(tmp_path, row, text)
    with pytest.raises(WrdataError, match=message):
        read_wrdata(path, 2)


def test_reader_wrong_count():
    with pytest.raises(WrdataError, match="holds 2 vectors"):
        read_wrdata(case("tran_default.txt"), 3)
    with pytest.raises(WrdataError, match="columns"):
        read_wrdata(case("tran_default.txt"), 2, complex_values=True)


def test_reader_different_scales(tmp_path):
    path = edited_case(tmp_path, 4, " 1.0e-4  2.0e-4  1.1e-4  0.5")
    with pytest.raises(WrdataError, match="different scales"):
        read_wrdata(path, 2)


# -----------------------------------------------------------------------------
# THD
# -----------------------------------------------------------------------------

def tone(harmonics_db, f0=1e3, periods=5.37, seed=1):
    """Tone of 0.1 V with an offset, on a jittered time grid of 1000 points per period."""
    rng = np.random.default_rng(seed)
    step = 1 / f0 / 1000
    t = np.arange(int(periods * 1000)) * step
    t[1:-1] += rng.uniform(-0.3, 0.3, t.size - 2) * step
    v = 0.15 + 0.1 * np.sin(2 * np.pi * f0 * t)
    for order, level_db in harmonics_db.items():
        v += 0.1 * 10 ** (level_db / 20) * np.sin(2 * np.pi * order * f0 * t + 0.7 * order)
    return t, v


def test_thd_two_harmonics():
    t, v = tone({2: -40, 3: -50})
    assert thd_db(t, v, 1e3) == pytest.approx(10 * math.log10(1e-4 + 1e-5), abs=0.01)


def test_thd_single_harmonic_is_amplitude_ratio():
    t, v = tone({2: -40})
    assert thd_db(t, v, 1e3) == pytest.approx(-40, abs=0.01)


def test_thd_harmonic_limit():
    t, v = tone({2: -40, 3: -50, 7: -45})
    assert thd_db(t, v, 1e3, harmonics=5) == pytest.approx(-39.586, abs=0.01)
    expected = 10 * math.log10(1e-4 + 1e-5 + 10 ** -4.5)
    assert thd_db(t, v, 1e3, harmonics=7) == pytest.approx(expected, abs=0.01)


def test_thd_coarse_step_refused():
    t = np.linspace(0, 5e-3, 500)
    v = np.sin(2 * np.pi * 1e3 * t)
    with pytest.raises(ValueError, match="period/200"):
        thd_db(t, v, 1e3)


def test_thd_short_record_refused():
    t, v = tone({2: -40}, periods=0.8)
    with pytest.raises(ValueError, match="shorter than one period"):
        thd_db(t, v, 1e3)


# -----------------------------------------------------------------------------
# Loop gain and phase margin
# -----------------------------------------------------------------------------

# Two-pole loop with a known crossover
T0, F1, F2 = 1000.0, 1e3, 1e6


def two_pole(freq):
    s = 1j * np.asarray(freq)
    return T0 / ((1 + s / F1) * (1 + s / F2))


def two_pole_margin():
    # |T| = 1 gives a quadratic in w^2 (frequencies in Hz throughout)
    qa, qb, qc = 1 / (F1 * F2) ** 2, 1 / F1 ** 2 + 1 / F2 ** 2, 1 - T0 ** 2
    fc = math.sqrt((-qb + math.sqrt(qb ** 2 - 4 * qa * qc)) / (2 * qa))
    return 180 - math.degrees(math.atan(fc / F1) + math.atan(fc / F2)), fc


def probe_runs(gain, z_out, z_in):
    """a, b, c, d of a driver E = -gain * v(y) behind z_out, loaded by z_in at y.

    Solved by hand for vi y x (ac 1 in the voltage run) and ii x 0 (ac 1 in
    the current run). The true loop gain is gain * z_in / (z_in + z_out).
    """
    k = z_out / z_in
    den = 1 + gain + k
    return -(gain + k) / den, -1 / (z_in * den), -z_out / den, k / den


def test_two_pole_margin_is_known():
    margin, fc = two_pole_margin()
    assert fc == pytest.approx(786.15e3, rel=1e-4)
    assert margin == pytest.approx(51.900, abs=1e-3)


def test_tian_resistive_probe():
    freq = np.logspace(1, 8, 701)
    z_out, z_in = 10e3, 40e3
    gain = two_pole(freq) * (1 + z_out / z_in)
    T = loop_gain_tian(*probe_runs(gain, z_out, z_in))
    assert np.allclose(T, two_pole(freq), rtol=1e-10)


def test_tian_capacitive_load():
    freq = np.logspace(1, 8, 701)
    s = 2j * np.pi * freq
    z_out = 10e3
    z_in = 1 / (1 / 40e3 + s * 2e-12)
    gain = two_pole(freq)
    T = loop_gain_tian(*probe_runs(gain, z_out, z_in))
    assert np.allclose(T, gain * z_in / (z_in + z_out), rtol=1e-10)


def test_phase_margin_two_pole():
    freq = np.logspace(1, 8, 1401)
    margin, fc = phase_margin(freq, two_pole(freq))
    expected_margin, expected_fc = two_pole_margin()
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert fc == pytest.approx(expected_fc, rel=1e-3)


def test_phase_margin_from_ngspice_probe():
    freq, runs = read_wrdata(case("tian_twostage.txt"), 4, complex_values=True)
    s = 2j * np.pi * freq
    z1 = 1 / (1 / 10e6 + s * 100e-12)
    z_ground = 1 / (1 / 1e6 + s * 0.5e-12)
    z_x = 1 / (1 / 1e6 + s * 0.1e-12 + 1 / (1e6 + z_ground))
    expected = 10e-6 * z1 * 100e-6 * z_x * z_ground / (1e6 + z_ground)
    T = loop_gain_tian(*runs)
    assert np.allclose(T, expected, rtol=1e-4)

    dense = np.logspace(1, 8, 7001)
    s = 2j * np.pi * dense
    z1 = 1 / (1 / 10e6 + s * 100e-12)
    z_ground = 1 / (1 / 1e6 + s * 0.5e-12)
    z_x = 1 / (1 / 1e6 + s * 0.1e-12 + 1 / (1e6 + z_ground))
    dense_T = 10e-6 * z1 * 100e-6 * z_x * z_ground / (1e6 + z_ground)
    margin, fc = phase_margin(freq, T)
    expected_margin, expected_fc = phase_margin(dense, dense_T)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert fc == pytest.approx(expected_fc, rel=5e-3)


def shaped_loop(first_phase, last_phase):
    """|T| crosses 1 falling near 46 Hz, rising near 3 kHz and falling near 30 kHz."""
    freq = np.logspace(0, 5, 5001)
    log_f = np.log10(freq)
    magnitude = 10 ** np.interp(log_f, [0, 1, 2, 3, 4, 5], [2, 1, -0.5, 0.5, -1, -2])
    phase = np.interp(log_f, [0, 1.5, 2.5, 3, 5], [0, first_phase, first_phase, last_phase, last_phase])
    return freq, magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, last", [(-100, -150), (-150, -100)])
def test_phase_margin_takes_smallest_crossing(first, last):
    freq, T = shaped_loop(first, last)
    margin, fc = phase_margin(freq, T)
    assert margin == pytest.approx(180 + min(first, last), abs=1e-6)
    worst_fc = 10 ** (1 + 1 / 1.5) if first < last else 10 ** (3 + 1 / 3)
    assert fc == pytest.approx(worst_fc, rel=1e-3)


@pytest.mark.parametrize("late_phase", [-140, 220])
def test_phase_margin_loop_starting_below_unity(late_phase):
    freq = np.logspace(0, 5, 5001)
    log_f = np.log10(freq)
    magnitude = 10 ** np.interp(log_f, [0, 2, 4, 5], [-1, 0.5, -1, -2])
    phase = np.interp(log_f, [0, 1.5, 2.3, 5], [10, 90, late_phase, late_phase])
    margin, fc = phase_margin(freq, magnitude * np.exp(1j * np.radians(phase)))
    assert margin == pytest.approx(40, abs=1e-6)
    assert fc == pytest.approx(10 ** (2 + 2 / 3), rel=1e-3)


def test_phase_margin_negative_loop_refused():
    freq = np.logspace(1, 8, 701)
    with pytest.raises(ValueError, match="probe orientation"):
        phase_margin(freq, -two_pole(freq))


def test_phase_margin_no_crossing():
    freq = np.logspace(1, 4, 301)
    with pytest.raises(ValueError, match="never crosses 1"):
        phase_margin(freq, two_pole(freq))
    with pytest.raises(ValueError, match="never crosses 1"):
        phase_margin(freq, 0.5 * np.ones_like(freq))


# -----------------------------------------------------------------------------
# Post scripts
# -----------------------------------------------------------------------------

def write_tone(path, harmonics_db):
    t, v = tone(harmonics_db)
    np.savetxt(path, np.column_stack([t, v]), fmt="% .10e")


def test_thd_script(tmp_path):
    path = tmp_path / "thd.txt"
    write_tone(path, {2: -40, 3: -50})
    result = run_module("sourwood.thd", str(path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["thd_db"] == pytest.approx(-39.586, abs=0.01)


def test_thd_script_bad_inputs(tmp_path):
    assert run_module("sourwood.thd", str(tmp_path / "absent.txt")).returncode == 1
    path = tmp_path / "garbled.txt"
    write_tone(path, {2: -40})
    lines = path.read_text().splitlines()
    lines[100] = "garbled"
    path.write_text("\n".join(lines))
    result = run_module("sourwood.thd", str(path))
    assert result.returncode == 1 and result.stdout == ""


def test_loop_script_names_and_signoff_dir(tmp_path):
    for name in ("loop_xz.txt", "loop_yx.txt"):
        shutil.copy(case("tian_twostage.txt"), tmp_path / name)
    result = run_module("sourwood.loop", "loop_xz.txt", "loop_yx.txt",
                        env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"pm_xz_deg", "fc_xz_mhz", "pm_yx_deg", "fc_yx_mhz"}
    assert values["pm_xz_deg"] == pytest.approx(42.0, abs=0.5)
    assert values["fc_xz_mhz"] == pytest.approx(0.396, rel=0.01)


def test_loop_script_bad_inputs(tmp_path):
    shutil.copy(case("tian_twostage.txt"), tmp_path / "loop_xz.txt")
    result = run_module("sourwood.loop", str(tmp_path / "loop_xz.txt"),
                        str(tmp_path / "loop_yx.txt"))
    assert result.returncode == 1 and result.stdout == ""
    result = run_module("sourwood.loop", case("tran_default.txt"))
    assert result.returncode == 1
