# Stress sources on the input devices of a comparator netlist

import re
from dataclasses import dataclass, field

DEVICE = "sg13_hv_pmos"
GATE_NETS = ("GP", "GN")
TWO_NODES = set("RCLDVIB")
FOUR_NODES = set("EG")


class RewriteError(Exception):
    """The netlist cannot take the stress sources."""


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Stressed:
    """One input device that now sees its gate through a stress source."""
    tag: str
    instance: str
    net: str  # GP or GN
    gate: str  # the net piece on which the gate was
    source: str


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = re.sub(r"(\s;|\s\$\s).*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise RewriteError(f"a continuation line opens the netlist: {raw!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def parse(text):
    """Every .subckt of the netlist by its lower-case name."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".global":
            raise RewriteError(f"the netlist declares global nets ({line}), which the flattening would split")
        if keyword == ".subckt":
            if current is not None:
                raise RewriteError(f".subckt {words[1] if len(words) > 1 else ''} is defined inside .subckt {current.name}")
            if len(words) < 2:
                raise RewriteError("a .subckt line has no name")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Subckt(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise RewriteError(".ends without .subckt")
            if current.name.lower() in found:
                raise RewriteError(f".subckt {current.name} is defined twice")
            found[current.name.lower()] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise RewriteError(f".subckt {current.name} has no .ends")
    return found


def split_element(line, subckts):
    """(name, nodes, model, rest) of one element line; model is None for a plain element."""
    words = line.split()
    name, letter = words[0], words[0][0].upper()
    if letter == "X":
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2 or "=" in " ".join(words[1:len(plain) + 1]):
            raise RewriteError(f"cannot read the instance line {line!r}")
        return name, plain[:-1], plain[-1], words[len(plain) + 1:]
    if letter == "M":
        if len(words) < 6:
            raise RewriteError(f"the MOSFET line {line!r} has too few fields")
        return name, words[1:5], words[5], words[6:]
    if letter in TWO_NODES or letter in FOUR_NODES:
        count = 2 if letter in TWO_NODES else 4
        if len(words) < count + 1:
            raise RewriteError(f"the element line {line!r} has too few nodes")
        return name, words[1:count + 1], None, words[count + 1:]
    if line.startswith("."):
        raise RewriteError(f"the control line {line!r} inside a .subckt is not supported here")
    raise RewriteError(f"the element {name} is of a kind that the stress rewrite does not read")


def flatten(subckts, cell):
    """The leaf elements of cell as (name, nodes, model, rest), with inner nets named by their instance path."""
    top = subckts.get(cell.lower())
    if top is None:
        raise RewriteError(f"the netlist holds no .subckt {cell}")
    outer = {port.lower() for port in top.ports}
    leaves, inner = [], set()

    def expand(subckt, path, nets, depth):
        if depth > 20:
            raise RewriteError(f"the hierarchy under {cell} is deeper than 20 levels, or recursive")
        for line in subckt.lines:
            name, nodes, model, rest = split_element(line, subckts)
            mapped = []
            for node in nodes:
                if node == "0":
                    mapped.append("0")
                elif node.lower() in nets:
                    mapped.append(nets[node.lower()])
                else:
                    local = "_".join([*path, node])
                    nets[node.lower()] = local
                    if path:
                        inner.add(local.lower())
                    mapped.append(local)
            child = subckts.get(model.lower()) if model and name[0].upper() == "X" else None
            if child is None:
                leaves.append((name[0] + "_".join([*path, name]) if path else name, mapped, model, rest))
                continue
            if rest:
                raise RewriteError(f"instance {name} passes parameters to {child.name}, which the rewrite cannot flatten")
            if len(mapped) != len(child.ports):
                raise RewriteError(f"instance {name} gives {len(mapped)} nodes to {child.name}, which has {len(child.ports)} ports")
            expand(child, [*path, name], {port.lower(): node for port, node in zip(child.ports, mapped)}, depth + 1)

    expand(top, [], {port.lower(): port for port in top.ports}, 0)
    top_nets = {node.lower() for _, nodes, _, _ in leaves for node in nodes} - inner
    if clash := sorted(inner & (top_nets | outer)):
        raise RewriteError(f"the flattened names {', '.join(clash[:3])} clash with nets of {cell}")
    return top, leaves


def on_net(node, net):
    """A node is on net when it is the net or one of its extracted pieces (NET__n)."""
    return node.lower() == net.lower() or node.lower().startswith(net.lower() + "__")


def rewrite(text, cell, model):
    """(netlist, stressed): cell flattened, with every sg13_hv_pmos whose gate is on GP or GN fed through the model."""
    subckts = parse(text)
    top, leaves = flatten(subckts, cell)
    nets = {node.lower() for _, nodes, _, _ in leaves for node in nodes} | {port.lower() for port in top.ports}
    for net in GATE_NETS:
        if not any(on_net(node, net) for node in nets):
            raise RewriteError(f"the netlist's {cell} has no net {net}")

    # Move the gates of the input devices behind their stress sources
    body, stressed = [], []
    for name, nodes, device, rest in leaves:
        net = next((net for net in GATE_NETS if device and device.lower() == DEVICE and len(nodes) == 4 and on_net(nodes[1], net)), None)
        if net is None:
            body.append(" ".join([name, *nodes, *([device] if device else []), *rest]))
            continue
        tag = f"{net.lower()}{sum(one.net == net for one in stressed) + 1}"
        terminal = f"pawtile_gate_{tag}"
        stressed.append(Stressed(tag, name, net, nodes[1], nodes[2]))
        body.append(" ".join([name, nodes[0], terminal, *nodes[2:], device, *rest]))
        body += model.spice_lines(tag, nodes[2], nodes[1], terminal)
    for net in GATE_NETS:
        if not any(one.net == net for one in stressed):
            raise RewriteError(f"no {DEVICE} of {cell} has its gate on {net}")

    # Keep every other definition, and put the flattened cell in place of its own
    kept, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        if not inside:
            kept.append(line)
        elif words and words[0].lower() == ".ends":
            inside = False
    flat = [f"* {cell} flattened, with the stress model on {len(stressed)} input devices",
            f".subckt {top.name} {' '.join(top.ports)}", *body, f".ends {top.name}"]
    return "\n".join(kept + flat) + "\n", stressed
