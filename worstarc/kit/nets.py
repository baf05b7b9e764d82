# RC net cases

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

KINDS = {
    "lumped": ("ohm", "ff"),
    "pi": ("near_ff", "ohm", "far_ff"),
    "ladder": ("length_um", "segments", "ohm_per_um", "ff_per_um"),
}
OPTIONAL = ("pin_ohm", "receivers")
LADDER_OPTIONAL = ("far_ff",)          # a lumped load beyond the far end
CASES = Path("tests") / "cases" / "nets"


class NetError(Exception):
    pass


@dataclass
class Net:
    name: str
    kind: str
    source: str
    resistors: list
    capacitors: list
    pin_ohm: float = 0.0
    receivers: int = 1

    @property
    def total_ohm(self):
        return sum(ohm for _, _, ohm in self.resistors)

    @property
    def total_ff(self):
        return sum(ff for _, ff in self.capacitors)

    @property
    def far(self):
        return max(node for _, node, _ in self.resistors)


def key_line(text, key):
    """Line number of a top-level key or table, for error messages."""
    for number, line in enumerate(text.splitlines(), 1):
        if line.split("=", 1)[0].strip() == key and "=" in line or line.strip() == f"[{key}]":
            return number
    return 1


def read_case(path, what, error_class):
    """Text and table of a TOML case file, or error_class naming the file."""
    try:
        text = Path(path).read_text()
        return text, tomllib.loads(text)
    except OSError as error:
        raise error_class(f"{path}: cannot read the {what} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise error_class(f"{path}: {error}") from None


def read_net(path):
    path = Path(path)
    text, data = read_case(path, "net case", NetError)

    # check the keys
    kind = data.get("kind")
    if kind not in KINDS:
        raise NetError(f"{path}:{key_line(text, 'kind')}: kind is {kind!r}, "
                       f"expected one of {', '.join(KINDS)}")
    needed = KINDS[kind]
    optional = OPTIONAL + (LADDER_OPTIONAL if kind == "ladder" else ())
    for key in data:
        if key != "kind" and key not in needed and key not in optional:
            raise NetError(f"{path}:{key_line(text, key)}: unknown key '{key}' for a {kind} net")
    values = {}
    for key in needed + optional:
        if key not in data:
            if key in optional:
                continue
            raise NetError(f"{path}: a {kind} net needs '{key}'")
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise NetError(f"{path}:{key_line(text, key)}: '{key}' must be a number, not {value!r}")
        if not math.isfinite(value) or value < 0 or (value == 0 and key != "pin_ohm"):
            raise NetError(f"{path}:{key_line(text, key)}: '{key}' must be positive, not {value}")
        values[key] = float(value)

    # check the receiver count
    receivers = values.get("receivers", 1.0)
    if receivers != int(receivers):
        raise NetError(f"{path}:{key_line(text, 'receivers')}: 'receivers' must be a whole number, "
                       f"not {data['receivers']}")
    receivers = int(receivers)
    if receivers > 1 and not values.get("pin_ohm"):
        raise NetError(f"{path}:{key_line(text, 'receivers')}: {receivers} receivers need a pin_ohm "
                       f"to join them to the wire")

    # expand into nodes, node 0 being the driver pin
    if kind == "lumped":
        resistors = [(0, 1, values["ohm"])]
        capacitors = [(0, values["ff"])]
    elif kind == "pi":
        resistors = [(0, 1, values["ohm"])]
        capacitors = [(0, values["near_ff"]), (1, values["far_ff"])]
    else:
        segments = values["segments"]
        if segments != int(segments):
            raise NetError(f"{path}:{key_line(text, 'segments')}: 'segments' must be a whole number, "
                           f"not {data['segments']}")
        segments = int(segments)
        ohm = values["length_um"] * values["ohm_per_um"] / segments
        ff = values["length_um"] * values["ff_per_um"] / segments

        # split into pi sections, so each end node carries half a segment
        resistors = [(k, k + 1, ohm) for k in range(segments)]
        capacitors = [(k, ff if 0 < k < segments else ff / 2) for k in range(segments + 1)]
        if "far_ff" in values:
            capacitors.append((segments, values["far_ff"]))
    return Net(path.stem, kind, str(path), resistors, capacitors, values.get("pin_ohm", 0.0), receivers)


def receiver_names(net):
    """Receiver nodes of the net's own views: far, or far1 to farN when it has several."""
    if net.receivers == 1:
        return ["far"]
    return [f"far{number}" for number in range(1, net.receivers + 1)]


def _drivers(driver):
    return [driver] if isinstance(driver, str) else list(driver)


def _layout(net, name, driver, receivers):
    """Node names for the expanded net and the extra pin resistors. A net of several three-state
    drivers joins each of them to the near end through a pin resistor."""
    drivers = _drivers(driver)
    if not receivers:
        raise NetError(f"{net.source}: net {name} is given no receiver")
    for pins, what in ((receivers, "receivers"), (drivers, "drivers")):
        if len(pins) > 1 and net.pin_ohm == 0:
            raise NetError(f"{net.source}: net {name} has {len(pins)} {what}, "
                           f"which needs a pin_ohm to join them to the wire")
    far = net.far
    names = {0: drivers[0] if len(drivers) == 1 else f"{name}:0"}
    for node in range(1, far + 1):
        names[node] = f"{name}:{node}"
    extra = [(pin, names[0], net.pin_ohm) for pin in drivers] if len(drivers) > 1 else []
    if net.pin_ohm:
        extra += [(names[far], receiver, net.pin_ohm) for receiver in receivers]
    else:
        names[far] = receivers[0]
    resistors = [(names[a], names[b], ohm) for a, b, ohm in net.resistors] + extra
    capacitors = [(names[node], ff) for node, ff in net.capacitors]
    return resistors, capacitors


def spef_net(net, name, driver, receivers):
    """One *D_NET section, with pins written as instance:pin."""
    resistors, capacitors = _layout(net, name, driver, receivers)
    lines = [f"*D_NET {name} {net.total_ff:.6g}", "*CONN"] + [f"*I {pin} O" for pin in _drivers(driver)]
    lines += [f"*I {receiver} I" for receiver in receivers]
    lines.append("*CAP")
    lines += [f"{index} {node} {ff:.6g}" for index, (node, ff) in enumerate(capacitors, 1)]
    lines.append("*RES")
    lines += [f"{index} {a} {b} {ohm:.6g}" for index, (a, b, ohm) in enumerate(resistors, 1)]
    lines.append("*END")
    return "\n".join(lines) + "\n"


def spef_file(design, sections):
    header = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        '*DATE ""',
        '*VENDOR "worstarc"',
        '*PROGRAM "worstarc.kit.nets"',
        '*VERSION "1"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
    ]
    return "\n".join(header) + "\n\n" + "\n".join(sections)


def spice_net(net, name, driver, receivers):
    """R and C elements, with the SPEF delimiter in node names turned into an underscore."""
    def node(text):
        return text.replace(":", "_")

    resistors, capacitors = _layout(net, name, driver, receivers)
    lines = [f"* net {name} ({net.kind}, {sum(ohm for _, _, ohm in resistors):.6g} ohm, "
             f"{net.total_ff:.6g} fF)"]
    lines += [f"r{name}_{index} {node(a)} {node(b)} {ohm:.6g}"
              for index, (a, b, ohm) in enumerate(resistors, 1)]
    lines += [f"c{name}_{index} {node(n)} 0 {ff:.6g}f"
              for index, (n, ff) in enumerate(capacitors, 1)]
    return "\n".join(lines) + "\n"


@dataclass
class Matrices:
    nodes: list
    conductance: numpy.ndarray
    capacitance: numpy.ndarray
    driver: int
    receivers: list


def matrices(net):
    """Nodal conductance (S) and capacitance (F) of the net, on the nodes of its SPEF and SPICE views."""
    receivers = receiver_names(net)
    resistors, capacitors = _layout(net, net.name, "driver", receivers)

    # number the nodes, driver first
    nodes = ["driver"]
    for a, b, _ in resistors:
        nodes += [node for node in (a, b) if node not in nodes]
    nodes += [node for node, _ in capacitors if node not in nodes]
    index = {node: number for number, node in enumerate(nodes)}

    # stamp the resistors and capacitors
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for a, b, ohm in resistors:
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohm
        conductance[j, j] += 1 / ohm
        conductance[i, j] -= 1 / ohm
        conductance[j, i] -= 1 / ohm
    capacitance = numpy.zeros((len(nodes), len(nodes)))
    for node, ff in capacitors:
        capacitance[index[node], index[node]] += ff * 1e-15
    return Matrices(nodes, conductance, capacitance, index["driver"], [index[name] for name in receivers])


def spice_subckt(net):
    """The net as a subcircuit with the driver and the receivers as its ports."""
    receivers = receiver_names(net)
    body = spice_net(net, net.name, "driver", receivers)
    return f".subckt {net.name} driver {' '.join(receivers)}\n{body}.ends {net.name}\n"
