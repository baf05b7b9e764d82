# Kit netlist reader

import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.I)


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int
    m: int
    params: tuple = ()

    @property
    def channel(self):
        return (self.drain, self.source)


@dataclass
class Cell:
    name: str
    ports: list
    directions: dict
    devices: list
    sources: dict = field(default_factory=dict)
    lines: dict = field(default_factory=dict)

    def where(self, device_name):
        # file and line of a device in the SPICE netlist, for messages
        return self.lines.get(device_name, self.sources.get("spice", self.name))

    @property
    def inputs(self):
        return [p for p in self.ports if self.directions[p] == "input"]

    @property
    def outputs(self):
        return [p for p in self.ports if self.directions[p] == "output"]

    @property
    def power(self):
        return self._rail("pmos")

    @property
    def ground(self):
        return self._rail("nmos")

    def _rail(self, kind):
        bulks = {d.bulk for d in self.devices if d.kind == kind}
        rails = [p for p in self.ports if p in bulks and self.directions[p] == "inout"]
        if len(rails) != 1:
            raise NetlistError(f"{self.name}: cannot tell the {kind} bulk rail from {sorted(bulks)}")
        return rails[0]


def parse_value(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{where}: cannot read the number '{text}'")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2).lower()]
    return value


def _logical_lines(path):
    # join continuation lines, keeping the first line number
    try:
        raw = Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the netlist ({error.strerror})") from None
    lines = []
    for number, text in enumerate(raw, 1):
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))
    return lines


def _subckt_block(path, name):
    lines = _logical_lines(path)
    start = None
    for index, (number, text) in enumerate(lines):
        words = text.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            start = index
            break
    if start is None:
        raise NetlistError(f"{path}: no subcircuit {name}")
    block = [lines[start]]
    for number, text in lines[start + 1:]:
        words = text.split()
        if words and words[0].lower() == ".ends":
            return block
        if words and words[0].lower() == ".subckt":
            raise NetlistError(f"{path}:{number}: subcircuit {name} (line {lines[start][0]}) "
                               f"has no .ends before the next .subckt")
        block.append((number, text))
    raise NetlistError(f"{path}:{lines[-1][0] if lines else 0}: subcircuit {name} "
                       f"(line {lines[start][0]}) is truncated: no .ends")


def _device(number, text, path, prefix):
    words = text.split()
    where = f"{path}:{number}"
    positional = [w for w in words if "=" not in w]
    assigned = [w for w in words if "=" in w]
    if len(positional) != 6:
        raise NetlistError(f"{where}: expected a device with four nodes and a model: {text.strip()}")
    name, drain, gate, source, bulk, model = positional
    if not name.upper().startswith(prefix):
        raise NetlistError(f"{where}: device {name} should start with {prefix}")
    if model not in MODELS:
        raise NetlistError(f"{where}: unknown device model '{model}' in {name}")
    params = {}
    for item in assigned:
        key, _, value = item.partition("=")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: device {name} has no {key}=")
    return Device(name=name[1:], kind=MODELS[model], model=model, drain=drain, gate=gate,
                  source=source, bulk=bulk,
                  w=parse_value(params["w"], where), l=parse_value(params["l"], where),
                  ng=int(parse_value(params.get("ng", "1"), where)),
                  m=int(parse_value(params.get("m", "1"), where)),
                  params=tuple(params.items()))


def read_spice(path, name):
    block = _subckt_block(path, name)
    number, header = block[0]
    ports = header.split()[2:]
    devices = []
    for number, text in block[1:]:
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        devices.append((number, _device(number, stripped, path, "X")))
    return ports, devices


def read_cdl(path, name):
    block = _subckt_block(path, name)
    number, header = block[0]
    ports = header.split()[2:]
    directions = None
    devices = []
    codes = {"I": "input", "O": "output", "B": "inout"}
    for number, text in block[1:]:
        stripped = text.strip()
        if stripped.upper().startswith("*.PININFO"):
            directions = {}
            for item in stripped.split()[1:]:
                pin, _, code = item.partition(":")
                if code.upper() not in codes:
                    raise NetlistError(f"{path}:{number}: unknown pin direction '{item}'")
                directions[pin] = codes[code.upper()]
            continue
        if not stripped or stripped.startswith("*"):
            continue
        devices.append((number, _device(number, stripped, path, "M")))
    if directions is None:
        raise NetlistError(f"{path}:{block[0][0]}: subcircuit {name} has no *.PININFO line")
    for pin in ports:
        if pin not in directions:
            raise NetlistError(f"{path}:{block[0][0]}: port {pin} of {name} has no *.PININFO direction")
    for pin in directions:
        if pin not in ports:
            raise NetlistError(f"{path}:{block[0][0]}: *.PININFO pin {pin} is not a port of {name}")
    return ports, directions, devices, block[0][0]


def read_cell(name, cdl_path, spice_path):
    cdl_ports, directions, cdl_devices, cdl_line = read_cdl(cdl_path, name)
    spice_ports, spice_devices = read_spice(spice_path, name)
    spice_line = _subckt_block(spice_path, name)[0][0]

    # compare the two views
    for pin in cdl_ports:
        if pin not in spice_ports:
            raise NetlistError(f"{spice_path}:{spice_line}: pin {pin} of {name} is in the CDL "
                               f"({cdl_path}:{cdl_line}) but not in the SPICE netlist")
    for pin in spice_ports:
        if pin not in cdl_ports:
            raise NetlistError(f"{cdl_path}:{cdl_line}: pin {pin} of {name} is in the SPICE netlist "
                               f"({spice_path}:{spice_line}) but not in the CDL")
    if cdl_ports != spice_ports:
        raise NetlistError(f"{spice_path}:{spice_line}: port order of {name} differs from the CDL")
    for path, devices in ((cdl_path, cdl_devices), (spice_path, spice_devices)):
        first = {}
        for number, device in devices:
            if device.name in first:
                raise NetlistError(f"{path}:{number}: device {device.name} of {name} is listed again "
                                   f"(first at line {first[device.name]})")
            first[device.name] = number
    cdl_by_name = {d.name: (n, d) for n, d in cdl_devices}
    spice_by_name = {d.name: (n, d) for n, d in spice_devices}
    for device_name, (number, device) in spice_by_name.items():
        if device_name not in cdl_by_name:
            raise NetlistError(f"{spice_path}:{number}: device X{device_name} of {name} is not in the CDL")
        cdl_number, other = cdl_by_name[device_name]
        for key in ("model", "drain", "gate", "source", "bulk", "w", "l", "ng", "m"):
            a, b = getattr(device, key), getattr(other, key)
            same = abs(a - b) <= 1e-6 * abs(a) if isinstance(a, float) else a == b
            if not same:
                raise NetlistError(f"{spice_path}:{number}: device X{device_name} of {name} has "
                                   f"{key} {a}, the CDL ({cdl_path}:{cdl_number}) has {b}")
    for device_name, (number, _) in cdl_by_name.items():
        if device_name not in spice_by_name:
            raise NetlistError(f"{cdl_path}:{number}: device M{device_name} of {name} is not in "
                               f"the SPICE netlist")
    if not spice_devices:
        raise NetlistError(f"{spice_path}:{spice_line}: subcircuit {name} has no devices")

    cell = Cell(name=name, ports=list(spice_ports), directions=directions,
                devices=[d for _, d in spice_devices],
                sources={"cdl": str(cdl_path), "spice": str(spice_path)},
                lines={d.name: f"{spice_path}:{n}" for n, d in spice_devices})
    # fail early when the rails cannot be told apart
    cell.power, cell.ground
    return cell


def kit_paths(pdk_root, pdk="ihp-sg13g2"):
    base = Path(pdk_root) / pdk / "libs.ref" / "sg13g2_stdcell"
    return base / "cdl" / "sg13g2_stdcell.cdl", base / "spice" / "sg13g2_stdcell.spice"


def subckt_text(cell, name=None):
    # devices with m=N are written as N instances because ngspice can drop m= on a subcircuit
    lines = [f".subckt {name or cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        params = [f"w={device.w:.6g}", f"l={device.l:.6g}", f"ng={device.ng}"]
        params += [f"{k}={v}" for k, v in device.params if k not in ("w", "l", "ng", "m")]
        for copy in range(device.m):
            suffix = "" if device.m == 1 else f"_{copy}"
            lines.append(f"X{device.name}{suffix} {device.drain} {device.gate} {device.source} "
                         f"{device.bulk} {device.model} {' '.join(params)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
