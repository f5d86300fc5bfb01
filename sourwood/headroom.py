# =============================================================================
# headroom.py  --  saturation margins of the VCII core devices
# =============================================================================

import argparse
import os
import re
import subprocess

from sourwood.post import command_bench

MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class HeadroomError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Devices of a subcircuit
# -----------------------------------------------------------------------------

def subckt_devices(text, name):
    """MOS devices of one subcircuit as (instance, kind, drain, gate, source, bulk).

    Works on the schematic netlist and on the extracted one alike, whose
    devices are renumbered, so devices are told apart by their nets only.
    """
    lines = []
    inside = False
    for raw in text.replace("\n+", " ").splitlines():
        words = raw.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword[0] == "x" and len(words) >= 6 and words[5] in MOS:
            lines.append((keyword, MOS[words[5]], *words[1:5]))
    if not lines:
        raise HeadroomError(f"no MOS device found in subcircuit {name}")
    return lines


def classify(devices):
    """Split devices into those meant to be saturated and the X stack.

    Diodes (drain on gate) and dummies (drain on source) are left out. The X
    stack is the cascode M16 (drain x, source d4) and M4 (drain d4, gate d3).
    """
    saturated, stack = [], {"m4": [], "m16": []}
    for device in devices:
        instance, kind, drain, gate, source, _ = device
        if drain == gate or drain == source:
            continue
        if kind == "nmos" and drain == "x" and source == "d4":
            stack["m16"].append(instance)
        elif kind == "nmos" and drain == "d4" and gate == "d3":
            stack["m4"].append(instance)
        else:
            saturated.append(device)
    return saturated, stack


# -----------------------------------------------------------------------------
# Deck and results
# -----------------------------------------------------------------------------

def probe(path, device):
    """ngspice name of the PSP instance inside a kit MOS subcircuit, without its n. prefix."""
    return f"{path}.{device[0]}.nsg13_lv_{device[1]}"


def deck(template, header, netlist, vcii, bias):
    """The bench deck with the device lists filled in."""
    saturated, stack = classify(vcii)
    for part in ("m4", "m16"):
        if not stack[part]:
            raise HeadroomError(f"no {part} found in the X stack of the vcii")
    bias_saturated, _ = classify(bias)
    probes = ([probe("xdut.xcore.xvcii", device) for device in saturated]
              + [probe("xdut.xcore.xbias", device) for device in bias_saturated])
    stack_probes = {part: [probe("xdut.xcore.xvcii", (instance, "nmos"))
                           for instance in stack[part]] for part in stack}
    fill = {
        "PROBES": " ".join(probes),
        "STACK_M4": " ".join(stack_probes["m4"]),
        "STACK_M16": " ".join(stack_probes["m16"]),
    }
    text = template
    for key, value in fill.items():
        if "{" + key + "}" not in text:
            raise HeadroomError(f"the template has no {{{key}}}")
        text = text.replace("{" + key + "}", value)
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


MARGIN = re.compile(r"^margin (\S+) (\S+) (\S+) = (\S+)$")


def margins(log, devices):
    """Worst margin and its device, and the X stack's worst, from the log."""
    names = {probe("xdut.xcore.xvcii", device): device for device in devices}
    worst = None
    stack = {}
    for line in log.splitlines():
        match = MARGIN.match(line.strip())
        if not match:
            continue
        group, point, name, text = match.groups()
        try:
            value = 1000 * float(text)
        except ValueError:
            raise HeadroomError(f"margin of {name} at {point} is not a number: {text}") from None
        if group == "device":
            if worst is None or value < worst[0]:
                worst = (value, name, point)
        else:
            stack[group] = min(stack.get(group, value), value)
    if worst is None or set(stack) != {"m4", "m16"}:
        raise HeadroomError("the log holds no margins; the simulation did not finish")
    device = names.get(worst[1])
    label = (f"{device[1]} d={device[2]} g={device[3]} s={device[4]}" if device
             else worst[1].split(".")[-2])
    return worst[0], f"{label} at {worst[2]}", stack


def main():
    parser = argparse.ArgumentParser(prog="sourwood.headroom")
    parser.add_argument("template", help="bench deck with {PROBES}, {STACK_M4} and {STACK_M16}")
    args = parser.parse_args()

    def figures():
        run_dir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        with open(netlist) as file:
            text = file.read()
        vcii = subckt_devices(text, "vcii")
        bias = subckt_devices(text, "bias_mirror")
        with open(args.template) as file:
            template = file.read()
        deck_path = os.path.join(run_dir, "headroom.sp")
        with open(deck_path, "w") as file:
            file.write(deck(template, header, netlist, vcii, bias))
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=run_dir,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(os.path.join(run_dir, "headroom.log"), "w") as file:
            file.write(log)
        if result.returncode != 0 or "Error" in log:
            raise HeadroomError(f"ngspice failed, see {deck_path} and headroom.log")
        worst, where, stack = margins(log, vcii)
        print(f"saturation_worst: {where}")
        yield "saturation_margin_mv", worst
        yield "x_stack_m4_mv", stack["m4"]
        yield "x_stack_m16_mv", stack["m16"]
        r_x = [line for line in log.splitlines() if line.startswith("r_x_mohm = ")]
        if len(r_x) != 1:
            raise HeadroomError("the log holds no r_x_mohm")
        yield "r_x_mohm", float(r_x[0].split("=")[1])

    command_bench("sourwood.headroom", figures)


if __name__ == "__main__":
    main()
