#!/usr/bin/env python3
"""Write the vcii and bias_mirror leaf schematics (devices joined by labels)."""
import sys

PIN = {  # pin offsets at rotation 0
    "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}
SYM = {"pmos": "sg13g2_pr/sg13_lv_pmos.sym", "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
       "capa": "devices/capa.sym"}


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

    def mos(self, kind, name, x, y, nets, w, l, ng, reason):
        self.lines.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\nng={ng}\nm=1\n"
                          f"model=sg13_lv_{kind}\nspiceprefix=X\n}}")
        for pin, net in zip("dgsb", nets):
            dx, dy = PIN[kind][pin]
            self.label(x + dx, y + dy, net, 2 if pin == "g" else 0)
        self.text(x + 40, y - 20, f"{name} {w}/{l}")
        self.text(x + 40, y + 5, reason)

    def cap(self, name, x, y, plus, minus, value, reason):
        self.lines.append(f"C {{{SYM['capa']}}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={value}\n"
                          f"footprint=1206\ndevice=\"ceramic capacitor\"}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        self.text(x + 20, y - 10, reason)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


def bias_mirror(path):
    s = Sheet()
    for i, (kind, net) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "ibias"),
                                      ("opin", "vpb"), ("opin", "vgp")]):
        s.port(kind, -400, -300 + 40 * i, net)
    s.mos("nmos", "MN0", 0, 0, ["ibias", "ibias", "vss", "vss"], "2.5u", "4u", 1,
          "250 nA reference diode, long L for the fast corner")
    s.mos("nmos", "MN1", 400, 0, ["vpb", "ibias", "vss", "vss"], "1u", "4u", 1,
          "100 nA into the PMOS diode")
    s.mos("pmos", "MP0", 400, -300, ["vpb", "vpb", "vdd", "vdd"], "1u", "4u", 1,
          "vpb diode, unit of every PMOS source")
    s.mos("pmos", "MP1", 800, -300, ["vgp", "vpb", "vdd", "vdd"], "1u", "4u", 1,
          "100 nA gate-bias branch")
    s.mos("nmos", "MN2", 800, 0, ["vgp", "vgp", "vss", "vss"], "1u", "4u", 1,
          "vgp one NMOS Vgs up, so the Y-X tail sits near vcm")
    s.cap("CW1", 1200, 0, "vpb", "vss", "5f", "wire load estimate")
    s.cap("CW2", 1300, 0, "vgp", "vss", "5f", "wire load estimate")
    s.cap("CW3", 1400, 0, "ibias", "vss", "5f", "wire load estimate")
    s.write(path)


def vcii(path, size):
    s = Sheet()
    for i, (kind, net) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("iopin", "y"), ("ipin", "ys"),
                                      ("opin", "x"), ("opin", "z"), ("ipin", "zs"), ("ipin", "vcm"),
                                      ("ipin", "vpb"), ("ipin", "vgp")]):
        s.port(kind, -400, -400 + 40 * i, net)
    s.text(0, -560, "Y-X current buffer")
    s.mos("pmos", "MT1", 0, -400, ["t1", "vpb", "vdd", "vdd"], "1u", "4u", 1, "100 nA tail")
    s.mos("pmos", "M1", 0, -200, ["n1", "vgp", "t1", "ys"], size["wi"], size["li"], 1,
          "bulk-driven sense input, wide for weak inversion")
    s.mos("pmos", "M2", 400, -200, ["o1", "vgp", "t1", "vcm"], size["wi"], size["li"], 1,
          "bulk-driven reference input at vcm")
    s.mos("nmos", "M9", 0, 0, ["n1", "n1", "vss", "vss"], size["wm"], size["lm"], 1,
          "mirror diode, long L keeps Vgs up when fast")
    s.mos("nmos", "M10", 400, 0, ["o1", "n1", "vss", "vss"], size["wm"], size["lm"], 1, "mirror output")
    s.mos("nmos", "M3", 800, 0, ["y", "o1", "vss", "vss"], size["w3"], size["l3"], 1,
          "Y output, 5x mirror W/L, large area for dI")
    s.mos("nmos", "M4", 1200, 0, ["x", "o1", "vss", "vss"], size["w3"], size["l3"], 1,
          "copy of M3 gives the X current")
    s.mos("pmos", "M11", 800, -400, ["y", "vpb", "vdd", "vdd"], "2.5u", "4u", 1, "250 nA load of M3")
    s.mos("pmos", "M12", 1200, -400, ["x", "vpb", "vdd", "vdd"], "2.5u", "4u", 1, "250 nA load of M4")
    s.text(0, 240, "X-Z voltage follower")
    s.mos("pmos", "MT2", 0, 400, ["t2", "vpb", "vdd", "vdd"], "1u", "4u", 1, "100 nA tail")
    s.mos("pmos", "M5", 0, 600, ["n2", "vss", "t2", "zs"], size["wi2"], size["li2"], 1,
          "bulk-driven feedback input, gate at vss keeps 0.1 V inputs under 0.3 V forward")
    s.mos("pmos", "M6", 400, 600, ["o2", "vss", "t2", "x"], size["wi2"], size["li2"], 1,
          "bulk-driven input from X")
    s.mos("nmos", "M13", 0, 800, ["n2", "n2", "vss", "vss"], size["wm"], size["lm"], 1, "mirror diode")
    s.mos("nmos", "M14", 400, 800, ["o2", "n2", "vss", "vss"], size["wm"], size["lm"], 1, "mirror output")
    s.mos("nmos", "M7", 800, 800, ["z", "o2", "vss", "vss"], size["w7"], size["l7"], 1,
          "Z driver, 8x mirror W/L, gate area sets the dominant pole")
    s.mos("pmos", "M15", 800, 400, ["z", "vpb", "vdd", "vdd"], "4u", "4u", 1, "400 nA load of M7")
    for i, net in enumerate(["t1", "n1", "o1", "t2", "n2", "o2"]):
        s.cap(f"CW{i + 1}", 1600 + 100 * i, 400, net, "vss", "3f", "wire load estimate")
    s.write(path)


SIZE = dict(wi="16u", li="4u", wm="1u", lm="10u", w3="10u", l3="20u", wi2="4u", li2="2u", w7="16u", l7="20u")
if __name__ == "__main__":
    out = sys.argv[1]
    bias_mirror(f"{out}/bias_mirror.sch")
    vcii(f"{out}/vcii.sch", SIZE)
