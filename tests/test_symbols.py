# =============================================================================
# test_symbols.py  --  symbol pins against the subcircuits they call
# =============================================================================

import glob
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from sourwood.netlist import (pin_directions, subckt_ports, symbol_pins,  # noqa: E402
                              top_instances)

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
XSCHEMRC = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "xschem", "xschemrc")
SYMBOLS  = os.path.join(ROOT, "xschem")
CASE     = os.path.join(ROOT, "tests", "cases", "symbols.sch")

LEAF_CELLS = ["bias_mirror", "vcii", "mux", "trim_array", "comparator", "cap_x"]
DEFINITIONS = {cell: os.path.join("build", "netlist", f"{cell}.spice") for cell in LEAF_CELLS}
DEFINITIONS["channel"] = os.path.join("spice", "channel.spice")


def read(path):
    full = os.path.join(ROOT, path)
    if not os.path.isfile(full):
        pytest.fail(f"{path} is missing, run make netlist")
    with open(full) as handle:
        return handle.read()


def netlist(schematic, work, *tcl):
    """Netlist a schematic with xschem into work and return the text."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    if not os.path.isfile(XSCHEMRC):
        pytest.fail(f"no xschemrc at {XSCHEMRC}")
    os.makedirs(os.path.join(work, ".xschem"), exist_ok=True)
    environment = dict(os.environ, HOME=str(work), PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    output = os.path.join(work, os.path.splitext(os.path.basename(schematic))[0] + ".spice")

    # xschem 3.4.7 exits 10 after a complete hierarchical netlist, so the
    # netlist itself is checked in place of the exit status.
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", XSCHEMRC,
         "--tcl", "; ".join(["set undo_type memory", *tcl]), "-o", str(work), schematic],
        cwd=work, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if not os.path.isfile(output):
        pytest.fail(f"xschem wrote no netlist of {schematic}:\n{log}")
    with open(output) as handle:
        text = handle.read()
    if not text.rstrip() or text.rstrip().split()[-1] not in (".end", ".ends"):
        pytest.fail(f"netlist of {schematic} is not complete:\n{log}")
    return text


# -----------------------------------------------------------------------------
# Every symbol placed, each pin on a net named after it
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    return netlist(CASE, tmp_path_factory.mktemp("symbols"), f"append XSCHEM_LIBRARY_PATH :{SYMBOLS}")


def test_every_symbol_has_a_definition():
    symbols = {os.path.basename(path)[:-len(".sym")]
               for path in glob.glob(os.path.join(SYMBOLS, "*.sym"))}
    assert symbols == set(DEFINITIONS)


def test_instance_nodes_follow_subckt_ports(placed):
    instances = top_instances(placed)
    assert set(instances) == {f"x{cell}" for cell in DEFINITIONS}
    for cell, path in DEFINITIONS.items():
        nodes, subckt = instances[f"x{cell}"]
        assert subckt == cell
        expected = [f"{cell}_{port}" for port in subckt_ports(read(path), cell)]
        assert nodes == expected, f"x{cell} against {path}"


def test_channel_symbol_includes_channel_spice(placed):
    include = ".include " + os.path.join(ROOT, "spice", "channel.spice")
    assert include in placed.splitlines()


# -----------------------------------------------------------------------------
# Leaf netlists against the schematics alone
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", LEAF_CELLS)
def test_cell_ports_follow_schematic(tmp_path, cell):
    # A symbol beside the schematic sets the port order of the cell's .subckt
    # line, so the cell is netlisted both with its symbol and from a copy
    # without it.
    with_symbol = netlist(os.path.join(SYMBOLS, f"{cell}.sch"), tmp_path / "with_symbol",
                          "set top_is_subckt 1")
    copy = tmp_path / "alone" / f"{cell}.sch"
    copy.parent.mkdir()
    shutil.copy(os.path.join(SYMBOLS, f"{cell}.sch"), copy)
    alone = netlist(str(copy), copy.parent, "set top_is_subckt 1")

    ports = subckt_ports(alone, cell)
    assert subckt_ports(with_symbol, cell) == ports
    assert subckt_ports(read(DEFINITIONS[cell]), cell) == ports


@pytest.mark.parametrize("cell", LEAF_CELLS)
def test_symbol_pin_directions(cell):
    with open(os.path.join(SYMBOLS, f"{cell}.sym")) as handle:
        pins = symbol_pins(handle.read())
    directions = pin_directions(read(DEFINITIONS[cell]), cell)
    assert dict(pins) == directions
