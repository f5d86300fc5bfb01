# =============================================================================
# test_netlist.py  --  tests of the netlist and symbol readers
# =============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from sourwood.netlist import (NetlistError, pin_directions, subckt_ports,  # noqa: E402
                              symbol_pins, top_instances)

NETLIST = """* two cells and a top
.subckt amp vdd vss inp
+ inn out gain=2
*.PININFO vdd:B vss:B inp:I inn:I out:O
x1 inp inn mid amp_stage
.ends amp
.subckt amp_stage a b c
r1 a c 1k
.ends
XTOP n1 n2
* a comment between an instance and its continuation
+ n3 n4 n5 amp gain=4
x2 a b c amp_stage
.control
x3 = 1
.endc
.end
"""

SYMBOL = """v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=inp dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=out }
T {inp} -35 0 0 0 0.2 0.2 {}
"""


# -----------------------------------------------------------------------------
# Subcircuit ports
# -----------------------------------------------------------------------------

def test_ports_across_a_continuation_stop_at_parameters():
    assert subckt_ports(NETLIST, "amp") == ["vdd", "vss", "inp", "inn", "out"]
    assert subckt_ports(NETLIST, "AMP_STAGE") == ["a", "b", "c"]


def test_missing_subckt_fails():
    with pytest.raises(NetlistError):
        subckt_ports(NETLIST, "channel")


def test_subckt_defined_twice_fails():
    with pytest.raises(NetlistError):
        subckt_ports(NETLIST + ".subckt amp a b\n.ends\n", "amp")


def test_continuation_first_fails():
    with pytest.raises(NetlistError):
        subckt_ports("+ a b\n.subckt amp a\n.ends\n", "amp")


# -----------------------------------------------------------------------------
# Top-level instances
# -----------------------------------------------------------------------------

def test_instances_outside_subckts_only():
    assert top_instances(NETLIST) == {
        "xtop": (["n1", "n2", "n3", "n4", "n5"], "amp"),
        "x2": (["a", "b", "c"], "amp_stage"),
    }


def test_unclosed_subckt_fails():
    with pytest.raises(NetlistError):
        top_instances(".subckt amp a b\nr1 a b 1k\nx1 a b amp\n")


def test_stray_ends_fails():
    with pytest.raises(NetlistError):
        top_instances("x1 a b amp\n.ends\n")


def test_instance_without_nodes_fails():
    with pytest.raises(NetlistError):
        top_instances("x1 amp\n")


def test_instance_twice_fails():
    with pytest.raises(NetlistError):
        top_instances("x1 a b amp\nx1 c d amp\n")


# -----------------------------------------------------------------------------
# Pin directions and symbol pins
# -----------------------------------------------------------------------------

def test_pininfo_directions():
    assert pin_directions(NETLIST, "amp") == {
        "vdd": "inout", "vss": "inout", "inp": "in", "inn": "in", "out": "out"}


def test_missing_pininfo_fails():
    with pytest.raises(NetlistError):
        pin_directions(NETLIST, "amp_stage")


def test_garbled_pininfo_fails():
    with pytest.raises(NetlistError):
        pin_directions(".subckt amp a b\n*.PININFO a:B b:Q\n.ends\n", "amp")


def test_symbol_pins_in_file_order():
    assert symbol_pins(SYMBOL) == [("inp", "in"), ("out", "out")]


def test_symbol_pin_without_dir_fails():
    with pytest.raises(NetlistError):
        symbol_pins(SYMBOL.replace(" dir=in", ""))


def test_symbol_without_pins_fails():
    with pytest.raises(NetlistError):
        symbol_pins("v {xschem version=3.4.7 file_version=1.2}\nL 4 0 0 10 0 {}\n")
