# =============================================================================
# netlist.py  --  subcircuit ports, instances and symbol pins
# =============================================================================

import re

DIRECTIONS = {"I": "in", "O": "out", "B": "inout"}


class NetlistError(ValueError):
    pass


# -----------------------------------------------------------------------------
# SPICE
# -----------------------------------------------------------------------------

def statements(text):
    """Statements of a SPICE netlist in lower case, continuations joined.

    Comment lines and .control blocks are left out.
    """
    joined = []
    control = False
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation line before any statement")
            if not control:
                joined[-1] += " " + line[1:].strip()
            continue
        keyword = line.split()[0]
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif not control:
            joined.append(line)
    if control:
        raise NetlistError(".control without .endc")
    return joined


def port_words(words):
    """Words up to the first parameter, which ends a port or node list."""
    for index, word in enumerate(words):
        if "=" in word or word == "params:":
            return words[:index]
    return words


def subckt_ports(text, name):
    """Ports of subcircuit name, in order."""
    name = name.lower()
    found = []
    for statement in statements(text):
        words = statement.split()
        if words[0] != ".subckt":
            continue
        if len(words) < 2:
            raise NetlistError(".subckt without a name")
        if words[1] == name:
            found.append(port_words(words[2:]))
    if not found:
        raise NetlistError(f"no .subckt {name}")
    if len(found) > 1:
        raise NetlistError(f".subckt {name} is defined {len(found)} times")
    return found[0]


def top_instances(text):
    """Subcircuit instances outside every .subckt, as name: (nodes, subcircuit)."""
    instances = {}
    depth = 0
    for statement in statements(text):
        words = statement.split()
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            if depth == 0:
                raise NetlistError(".ends without .subckt")
            depth -= 1
        elif depth == 0 and words[0].startswith("x"):
            connections = port_words(words[1:])
            if len(connections) < 2:
                raise NetlistError(f"instance {words[0]} has no nodes")
            if words[0] in instances:
                raise NetlistError(f"instance {words[0]} appears twice")
            instances[words[0]] = (connections[:-1], connections[-1])
    if depth:
        raise NetlistError(".subckt without .ends")
    return instances


def pin_directions(text, name):
    """Pin directions of subcircuit name from its *.PININFO line."""
    words = None
    inside = False
    for raw in text.splitlines():
        line = raw.split()
        if not line:
            continue
        keyword = line[0].lower()
        if keyword == ".subckt" and len(line) > 1 and line[1].lower() == name.lower():
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == "*.pininfo":
            words = line[1:]
            break
    if words is None:
        raise NetlistError(f"no *.PININFO in .subckt {name}")
    directions = {}
    for word in words:
        pin, _, code = word.rpartition(":")
        if not pin or code not in DIRECTIONS:
            raise NetlistError(f"unreadable *.PININFO entry {word}")
        directions[pin.lower()] = DIRECTIONS[code]
    return directions


# -----------------------------------------------------------------------------
# xschem symbols
# -----------------------------------------------------------------------------

PIN = re.compile(r"^B 5 (\S+ ){4}\{(?P<attributes>[^}]*)\}", re.MULTILINE)


def symbol_pins(text):
    """Pins of an xschem symbol in file order, as (name, direction)."""
    pins = []
    for match in PIN.finditer(text):
        attributes = dict(re.findall(r"(\w+)=(\S+)", match.group("attributes")))
        if "name" not in attributes or "dir" not in attributes:
            raise NetlistError(f"pin without name or dir: {match.group(0)}")
        pins.append((attributes["name"].lower(), attributes["dir"]))
    if not pins:
        raise NetlistError("symbol has no pins")
    return pins
