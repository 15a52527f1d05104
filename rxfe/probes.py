"""Devices of the simulated netlist, found by the nets they connect.

An extracted cell names its devices X0, X1, ... and splits every finger into
a device of its own, so the benches find a device by its gate and its two
channel nets, which the extraction keeps from the schematic. The same rules
find the schematic's devices.

Run from a bench's control section, in its run folder:

    python3 $ROOT/rxfe/probes.py run.sp cells.spice headroom
    python3 $ROOT/rxfe/probes.py run.sp cells.spice switch_p id sum
"""
import re
import sys
from pathlib import Path

# run as a script from a bench, so the package is found from here
if not __package__:
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rxfe.deck import netlist_lines  # noqa: E402

TOKEN = re.compile(r"(?:[^\s'{]+|'[^']*'|\{[^}]*\})+")
TRANSISTOR = re.compile(r"sky130_fd_pr__([np])fet_01v8$")
RESISTOR = re.compile(r"sky130_fd_pr__res_high_po(_\w+)?$")

# where each leaf sits under the fixture's Xdut
BLOCKS = {"lna": "xdut.xlna", "mixer": "xdut.xmix", "lo_buffer": "xdut.xlo",
          "if_buffer": "xdut.xif", "bias_gm": "xdut.xbias", "cm_loop": "xdut.xcm"}

# devices that must stay saturated: block, gate net, the two channel nets (* is any)
SATURATED = (
    ("lna", "M1", "gate", ("cascode", "src")),
    ("lna", "M2", "vcas", ("lnaout", "cascode")),
    ("mixer", "Gm device", "gate", ("gmd", "src")),
    ("mixer", "mirror M3", "iref", ("pref", "vss")),
    ("mixer", "Gm load", "pgate", ("gmd", "vdd")),
    ("mixer", "output bleed P", "bleed", ("ifmp", "vdd")),
    ("mixer", "output bleed N", "bleed", ("ifmn", "vdd")),
    ("mixer", "replica source M6", "pref", ("swbias", "vdd")),
    ("mixer", "reference source M10", "pref", ("gref", "vdd")),
    ("mixer", "switch sink M12", "iref", ("com", "vss")),
    ("lo_buffer", "tail", "mirror", ("tail", "vss")),
    ("if_buffer", "follower P", "ifmp", ("vdd", "ifp")),
    ("if_buffer", "follower N", "ifmn", ("vdd", "ifn")),
    ("if_buffer", "sink P", "iref", ("ifp", "vss")),
    ("if_buffer", "sink N", "iref", ("ifn", "vss")),
    ("bias_gm", "core M2", "nbias", ("pbias", "*")),
    ("bias_gm", "core M3", "pbias", ("nbias", "vdd")),
    ("bias_gm", "LNA output", "pbias", ("iref_lna", "vdd")),
    ("bias_gm", "mixer output", "pbias", ("iref_mix", "vdd")),
    ("bias_gm", "LO output", "pbias", ("iref_lo", "vdd")),
    ("bias_gm", "IF output", "pbias", ("iref_if", "vdd")),
    ("bias_gm", "loop output", "pbias", ("iref_cm", "vdd")),
    ("bias_gm", "target source", "pcm", ("vcm", "vdd")),
    ("cm_loop", "tail", "iref", ("tail", "vss")),
)

# single transistor roles that the noise and two-tone benches probe
ROLES = {
    "switch_p": ("mixer", "gatep", ("outp", "com")),
    "switch_n": ("mixer", "gaten", ("outn", "com")),
    "mixer_gm": ("mixer", "gate", ("gmd", "src")),
    "bleed_p": ("mixer", "bleed", ("ifmp", "vdd")),
    "follower_p": ("if_buffer", "ifmp", ("vdd", "ifp")),
    "follower_n": ("if_buffer", "ifmn", ("vdd", "ifn")),
}

# mixer nets by the part of the noise estimate that their devices belong to
SWITCH_GATES = {"gatep", "gaten"}
LO_DRIVE_NETS = {"swbias", "repcom", "gatep", "gaten"}
IF_NETS = {"outp", "outn", "ifmp", "ifmn"}
BLEED_GATES = {"bleed"}


class ProbeError(Exception):
    pass


class Element:
    def __init__(self, name, nets, model):
        self.name = name
        self.nets = nets
        self.model = model

    @property
    def polarity(self):
        match = TRANSISTOR.match(self.model)
        return match[1] if match else None

    @property
    def is_resistor(self):
        return bool(RESISTOR.match(self.model))


def parse(texts):
    """Subcircuits as {name: [Element]}, and the top level's instances."""
    cells = {}
    top = []
    current = None
    for text in texts:
        for line in netlist_lines(text):
            tokens = TOKEN.findall(line.lower())
            if tokens[0] == ".subckt":
                current = cells.setdefault(tokens[1], [])
            elif tokens[0] == ".ends":
                current = None
            elif tokens[0].startswith("x"):
                words = [token for token in tokens[1:] if "=" not in token]
                if len(words) < 2:
                    raise ProbeError(f"instance with no subcircuit: {line}")
                element = Element(tokens[0], words[:-1], words[-1])
                (top if current is None else current).append(element)
    return cells, top


def block_devices(cells, block):
    if block not in cells:
        raise ProbeError(f"no subcircuit {block} in the netlist")
    return cells[block]


def matches(element, gate, ends):
    if element.polarity is None or len(element.nets) != 4:
        return False
    drain, gate_net, source, _ = element.nets
    if gate_net != gate:
        return False
    first, second = ends
    pairs = ((drain, source), (source, drain))
    return any((first in ("*", one)) and (second in ("*", two)) for one, two in pairs)


def transistors(cells, block, gate, ends):
    found = [element for element in block_devices(cells, block) if matches(element, gate, ends)]
    if not found:
        raise ProbeError(f"{block} has no transistor with gate {gate} between "
                         f"{ends[0]} and {ends[1]}")
    return found


def path(block, element):
    return f"{BLOCKS[block]}.{element.name}"


def vector(block, element):
    return f"@m.{path(block, element)}.msky130_fd_pr__{element.polarity}fet_01v8"


def saturated(cells):
    """Every finger that must stay saturated, as {path: 'block device'}."""
    found = {}
    for block, label, gate, ends in SATURATED:
        for element in transistors(cells, block, gate, ends):
            found[path(block, element)] = f"{block} {label}"
    return found


def saturated_vectors(cells):
    names = []
    for block, _, gate, ends in SATURATED:
        for element in transistors(cells, block, gate, ends):
            names += [vector(block, element) + "[vds]", vector(block, element) + "[vdsat]"]
    return names


def role_devices(cells, role):
    """Device vectors of a role's fingers."""
    if role not in ROLES:
        raise ProbeError(f"unknown role {role}")
    block, gate, ends = ROLES[role]
    return [vector(block, element) for element in transistors(cells, block, gate, ends)]


def resistor_ends(elements):
    """Each resistor piece's outer nets, through the inner nodes of a split resistor.

    A bent resistor is extracted as pieces joined at nodes that touch nothing
    but two pieces; those nodes are walked through.
    """
    touching = {}
    for element in elements:
        terminals = element.nets[:2] if element.is_resistor else element.nets
        for net in terminals:
            touching.setdefault(net, []).append(element)

    def inner(net):
        users = touching.get(net, [])
        return len(users) == 2 and all(user.is_resistor for user in users)

    ends = {}
    for element in elements:
        if not element.is_resistor:
            continue
        outer = set()
        for start in element.nets[:2]:
            net, previous = start, element
            seen = {element.name}
            while inner(net):
                following = [user for user in touching[net] if user is not previous][0]
                if following.name in seen:
                    break
                seen.add(following.name)
                net = [other for other in following.nets[:2] if other != net][0]
                previous = following
            outer.add(net)
        ends[element.name] = outer
    return ends


def mixer_groups(cells):
    """Noise-estimate group of every mixer device, by element path."""
    elements = block_devices(cells, "mixer")
    outer = resistor_ends(elements)
    groups = {}
    for element in elements:
        nets = outer.get(element.name, set(element.nets))
        if element.polarity and element.nets[1] in SWITCH_GATES:
            group = "switches"
        elif element.polarity and element.nets[1] in BLEED_GATES:
            group = "cm_loop"
        elif nets & LO_DRIVE_NETS:
            group = "lo_drive"
        elif nets & IF_NETS:
            group = "if_stage"
        else:
            group = "gm_stage"
        groups[path("mixer", element)] = group
    if "switches" not in groups.values():
        raise ProbeError("the mixer has no switch transistors")
    return groups


def read(paths):
    texts = []
    for path in paths:
        with open(path) as handle:
            texts.append(handle.read())
    return parse(texts)


def role_text(cells, role, quantity, how):
    """What a bench line takes: the role's vectors to save (list), or their sum.

    ngspice gives a BSIM4 device's [id] and [gm] in the direction in which it
    conducts, so a finger extracted with drain and source exchanged adds in
    with the same sign.
    """
    if not re.fullmatch(r"[a-z]+", quantity):
        raise ProbeError(f"bad quantity {quantity}")
    names = [f"{name}[{quantity}]" for name in role_devices(cells, role)]
    if how == "list":
        return " ".join(names)
    if how == "sum":
        return " + ".join(names)
    raise ProbeError(f"unknown form {how}")


def main(argv):
    """probes.py NETLIST... headroom, or NETLIST... ROLE QUANTITY list|sum"""
    try:
        if len(argv) >= 2 and argv[-1] == "headroom":
            cells, _ = read(argv[:-1])
            text = " ".join(saturated_vectors(cells))
        elif len(argv) >= 4:
            *paths, role, quantity, how = argv
            cells, _ = read(paths)
            text = role_text(cells, role, quantity, how)
        else:
            print("usage: probes.py NETLIST... headroom | ROLE QUANTITY list|sum",
                  file=sys.stderr)
            return 2
    except (OSError, ProbeError) as error:
        print(f"probes: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
