# ============================================================================
# netlist.py   Extracted devices sorted into schematic order
# ============================================================================
#
# ngspice draws each device's mismatch in netlist order. An extracted netlist
# is flat and in the extractor's order, so its devices are put into the order
# in which ngspice expands the schematic, each beside its schematic twin:
# parallel fingers are merged into one device, nets are matched by colour
# refinement over the device graph, and every net takes its flattened
# schematic name (x1/n becomes x1_n).
#
# The kit's MOS models take a device's draw from another set of random
# numbers when junction areas are given than when they are left to the
# model. Every device written here therefore carries its areas: the
# extracted ones, or for a schematic device those that the model would
# compute, so a schematic and its extraction draw alike.

import dataclasses
import re
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
# relative tolerance of sizes, as in LVS
TOLERANCE = 0.01
# diffusion lengths and least finger width of the kit's sg13_lv models
END_DIFFUSION = 0.34e-6
SHARED_DIFFUSION = 0.38e-6
LEAST_WIDTH = 0.15e-6
AREAS = ("as", "ad", "ps", "pd")


class NetlistError(ValueError):
    """A netlist that cannot be read, or that does not match its schematic."""


@dataclasses.dataclass
class Element:
    name: str
    nets: list
    model: str = ""
    params: dict = dataclasses.field(default_factory=dict)
    text: str = ""

    @property
    def is_mos(self):
        return bool(MOS.match(self.model))


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    elements: list


def value(text):
    """A SPICE number such as 0.15u, 55.5f or 1e-6."""
    found = NUMBER.match(text.lower())
    if not found:
        raise NetlistError(f"{text!r} is not a number")
    return float(found.group(1)) * SUFFIX.get(found.group(2) or "", 1.0)


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line comes first")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.lower() for line in joined]


def _element(line):
    words = line.split()
    plain = [word for word in words if "=" not in word]
    params = {}
    for word in words[len(plain):]:
        if "=" not in word:
            raise NetlistError(f"{words[0]}: {word!r} follows the parameters")
        key, _, setting = word.partition("=")
        params[key] = setting
    kind = words[0][0]
    if kind == "x":
        if len(plain) < 3:
            raise NetlistError(f"{words[0]}: an instance needs nets and a subcircuit")
        return Element(plain[0], plain[1:-1], plain[-1], params, line)
    if kind in "crl":
        if len(plain) < 4:
            raise NetlistError(f"{words[0]}: a two-terminal element needs two nets and a value")
        return Element(plain[0], plain[1:3], "", params, line)
    raise NetlistError(f"{words[0]}: element kind {kind!r} is not expected here")


def parse(text):
    """The subcircuits of a netlist, by name."""
    subckts = {}
    current = None
    for line in _lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} starts inside {current.name}")
            if len(words) < 2:
                raise NetlistError("a .subckt line without a name")
            current = Subckt(words[1], [word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            subckts[current.name] = current
            current = None
        elif words[0].startswith("."):
            continue
        elif current is not None:
            current.elements.append(_element(line))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends, so the netlist was cut short")
    return subckts


def read(*paths):
    subckts = {}
    for path in paths:
        subckts |= parse(Path(path).read_text())
    return subckts


def flatten(subckts, top):
    """The leaf elements of a subcircuit in ngspice's expansion order, named
    and wired by the flattened schematic names."""
    if top not in subckts:
        raise NetlistError(f"no subcircuit {top}")
    flat = []

    def expand(subckt, prefix, binding):
        for element in subckt.elements:
            nets = [binding.get(net, prefix + net) for net in element.nets]
            if element.model in subckts:
                child = subckts[element.model]
                if len(child.ports) != len(nets):
                    raise NetlistError(f"{prefix}{element.name}: {len(nets)} nets for the {len(child.ports)} ports of {child.name}")
                expand(child, f"{prefix}{element.name}_", dict(zip(child.ports, nets)))
            else:
                flat.append(dataclasses.replace(element, name=prefix + element.name, nets=nets))

    root = subckts[top]
    expand(root, "", {port: port for port in root.ports})
    return flat


# ----------------------------------------------------------------------------
# Devices and their twins
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Device:
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    fingers: int
    parts: list

    @property
    def size(self):
        return (self.model, _round(self.width), _round(self.length), self.fingers)


def _round(number):
    return float(f"{number:.2g}")


def _size(element, key, default=None):
    if key not in element.params:
        if default is None:
            raise NetlistError(f"{element.name} has no {key}")
        return default
    return value(element.params[key])


def schematic_devices(flat):
    devices = []
    for element in flat:
        if not element.is_mos:
            continue
        if len(element.nets) != 4:
            raise NetlistError(f"{element.name}: a MOS device has four nets")
        drain, gate, source, bulk = element.nets
        devices.append(Device(element.model, drain, gate, source, bulk, _size(element, "w"), _size(element, "l"),
                              int(_size(element, "ng", 1)), [element]))
    return devices


def merged_devices(elements):
    """Extracted MOS fingers merged where they share model, length and nets."""
    groups = {}
    for element in elements:
        if not element.is_mos:
            continue
        if len(element.nets) != 4:
            raise NetlistError(f"{element.name}: a MOS device has four nets")
        drain, gate, source, bulk = element.nets
        length = _size(element, "l")
        key = (element.model, _round(length), gate, bulk, frozenset((drain, source)))
        groups.setdefault(key, []).append(element)
    devices = []
    for (model, length, gate, bulk, _), parts in groups.items():
        drain, _, source, _ = parts[0].nets
        width = sum(_size(part, "w") for part in parts)
        fingers = sum(int(_size(part, "ng", 1)) for part in parts)
        devices.append(Device(model, drain, gate, source, bulk, width, _size(parts[0], "l"), fingers, parts))
    return devices


# ----------------------------------------------------------------------------
# Net matching
# ----------------------------------------------------------------------------

class _Graph:
    def __init__(self, devices, named):
        self.devices = devices
        self.nets = []
        for device in devices:
            for net in (device.drain, device.gate, device.source, device.bulk):
                if net not in self.nets:
                    self.nets.append(net)
        self.colour = {net: ("name", net) if net in named else ("anonymous",) for net in self.nets}
        self.touches = {net: [] for net in self.nets}
        for index, device in enumerate(devices):
            for role, net in (("sd", device.drain), ("g", device.gate), ("sd", device.source), ("b", device.bulk)):
                self.touches[net].append((index, role))

    def device_colour(self, device):
        return (device.size, self.colour[device.gate], tuple(sorted((self.colour[device.drain], self.colour[device.source]))),
                self.colour[device.bulk])


def _refine(graphs, codes):
    def code(signature):
        return codes.setdefault(signature, len(codes))

    for graph in graphs:
        graph.colour = {net: code(colour) for net, colour in graph.colour.items()}
    count = None
    while True:
        for graph in graphs:
            devices = [graph.device_colour(device) for device in graph.devices]
            graph.colour = {net: code((graph.colour[net], tuple(sorted((devices[index], role) for index, role in graph.touches[net]))))
                            for net in graph.nets}
        distinct = len({colour for graph in graphs for colour in graph.colour.values()})
        if distinct == count:
            return
        count = distinct


def match_nets(schematic, extracted):
    """Each extracted net's schematic name. Nets that the connections cannot
    tell apart (cells in the same place of a symmetric ring) are paired in
    order of first appearance."""
    named = {net for device in schematic for net in (device.drain, device.gate, device.source, device.bulk)}
    mine = _Graph(schematic, named)
    theirs = _Graph(extracted, named & {net for device in extracted for net in (device.drain, device.gate, device.source, device.bulk)})
    for net in mine.nets:
        if mine.colour[net][0] == "name" and net not in theirs.colour:
            mine.colour[net] = ("anonymous",)
    codes = {}
    while True:
        _refine([mine, theirs], codes)
        classes = {}
        for side, graph in ((0, mine), (1, theirs)):
            for net in graph.nets:
                classes.setdefault(graph.colour[net], ([], []))[side].append(net)
        for colour, (ours, others) in classes.items():
            if len(ours) != len(others):
                example = (ours or others)[0]
                raise NetlistError(f"the extracted netlist does not match its schematic near net {example}")
        open_classes = [pair for pair in classes.values() if len(pair[0]) > 1]
        if not open_classes:
            return {others[0]: ours[0] for ours, others in classes.values()}
        ours, others = min(open_classes, key=lambda pair: mine.nets.index(pair[0][0]))
        mark = ("pick", len(codes))
        mine.colour[ours[0]] = mark
        theirs.colour[others[0]] = mark


def junctions(model, width, fingers):
    """The source and drain areas and perimeters that an sg13_lv model
    computes for itself when they are not given."""
    if not model.startswith("sg13_lv_"):
        raise NetlistError(f"no junction rule for {model}")
    finger = max(width / fingers, LEAST_WIDTH)
    z1, z2 = END_DIFFUSION, SHARED_DIFFUSION
    if fingers % 2:
        area = finger * (z1 + (fingers - 1) / 2 * z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2)
        return {"as": area, "ad": area, "ps": perimeter, "pd": perimeter}
    inner = max(fingers - 2, 0) / 2
    return {
        "as": finger * (2 * z1 + inner * z2),
        "ad": finger * z2 / 2 * fingers,
        "ps": 2 * (finger * (2 + inner) + 2 * z1 + inner * z2),
        "pd": (finger + z2) * fingers,
    }


def with_areas(flat):
    """Schematic elements, each MOS device with its junction areas given."""
    given = []
    for element in flat:
        if element.is_mos and not all(key in element.params for key in AREAS):
            width, fingers = _size(element, "w"), int(_size(element, "ng", 1))
            params = dict(element.params) | {key: f"{number:.6g}" for key, number in junctions(element.model, width, fingers).items()}
            words = [element.name, *element.nets, element.model] + [f"{key}={setting}" for key, setting in params.items()]
            element = dataclasses.replace(element, params=params, text=" ".join(words))
        given.append(element)
    return given


def _close(first, second):
    return abs(first - second) <= TOLERANCE * max(abs(first), abs(second))


def sort(flat, extracted, name):
    """The extracted subcircuit as text, its devices in the order of the
    flattened schematic and its nets under their schematic names."""
    schematic = schematic_devices(flat)
    # Dummies with drain, gate and source on one net have no schematic twin.
    # They follow every matched device, so the matched draws keep their order.
    dummies = [element for element in extracted.elements if element.is_mos and len(set(element.nets[:3])) == 1]
    devices = merged_devices([element for element in extracted.elements if not any(element is dummy for dummy in dummies)])
    models = {device.model for device in schematic}
    for element in extracted.elements:
        if element.name[0] == "x" and not element.is_mos and element.model not in models:
            raise NetlistError(f"{element.name}: {element.model} has no counterpart in the schematic")
    if len(devices) != len(schematic):
        raise NetlistError(f"{len(devices)} extracted devices after merging fingers, {len(schematic)} in the schematic")
    rename = match_nets(schematic, devices)

    twins = {}
    for device in devices:
        key = (device.model, rename[device.gate], frozenset((rename[device.drain], rename[device.source])), rename[device.bulk])
        twins[key] = device
    lines = [f".subckt {name} {' '.join(rename.get(port, port) for port in extracted.ports)}"]
    for index, device in enumerate(schematic):
        key = (device.model, device.gate, frozenset((device.drain, device.source)), device.bulk)
        twin = twins.get(key)
        if twin is None:
            raise NetlistError(f"{device.parts[0].name} has no extracted twin")
        if not (_close(twin.width, device.width) and _close(twin.length, device.length) and twin.fingers == device.fingers):
            raise NetlistError(f"{device.parts[0].name}: extracted w={twin.width:.4g} l={twin.length:.4g} ng={twin.fingers}, "
                               f"schematic w={device.width:.4g} l={device.length:.4g} ng={device.fingers}")
        lines.append(_device_line(f"x{index}", device, twin, rename))
    for index, element in enumerate(dummies):
        nets = " ".join(rename.get(net, net) for net in element.nets)
        words = element.text.split()
        lines.append(" ".join([f"xdummy{index}", nets] + words[1 + len(element.nets):]))
    for element in extracted.elements:
        if not element.is_mos:
            nets = " ".join(rename.get(net, net) for net in element.nets)
            words = element.text.split()
            lines.append(" ".join([element.name, nets] + words[1 + len(element.nets):]))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def _device_line(label, device, twin, rename):
    params = {key: setting for key, setting in twin.parts[0].params.items() if key not in ("w", "l", "ng", "m")}
    for drain_side, source_side in (("ad", "as"), ("pd", "ps")):
        if all(drain_side in part.params and source_side in part.params for part in twin.parts):
            drain_total = source_total = 0.0
            for part in twin.parts:
                flipped = rename[part.nets[0]] != device.drain
                drain_total += value(part.params[source_side if flipped else drain_side])
                source_total += value(part.params[drain_side if flipped else source_side])
            params[drain_side] = f"{drain_total:.6g}"
            params[source_side] = f"{source_total:.6g}"
        else:
            defaults = junctions(device.model, twin.width, twin.fingers)
            params[drain_side] = f"{defaults[drain_side]:.6g}"
            params[source_side] = f"{defaults[source_side]:.6g}"
    sizes = f"w={twin.width:.6g} l={twin.length:.6g} ng={twin.fingers}"
    extra = " ".join(f"{key}={setting}" for key, setting in sorted(params.items()))
    nets = f"{device.drain} {device.gate} {device.source} {device.bulk}"
    return f"{label} {nets} {device.model} {sizes} {extra}".rstrip()


def flat_text(flat, ports, name):
    """A flattened schematic as one subcircuit."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    for element in flat:
        words = element.text.split()
        lines.append(" ".join([element.name, *element.nets] + words[1 + len(element.nets):]))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
