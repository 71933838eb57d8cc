"""Subcircuits read from netlist text."""

import re
from collections import defaultdict
from dataclasses import dataclass

KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+")
KIT_MOSFET = re.compile(r"sky130_fd_pr__[np]fet\w*")
KIT_RESISTOR = re.compile(r"sky130_fd_pr__res\w*")
TWO_NODE = "cdfhilrv"
FOUR_NODE = "egm"


class NetlistError(ValueError):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    parameters: list
    lines: list


@dataclass
class Element:
    """A primitive below a top cell, with its instance path and nets as ngspice names them under that cell."""

    path: str
    model: str
    nodes: list

    @property
    def is_mosfet(self):
        return bool(KIT_MOSFET.fullmatch(self.model)) or (self.path.rsplit(".", 1)[-1].startswith("m")
                                                          and len(self.nodes) == 4)

    @property
    def is_resistor(self):
        return bool(KIT_RESISTOR.fullmatch(self.model)) or self.path.rsplit(".", 1)[-1].startswith("r")

    def channel(self):
        """Nets that carry the element's current: drain and source, or a resistor's two ends."""
        if self.is_mosfet:
            return self.nodes[0], self.nodes[2]
        if self.is_resistor:
            return self.nodes[0], self.nodes[1]
        return ()


def statements(text):
    """Logical lines in lower case, with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]\s|\s[$;]$", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation line opens the netlist: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(text):
    """Every .subckt of a netlist by name. A repeated identical definition is kept once."""
    cells, current = {}, None
    for line in statements(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1] if len(words) > 1 else '?'} opens inside {current.name}")
            if len(words) < 2:
                raise NetlistError("a .subckt line names no subcircuit")
            words = [word for word in words if word != "params:"]
            ports = [word for word in words[2:] if "=" not in word]
            parameters = [word for word in words[2:] if "=" in word]
            current = Subcircuit(words[1], ports, parameters, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without a .subckt")
            known = cells.get(current.name)
            if known is not None and known != current:
                raise NetlistError(f"subcircuit {current.name} is defined twice, and differently")
            cells[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return cells


def split_element(line):
    """Instance name, nodes and model (or value) of one element line."""
    words = line.split()
    name, letter = words[0], words[0][0]
    if letter == "x":
        named = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if named < 3:
            raise NetlistError(f"instance {name} has no node or no subcircuit: {line!r}")
        return name, words[1:named - 1], words[named - 1]
    if letter in FOUR_NODE:
        count = 4
    elif letter in TWO_NODE:
        count = 2
    else:
        raise NetlistError(f"element {name} is of a kind that is not read here: {line!r}")
    if len(words) < count + 2:
        raise NetlistError(f"element {name} has too few fields: {line!r}")
    return name, words[1:count + 1], words[count + 1]


def flatten(cells, top):
    """Every primitive below a top cell. The top cell's ports keep their plain names, inner nets get paths."""
    if top not in cells:
        raise NetlistError(f"no subcircuit {top} in the netlist")
    elements = []

    def visit(cell, prefix, nets, depth):
        if depth > 20:
            raise NetlistError(f"subcircuit {cell} nests too deep")
        for line in cells[cell].lines:
            if line.startswith("."):
                continue
            name, nodes, model = split_element(line)
            path = f"{prefix}{name}"
            mapped = [nets.get(node, node if node == "0" else f"{prefix}{node}") for node in nodes]
            if name.startswith("x") and model in cells:
                child = cells[model]
                if len(child.ports) != len(nodes):
                    raise NetlistError(f"instance {path} has {len(nodes)} nodes for the {len(child.ports)} "
                                       f"ports of {model}")
                visit(model, f"{path}.", dict(zip(child.ports, mapped)), depth + 1)
                continue
            if name.startswith("x") and not KIT_DEVICE.fullmatch(model):
                raise NetlistError(f"instance {path} calls {model}, which is neither in the netlist nor a kit device")
            if KIT_MOSFET.fullmatch(model) and len(nodes) != 4:
                raise NetlistError(f"transistor {path} has {len(nodes)} terminals")
            elements.append(Element(path, model, mapped))

    visit(top, "", {port: port for port in cells[top].ports}, 0)
    return elements


def reach(elements, start, stops):
    """Elements joined to the start nets through drains, sources and resistor ends, never through a stop net."""
    on_net = defaultdict(list)
    for element in elements:
        for net in element.channel():
            on_net[net].append(element)
    found, seen, frontier = {}, set(start), list(start)
    while frontier:
        for element in on_net.get(frontier.pop(), []):
            if element.path in found:
                continue
            found[element.path] = element
            for net in element.channel():
                if net not in seen and net not in stops:
                    seen.add(net)
                    frontier.append(net)
    return list(found.values())


def gates_only(cells, cell, net, depth=0):
    """What a net of a cell reaches: 'gate' for a transistor gate, 'other' for anything else."""
    if depth > 20:
        raise NetlistError(f"subcircuit {cell} nests too deep")
    reached = set()
    for line in cells[cell].lines:
        if line.startswith("."):
            continue
        name, nodes, model = split_element(line)
        for position, node in enumerate(nodes):
            if node != net:
                continue
            if name.startswith("x") and model in cells:
                reached |= gates_only(cells, model, cells[model].ports[position], depth + 1)
            elif KIT_MOSFET.fullmatch(model) or (name.startswith("m") and len(nodes) == 4):
                reached.add("gate" if position == 1 else "other")
            else:
                reached.add("other")
    return reached


def open_gates(cells, cell, net, name, gates, extra=(), as_port=False):
    """Text of a copy of cell, named name, in which every transistor gate on net is moved to the net gates.

    The rest of net stays where it was. An instance whose port on net reaches only gates is moved whole, and one
    whose port reaches gates and other terminals is opened in a copy of its own. The gates net is an inner net of
    the copy, beside the extra lines, or with as_port a port added last."""
    if cell not in cells:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    copies, moved = [], 0

    def copy(cell, net, name, gates, extra, as_port):
        nonlocal moved
        body = cells[cell]
        ports = body.ports + ([gates] if as_port else [])
        lines = [" ".join([".subckt", name, *ports, *body.parameters])]
        for line in body.lines:
            if line.startswith("."):
                lines.append(line)
                continue
            element, nodes, model = split_element(line)
            words = line.split()
            if element.startswith("x") and model in cells:
                child = cells[model]
                opened = [position for position, node in enumerate(nodes) if node == net
                          and "gate" in gates_only(cells, model, child.ports[position])]
                if len(opened) > 1:
                    raise NetlistError(f"instance {element} of {cell} joins {net} to more than one port")
                for position in opened:
                    if gates_only(cells, model, child.ports[position]) == {"gate"}:
                        words[1 + position] = gates
                        moved += 1
                    else:
                        child_name = f"{model}_open_{child.ports[position]}"
                        if child_name not in {text.split()[1] for text in copies}:
                            copy(model, child.ports[position], child_name, f"{child.ports[position]}_gates", (),
                                 True)
                        words[1 + len(nodes)] = f"{gates} {child_name}"
            elif (KIT_MOSFET.fullmatch(model) or element.startswith("m")) and len(nodes) == 4 and nodes[1] == net:
                words[2] = gates
                moved += 1
            lines.append(" ".join(words))
        lines += list(extra)
        lines.append(f".ends {name}")
        copies.append("\n".join(lines))

    if "other" not in gates_only(cells, cell, net):
        raise NetlistError(f"net {net} of {cell} drives nothing but gates, so no loop opens there")
    copy(cell, net, name, gates, extra, as_port)
    if not moved:
        raise NetlistError(f"no transistor gate on net {net} of {cell}")
    return "\n\n".join(reversed(copies)) + "\n"
