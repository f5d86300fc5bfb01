# =============================================================================
# test_rule_check.py  --  LU.b and wide-metal spacing on small GDS files
# =============================================================================

import os
import random
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "rule_check.py")

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
METAL1_PIN  = (8, 2)
METAL2      = (10, 0)
PSD         = (14, 0)
METAL3      = (30, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL1   = (126, 0)
TOPMETAL2   = (134, 0)

# Substrate tie of 1 um square at the origin, and a lone Metal1 square, so
# that every case has the layers of both rules
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]
PAD = [(METAL1, (-10, -10, -9, -9))]


def write_gds(path, shapes, cells=("TOP",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *args):
    return subprocess.run([sys.executable, SCRIPT, str(path), *args], capture_output=True, text=True)


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines() if " = " in line)
    return {name: int(value) for name, value in pairs}


def check(tmp_path, shapes, lu_b, wide):
    result = run(write_gds(tmp_path / "case.gds", shapes))
    output = result.stdout + result.stderr
    assert figures(result.stdout) == {"lu_b_violations": lu_b,
                                      "wide_metal_spacing_violations": wide}, output
    assert result.returncode == (1 if lu_b or wide else 0), output
    return result.stdout


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------

# N+ Activ from x = 2 um, beside the tie, to the given far end
def n_plus_strip(far_end):
    return [(ACTIV, (2, 0, far_end, 1))]


# N+ Activ 1 um square at 30 um, well clear of the tie
FAR_N_PLUS = [(ACTIV, (30, 0, 31, 1))]


@pytest.mark.parametrize("shapes, count", [
    (n_plus_strip(20.9), 0),
    (n_plus_strip(21.1), 1),
    ([(ACTIV, (14.5, 14.5, 15, 15))], 0),
    ([(ACTIV, (16, 16, 17, 17))], 1),
    (FAR_N_PLUS + [(NWELL, (29, -1, 32, 2))], 0),
    (FAR_N_PLUS + [(PSD, (29.8, -0.2, 31.2, 1.2))], 0),
    (FAR_N_PLUS + [(NSD_BLOCK, (29.8, -0.2, 31.2, 1.2))], 0),
    (FAR_N_PLUS + [(PWELL_BLOCK, (29, -1, 32, 2))], 0),
    (FAR_N_PLUS + [(ACTIV, (28, 0, 29, 1)), (PSD, (27.8, -0.2, 29.2, 1.2)), (NWELL, (27, -1, 29.5, 2))], 1),
    (FAR_N_PLUS + [(ACTIV, (28, 0, 29, 1)), (PSD, (27.8, -0.2, 29.2, 1.2))], 0),
], ids=["strip_19.9", "strip_20.1", "diagonal_19.8", "diagonal_21.2", "in_nwell", "under_psd",
        "under_nsd_block", "under_pwell_block", "p_plus_in_nwell_is_no_tie", "second_tie"])
def test_lu_b(tmp_path, shapes, count):
    stdout = check(tmp_path, TIE + PAD + shapes, count, 0)
    assert stdout.count("LU.b") == count


def test_lu_b_reports_distance(tmp_path):
    stdout = check(tmp_path, TIE + PAD + n_plus_strip(21.1), 1, 0)
    assert "farthest corner 20.100 um" in stdout


def test_lu_b_without_any_tie(tmp_path):
    stdout = check(tmp_path, PAD + n_plus_strip(5), 1, 0)
    assert "no substrate tie" in stdout


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------

# Wide line and a neighbor of the given run, 5 um clear of the tie
def line_pair(layer, wide_width, gap, neighbor_width, run):
    left = 5 + wide_width + gap
    return [(layer, (5, 0, 5 + wide_width, run + 2)),
            (layer, (left, 1, left + neighbor_width, 1 + run))]


@pytest.mark.parametrize("layer, wide_width, gap, neighbor_width, run, rule", [
    (METAL1,    0.5,   0.225, 0.2,  5,    None),
    (METAL1,    0.5,   0.215, 0.2,  5,    "M1.e"),
    (METAL1,    0.5,   0.215, 0.5,  5,    "M1.e"),
    (METAL1,    0.30,  0.2,   0.2,  5,    None),
    (METAL1,    0.31,  0.2,   0.2,  5,    "M1.e"),
    (METAL1,    0.5,   0.2,   0.2,  1.0,  None),
    (METAL1,    0.5,   0.2,   0.2,  1.05, "M1.e"),
    (METAL1_PIN, 0.5,  0.2,   0.2,  5,    None),
    (METAL2,    0.5,   0.245, 0.2,  5,    None),
    (METAL2,    0.5,   0.235, 0.2,  5,    "Mn.e"),
    (METAL2,    0.35,  0.21,  0.2,  5,    None),
    (METAL2,    0.40,  0.21,  0.2,  5,    "Mn.e"),
    (METAL3,    0.5,   0.235, 0.2,  5,    "Mn.e"),
    (METAL4,    0.5,   0.235, 0.2,  5,    "Mn.e"),
    (METAL5,    0.5,   0.235, 0.2,  5,    "Mn.e"),
    (TOPMETAL1, 0.5,   0.215, 0.2,  5,    None),
    (METAL1,    12,    0.61,  0.2,  12,   None),
    (METAL1,    12,    0.59,  0.2,  12,   "M1.f"),
    (METAL1,    12,    0.4,   0.2,  9.9,  None),
    (METAL1,    12,    0.4,   0.2,  10.1, "M1.f"),
    (METAL1,    10.0,  0.4,   0.2,  12,   None),
    (METAL1,    10.05, 0.4,   0.2,  12,   "M1.f"),
    (METAL3,    12,    0.61,  0.2,  12,   None),
    (METAL3,    12,    0.59,  0.2,  12,   "Mn.f"),
    (TOPMETAL2, 6,     5.1,   2,    60,   None),
    (TOPMETAL2, 6,     4.9,   2,    60,   "TM2.bR"),
    (TOPMETAL2, 6,     4.9,   2,    49,   None),
    (TOPMETAL2, 5.0,   4.9,   2,    60,   None),
], ids=["m1_gap_0.225", "m1_gap_0.215", "m1_both_wide", "m1_width_0.30", "m1_width_0.31",
        "m1_run_1.0", "m1_run_1.05", "m1_pin_layer", "m2_gap_0.245", "m2_gap_0.235",
        "m2_width_0.35", "m2_width_0.40", "m3_gap_0.235", "m4_gap_0.235", "m5_gap_0.235",
        "topmetal1", "m1_long_0.61", "m1_long_0.59", "m1_long_run_9.9", "m1_long_run_10.1",
        "m1_long_width_10.0", "m1_long_width_10.05", "m3_long_0.61", "m3_long_0.59",
        "tm2_gap_5.1", "tm2_gap_4.9", "tm2_run_49", "tm2_width_5.0"])
def test_wide_spacing(tmp_path, layer, wide_width, gap, neighbor_width, run, rule):
    shapes = TIE + PAD + line_pair(layer, wide_width, gap, neighbor_width, run)
    stdout = check(tmp_path, shapes, 0, 1 if rule else 0)
    if rule:
        assert stdout.startswith(rule + " ")
        assert f"space {gap:.3f} um" in stdout


def test_wide_spacing_not_through_other_metal(tmp_path):
    lines = [(METAL1, (5, 0, 17, 12)), (METAL1, (17.18, 0, 17.34, 12)), (METAL1, (17.52, 0, 17.7, 12))]
    stdout = check(tmp_path, TIE + lines, 0, 2)
    assert "M1.e" in stdout and "M1.f" in stdout
    assert "space 0.520" not in stdout


def test_wide_spacing_past_short_stub(tmp_path):
    lines = [(METAL1, (5, 0, 17, 12)), (METAL1, (17.2, 5, 17.36, 5.5)), (METAL1, (17.5, 0, 17.7, 12))]
    stdout = check(tmp_path, TIE + lines, 0, 1)
    assert stdout.startswith("M1.f ")


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def assert_fails(result):
    assert result.returncode == 2, result.stdout + result.stderr
    assert "violations" not in result.stdout
    assert "error" in result.stderr


def test_missing_file(tmp_path):
    assert_fails(run(tmp_path / "absent.gds"))


@pytest.mark.parametrize("content", [b"", b"not a GDS file\n",
                                     bytes(random.Random(7).randrange(256) for _ in range(512))],
                         ids=["empty", "text", "noise"])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    assert_fails(run(path))


def test_truncated_file(tmp_path):
    path = write_gds(tmp_path / "case.gds", TIE + PAD)
    path.write_bytes(path.read_bytes()[:60])
    assert_fails(run(path))


def test_missing_top_cell(tmp_path):
    assert_fails(run(write_gds(tmp_path / "case.gds", TIE + PAD), "--top", "vcii"))


def test_several_top_cells(tmp_path):
    assert_fails(run(write_gds(tmp_path / "case.gds", TIE + PAD, cells=("vcii", "bias_mirror"))))


def test_named_top_cell(tmp_path):
    path = write_gds(tmp_path / "case.gds", TIE + PAD, cells=("vcii", "bias_mirror"))
    assert run(path, "--top", "vcii").returncode == 0


def test_no_activ(tmp_path):
    assert_fails(run(write_gds(tmp_path / "case.gds", PAD)))


def test_no_metal(tmp_path):
    assert_fails(run(write_gds(tmp_path / "case.gds", TIE)))
