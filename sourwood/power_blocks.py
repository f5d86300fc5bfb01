# =============================================================================
# power_blocks.py  --  supply power of each block, as the power bench runs it
# =============================================================================

import argparse
import os
import re

from sourwood.model import simulate
from sourwood.post import command_bench

CORE = "channel_core"

# Instances of the core and the block that each belongs to
GROUPS = {
    "xbias": "bias_mirror", "xvcii": "vcii", "xmux": "mux", "xtrim": "trim_array",
    "xcmp": "comparator", "xgate": "logic_cells", "xbc": "logic_cells",
}
LOGIC = re.compile(r"^x(bt\d|bh|bs|it\d|ih|is)$")


class PowerError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Channel with one ammeter for each block
# -----------------------------------------------------------------------------

def group_of(instance):
    if instance in GROUPS:
        return GROUPS[instance]
    if LOGIC.match(instance):
        return "logic_cells"
    return None


def metered(text):
    """The channel text with each core instance's vdd fed through its own 0 V source.

    Returns (text, groups), groups mapping each block to its ammeters.
    """
    out, groups, inside = [], {}, False
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == CORE:
            inside = True
        elif words and words[0].lower() == ".ends" and inside:
            inside = False
        elif inside and words and words[0].lower().startswith("x") and "vdd" in words[1:]:
            instance = words[0].lower()
            group = group_of(instance)
            if group is None:
                raise PowerError(f"{instance} draws from vdd but belongs to no block")
            node = f"vdd_{instance}"
            out.append(f"vam_{instance} vdd {node} 0")
            words = [words[0]] + [node if word == "vdd" else word for word in words[1:]]
            groups.setdefault(group, []).append(f"vam_{instance}")
            line = " ".join(words)
        out.append(line)
    if not groups:
        raise PowerError(f"no instance of {CORE} draws from vdd")
    return "\n".join(out) + "\n", groups


def measure_lines(groups):
    """Average current of each block over the power bench's window, printed in nA."""
    lines = []
    for group, meters in sorted(groups.items()):
        total = " + ".join(f"i(v.xdut.xcore.{meter})" for meter in meters)
        lines += [f"let draw_{group} = {total}",
                  f"meas tran avg_{group} avg draw_{group} from = 0.5m to = 1.5m",
                  f"let block_{group} = 1e9*avg_{group}",
                  f'echo "{group}_na = $&block_{group}"']
    return lines


def saved(groups):
    return " ".join(f"i(v.xdut.xcore.{meter})" for meters in groups.values() for meter in meters)


def deck(template, channel, header, netlist, groups):
    """The power bench with the metered channel and the block measurements."""
    include = ".include spice/channel.spice"
    if include not in template or "\n.endc" not in template:
        raise PowerError("the power bench has no channel include or no control block")
    text = template.replace(include, channel)
    text = text.replace("\nsave ", f"\nsave {saved(groups)} ", 1)
    text = text.replace("\n.endc", "\n" + "\n".join(measure_lines(groups)) + "\n.endc", 1)
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


PRINTED = re.compile(r"^(\w+) = (\S+)$")


def figures_of(log, names):
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise PowerError(f"the run printed no {', '.join(missing)}")
    return found


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="sourwood.power_blocks")
    parser.add_argument("--bench", default="benches/power.sp", help="power bench")
    parser.add_argument("--channel", default="spice/channel.spice", help="channel netlist")
    args = parser.parse_args()

    def figures():
        run_dir = os.environ["SIGNOFF_DIR"]
        with open(args.bench) as file:
            template = file.read()
        with open(args.channel) as file:
            channel, groups = metered(file.read())
        log = simulate(run_dir, "power_blocks", deck(template, channel, os.environ["SIGNOFF_HEADER"],
                                                     os.environ["SIGNOFF_NETLIST"], groups))
        names = ["power_uw"] + [f"{group}_na" for group in sorted(groups)]
        values = figures_of(log, names)
        for name in names:
            yield name, values[name]
        yield "blocks_na", sum(values[f"{group}_na"] for group in groups)

    command_bench("sourwood.power_blocks", figures)


if __name__ == "__main__":
    main()
