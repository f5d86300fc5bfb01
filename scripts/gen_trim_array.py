#!/usr/bin/env python3
# =============================================================================
# gen_trim_array.py  --  writes the trim array schematic
# =============================================================================

import argparse
from pathlib import Path

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------

UNIT_W = "1e-6"
UNIT_L = "18.02e-6"
BASE_UNITS = 20
SWITCH_N = ("20u", 4)
SWITCH_P = ("80u", 16)
WIRE_LOAD = "20f"

# Segments from b (the Y side) to a (the Z side): name, units, parallel,
# gate control, complement. The bit gates sit on the Z side, where the node
# voltage is lower and the NMOS half of each gate conducts better.
SEGMENTS = [
    ("half", 2, True, "half", "halfb"),
    ("bit4", 16, False, "t4", "t4b"),
    ("bit3", 8, False, "t3", "t3b"),
    ("bit2", 4, False, "t2", "t2b"),
    ("bit1", 2, False, "t1", "t1b"),
    ("bit0", 1, False, "t0", "t0b"),
]

PORTS = [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "a"), ("iopin", "b")]
PORTS += [("ipin", "t%d" % bit) for bit in range(5)]
PORTS += [("ipin", "t%db" % bit) for bit in range(5)]
PORTS += [("ipin", "half"), ("ipin", "halfb")]

NMOS_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
PMOS_PINS = {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}


# -----------------------------------------------------------------------------
# Schematic writer
# -----------------------------------------------------------------------------

class Sheet:
    def __init__(self):
        self.items = []
        self.labels = 0

    def text(self, words, x, y, size=0.2):
        self.items.append("T {%s} %g %g 0 0 %g %g {}" % (words, x, y, size, size))

    def label(self, net, x, y):
        self.labels += 1
        self.items.append("C {lab_pin.sym} %g %g 0 0 {name=l%d sig_type=std_logic lab=%s}"
                          % (x, y, self.labels, net))

    def unit(self, name, x, y, top, bottom):
        self.items.append("C {sg13g2_pr/rhigh.sym} %g %g 0 0 {name=%s w=%s l=%s model=rhigh "
                          "body=vss spiceprefix=X b=0 m=1}" % (x, y, name, UNIT_W, UNIT_L))
        self.label(top, x, y - 30)
        self.label(bottom, x, y + 30)

    def mos(self, kind, name, x, y, nets, size):
        pins = NMOS_PINS if kind == "nmos" else PMOS_PINS
        width, fingers = size
        self.items.append("C {sg13g2_pr/sg13_lv_%s.sym} %g %g 0 0 {name=%s l=0.13u w=%s ng=%d m=1 "
                          "model=sg13_lv_%s spiceprefix=X}" % (kind, x, y, name, width, fingers, kind))
        for pin, net in zip("dgsb", nets):
            self.label(net, x + pins[pin][0], y + pins[pin][1])

    def wire_load(self, name, x, y, net):
        self.items.append("C {capa.sym} %g %g 0 0 {name=%s m=1 value=%s footprint=1206 device=\"wire load\"}"
                          % (x, y, name, WIRE_LOAD))
        self.label(net, x, y - 30)
        self.label("vss", x, y + 30)
        self.text("wire load estimate", x + 40, y - 10)


def string(sheet, prefix, x, top, bottom, count):
    nets = [top] + ["%s_%d" % (prefix, index) for index in range(1, count)] + [bottom]
    for index in range(count):
        sheet.unit("R%s_%d" % (prefix.upper(), index), x, 100 * index, nets[index], nets[index + 1])


def build():
    sheet = Sheet()

    # Base string
    sheet.text("Rbase, 20 units", -40, -120, 0.3)
    sheet.text("Unit strip 1 um by 18.02 um, 26.8 kOhm at tt. Every segment is built from it", -40, -80)
    string(sheet, "base", 0, "b", "nhalf", BASE_UNITS)

    # Switched segments
    top = "nhalf"
    for column, (name, units, parallel, control, complement) in enumerate(SEGMENTS, start=1):
        x = 400 * column
        bottom = "a" if name == "bit0" else "n" + SEGMENTS[column][0]
        sheet.text(name, x - 40, -120, 0.3)
        if parallel:
            sheet.text("Two units in parallel: Rlsb/2", x - 40, -80)
            sheet.unit("RHALF_0", x, 0, top, bottom)
            sheet.unit("RHALF_1", x, 100, top, bottom)
            depth = 2
        else:
            string(sheet, name, x, top, bottom, units)
            depth = units
        gate_y = 100 * depth + 100
        sheet.mos("nmos", "MN" + name.upper(), x + 60, gate_y, (top, complement, bottom, "vss"), SWITCH_N)
        sheet.mos("pmos", "MP" + name.upper(), x + 60, gate_y + 150, (top, control, bottom, "vdd"), SWITCH_P)
        if name == "half":
            sheet.text("Closed gate at most 1.7 kOhm at slow (worst near 0.55 V), so the 01111 to 10000 carry stays in a quarter step",
                       x + 150, gate_y - 20)
        else:
            sheet.text("Same gate as the half segment", x + 150, gate_y - 20)
        top = bottom

    sheet.wire_load("CWA", 3000, 0, "a")
    sheet.wire_load("CWB", 3000, 200, "b")
    return sheet


def main():
    parser = argparse.ArgumentParser(description="write the trim array schematic")
    parser.add_argument("output", nargs="?", default=Path(__file__).resolve().parents[1] / "xschem" / "trim_array.sch")
    output = Path(parser.parse_args().output)

    sheet = build()
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, (kind, net) in enumerate(PORTS):
        lines.append("C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}" % (kind, -200 + 30 * index, index + 1, net))
    lines.append("T {trim_array.sch  --  five-bit trim resistor with half step} -400 -340 0 0 0.4 0.4 {}")
    lines.append("T {Generated by scripts/gen_trim_array.py. Edit the script, not this file.} -400 -290 0 0 0.25 0.25 {}")
    lines += sheet.items
    output.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
