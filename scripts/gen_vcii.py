#!/usr/bin/env python3
# =============================================================================
# gen_vcii.py  --  vcii and bias_mirror leaf schematics
# =============================================================================
import sys

PIN = {
    "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
}
SYM = {"pmos": "sg13g2_pr/sg13_lv_pmos.sym", "nmos": "sg13g2_pr/sg13_lv_nmos.sym"}


# -----------------------------------------------------------------------------
# Sheet writer, devices joined by labels on their pins
# -----------------------------------------------------------------------------
class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.count = 0

    def label(self, x, y, net, rot=0):
        self.count += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {rot} 0 "
                          f"{{name=l{self.count} sig_type=std_logic lab={net}}}")

    def port(self, kind, x, y, net):
        self.count += 1
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{self.count} lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, x, y, nets, w, l, reason):
        self.lines.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\nng=1\nm=1\n"
                          f"model=sg13_lv_{kind}\nspiceprefix=X\n}}")
        for pin, net in zip("dgsb", nets):
            dx, dy = PIN[kind][pin]
            self.label(x + dx, y + dy, net, 2 if pin == "g" else 0)
        self.text(x + 40, y - 20, f"{name} {w}/{l}")
        self.text(x + 40, y + 5, reason)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


# -----------------------------------------------------------------------------
# Bias mirror
# -----------------------------------------------------------------------------
def bias_mirror(path, size):
    s = Sheet()
    for i, (kind, net) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "ibias"),
                                      ("opin", "vpb"), ("opin", "vgp")]):
        s.port(kind, -400, -300 + 40 * i, net)
    s.mos("nmos", "MN0", 0, 0, ["ibias", "ibias", "vss", "vss"], "2.5u", "4u",
          "250 nA reference diode, long L for the fast corner")
    s.mos("nmos", "MN1", 400, 0, ["vpb", "ibias", "vss", "vss"], "1u", "4u",
          "100 nA into the PMOS diode")
    s.mos("pmos", "MP0", 400, -300, ["vpb", "vpb", "vdd", "vdd"], "1u", "4u",
          "vpb diode, unit of every PMOS source")
    s.mos("pmos", "MP1", 800, -300, ["vgp", "vpb", "vdd", "vdd"], "1u", "4u",
          "100 nA gate-bias branch")
    s.mos("nmos", "MN2", 800, 0, ["vgp", "vgp", "vss", "vss"], size["wg"], size["lg"],
          "vgp one NMOS Vgs up, so the Y-X tail sits near vcm")
    s.write(path)


# -----------------------------------------------------------------------------
# VCII
# -----------------------------------------------------------------------------
def vcii(path, size):
    s = Sheet()
    for i, (kind, net) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("iopin", "y"), ("ipin", "ys"),
                                      ("opin", "x"), ("opin", "z"), ("ipin", "zs"), ("ipin", "vcm"),
                                      ("ipin", "vpb"), ("ipin", "vgp")]):
        s.port(kind, -400, -400 + 40 * i, net)

    # Y-X current buffer
    s.text(0, -560, "Y-X current buffer")
    s.mos("pmos", "MT1", 0, -400, ["t1", "vpb", "vdd", "vdd"], size["wt1"], "4u",
          "300 nA tail, bulk gm sets the Y-X crossover near 400 kHz")
    s.mos("pmos", "M1", 0, -200, ["n1", "vgp", "t1", "ys"], size["wi"], size["li"],
          "bulk-driven sense input, wide for weak inversion")
    s.mos("pmos", "M2", 400, -200, ["o1", "vgp", "t1", "vcm"], size["wi"], size["li"],
          "bulk-driven reference input at vcm")
    s.mos("nmos", "M9", 0, 0, ["n1", "n1", "vss", "vss"], size["wm"], size["lm"],
          "mirror diode, narrow and long for low gds")
    s.mos("nmos", "M10", 400, 0, ["o1", "n1", "vss", "vss"], size["wm"], size["lm"], "mirror output")
    s.mos("nmos", "M8", 800, -200, ["y", "o1", "d3", "vss"], size["w8"], size["l8"],
          "Y driver, small gate keeps o1 fast, its current goes into M3")
    s.mos("nmos", "M3", 800, 0, ["d3", "d3", "vss", "vss"], size["w3"], size["l3"],
          "diode of the X mirror, large area for dI, outside the Y loop")
    s.mos("nmos", "M16", 1200, -200, ["x", "o1", "d4", "vss"], size["w8"], size["l8"],
          "copy of M8, holds M4 at the drain voltage of M3")
    s.mos("nmos", "M4", 1200, 0, ["d4", "d3", "vss", "vss"], size["w3"], size["l3"],
          "copy of M3 gives the X current")
    s.mos("pmos", "M11", 800, -400, ["y", "vpb", "vdd", "vdd"], "5u", "8u",
          "250 nA load of M8, long for matching and low gds at X")
    s.mos("pmos", "M12", 1200, -400, ["x", "vpb", "vdd", "vdd"], "5u", "8u",
          "250 nA load of M16, its current error reaches Y through Rf")

    # X-Z voltage follower
    s.text(0, 240, "X-Z voltage follower")
    s.mos("pmos", "MT2", 0, 400, ["t2", "vpb", "vdd", "vdd"], size["wt2"], "4u",
          "50 nA tail, low bulk gm keeps the crossover under the Z pole")
    s.mos("pmos", "M5", 0, 600, ["n2", "vss", "t2", "zs"], size["wi2"], size["li2"],
          "bulk-driven feedback input, long L lifts t2 for headroom when fast")
    s.mos("pmos", "M6", 400, 600, ["o2", "vss", "t2", "x"], size["wi2"], size["li2"],
          "bulk-driven input from X")
    s.mos("nmos", "M13", 0, 800, ["n2", "n2", "vss", "vss"], size["wm2"], size["lm2"], "mirror diode")
    s.mos("nmos", "M14", 400, 800, ["o2", "n2", "vss", "vss"], size["wm2"], size["lm2"], "mirror output")
    s.mos("nmos", "M7", 800, 800, ["z", "o2", "vss", "vss"], size["w7"], size["l7"],
          "Z driver, gate area sets the dominant pole at o2")
    s.mos("pmos", "M15", 800, 400, ["z", "vpb", "vdd", "vdd"], size["w15"], "4u",
          "800 nA load of M7, large against the Rf current")
    s.write(path)


SIZE = dict(
    wg="1u", lg="4u",
    wt1="3u", wi="48u", li="4u", wm="0.5u", lm="20u", w8="4u", l8="2u", w3="10u", l3="40u",
    wt2="0.5u", wi2="1.5u", li2="8u", wm2="0.5u", lm2="4u", w7="20u", l7="12.5u", w15="8u",
)

if __name__ == "__main__":
    out = sys.argv[1]
    bias_mirror(f"{out}/bias_mirror.sch", SIZE)
    vcii(f"{out}/vcii.sch", SIZE)
