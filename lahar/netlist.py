"""Device terminals in a subcircuit hierarchy."""

import re
from dataclasses import dataclass, field

from lahar import MeasurementError

DEVICE = "npn13g2"
SWITCH = "sg13_hv_nmos"
SWITCH_PREFIX = "xswitch"
MOS_PINS = ("d", "g", "s", "b")

# Subcircuits of the kit's ngspice models, which the walk does not enter
KIT_CELLS = frozenset({
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "dpantenna",
    "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2", "npn13g2_5t",
    "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa",
    "ptap1", "rhigh", "rparasitic", "rppd", "rsil", "schottky_nbl1",
    "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap", "sg13_lv_nmos",
    "sg13_lv_pmos",
})

# ngspice turns gnd into node 0 everywhere, even where gnd is a subcircuit port
GROUND = frozenset({"0", "gnd"})


@dataclass
class _Instance:
    name: str
    nodes: list
    cell: str


@dataclass
class _Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def npn_terminals(text, instance):
    """Return (path, collector, emitter) for every npn13G2 below a top-level instance.

    collector and emitter are ngspice vector names such as
    v(xdut.xcore.mid), or None for ground. A device whose collector and emitter
    share one node is left out.
    """
    terminals = []

    def visit(path, item, nodes):
        if item.cell != DEVICE:
            return False
        if len(nodes) != 4:
            raise MeasurementError(f"{path} has {len(nodes)} nodes, npn13G2 needs 4 (c b e bn)")
        # Skip a device whose collector and emitter share one node, such as a dummy, since its Vce is always zero
        if nodes[0] != nodes[2]:
            terminals.append((path, nodes[0], nodes[2]))
        return True

    _walk_from(text, instance, visit)
    return terminals


def switch_terminals(text, instance, prefix=SWITCH_PREFIX):
    """Return (path, {pin: node}) for every band switch below a top-level instance.

    A band switch is an sg13_hv_nmos whose own instance name begins with prefix. The
    pins are d, g, s and b, each an ngspice vector name or None for ground. Other
    sg13_hv_nmos instances are left out.
    """
    if not isinstance(prefix, str) or not prefix:
        raise MeasurementError("the switch prefix must be a non-empty string")
    prefix = prefix.lower()
    switches = []

    def visit(path, item, nodes):
        if item.cell != SWITCH:
            return False
        if item.name.startswith(prefix):
            if len(nodes) != len(MOS_PINS):
                raise MeasurementError(f"{path} has {len(nodes)} nodes, sg13_hv_nmos needs 4 (d g s b)")
            switches.append((path, dict(zip(MOS_PINS, nodes))))
        return True

    _walk_from(text, instance, visit)
    return switches


def _walk_from(text, instance, visit):
    """Walk every device below a top-level instance, handing each leaf to visit(path, instance, nodes).

    visit returns whether it took the leaf. A leaf that it does not take must be a kit cell.
    """
    if not isinstance(text, str) or not isinstance(instance, str):
        raise MeasurementError("netlist text and instance name must be strings")
    subcircuits, top, global_nodes = _read_deck(_logical_lines(text))

    # Find the top-level instance
    name = instance.strip().lower()
    matches = [item for item in top if item.name == name]
    if not matches:
        raise MeasurementError(f"instance {instance} is not a top-level instance line of the netlist")
    if len(matches) > 1:
        raise MeasurementError(f"instance {instance} appears more than once at the top level")

    # Walk the hierarchy
    nodes = [None if node in GROUND else f"v({node})" for node in matches[0].nodes]
    _walk(matches[0], nodes, "", subcircuits, global_nodes, [], visit)


def _walk(instance, nodes, parent, subcircuits, global_nodes, stack, visit):
    path = f"{parent}.{instance.name}" if parent else instance.name

    if visit(path, instance, nodes):
        return

    if instance.cell not in subcircuits:
        if instance.cell in KIT_CELLS:
            return
        raise MeasurementError(f"{path} uses unknown subcircuit {instance.cell}")
    if instance.cell in stack:
        raise MeasurementError(f"{path} instantiates subcircuit {instance.cell} inside itself")

    definition = subcircuits[instance.cell]
    if len(nodes) != len(definition.ports):
        raise MeasurementError(
            f"{path} has {len(nodes)} nodes, subcircuit {definition.name} "
            f"has {len(definition.ports)} ports")

    ports = dict(zip(definition.ports, nodes))
    for child in definition.instances:
        child_nodes = [_resolve(node, ports, path, global_nodes) for node in child.nodes]
        _walk(child, child_nodes, path, subcircuits, global_nodes, stack + [instance.cell], visit)


def _resolve(node, ports, path, global_nodes):
    # Follow ngspice: ground first, then global nodes, then ports, then local nodes
    if node in GROUND:
        return None
    if node in global_nodes:
        return f"v({node})"
    if node in ports:
        return ports[node]
    return f"v({path}.{node})"


def _logical_lines(text):
    """Return the lower-case lines with comments removed and continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.lstrip().startswith("*"):
            continue
        line = re.split(r";|\s\$(?:\s|$)", raw)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"netlist line {number} continues nothing")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line.lower()) for line in lines]


def _read_deck(lines):
    subcircuits = {}
    top = []
    global_nodes = set()
    current = None
    in_control = False

    for line in lines:
        tokens = line.split()
        keyword = tokens[0]

        # Skip control blocks
        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
            continue

        if keyword == ".end":
            break
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(
                    f"nested .subckt definition inside {current.name} is not supported")
            words = _positional(tokens[1:])
            if not words:
                raise MeasurementError(f"subcircuit line '{line}' has no name")
            current = _Subcircuit(words[0], words[1:])
            # Keep the first definition of a name, as ngspice does
            subcircuits.setdefault(current.name, current)
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(".ends without a .subckt")
            current = None
        elif keyword == ".global":
            global_nodes.update(tokens[1:])
        elif keyword.startswith("x"):
            words = _positional(tokens[1:])
            if not words:
                raise MeasurementError(f"instance line '{line}' names no subcircuit")
            item = _Instance(tokens[0], words[:-1], words[-1])
            (current.instances if current is not None else top).append(item)

    if current is not None:
        raise MeasurementError(f"subcircuit {current.name} has no .ends")
    return subcircuits, top, global_nodes


def _positional(tokens):
    """Return the tokens ahead of the first parameter."""
    words = []
    for token in tokens:
        if "=" in token or token == "params:":
            break
        words.append(token)
    return words
