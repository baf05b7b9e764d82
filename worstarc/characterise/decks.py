# Deck writing

from dataclasses import dataclass
from importlib import resources
from string import Template

from ..kit.netlist import subckt_text

RAMP_SEGMENTS = 40


def template(name):
    return Template(resources.files(__package__).joinpath("decks", name).read_text())


# a three-state output also has a source behind a series resistor and a switch: it holds the pin at
# the other rail before an enable edge, pulls it through 10 kOhm on a disable edge, drives it as a
# ramp to measure its capacitance with the driver off, and is cut off for every other arc
FORCE = """* three-state output {pin}: forcing source, series resistor and switch
vforce_{pin} force_{pin} 0 pwl(0 0 1 0)
rforce_{pin} force_{pin} switch_{pin} 1
sforce_{pin} switch_{pin} {pin} control_{pin} 0 swforce
vcontrol_{pin} control_{pin} 0 pwl(0 0 1 0)"""
SWITCH_MODEL = ".model swforce sw vt=0.5 vh=0.1 ron=1 roff=1e12"
ON, OFF = 1.0, 0.0


def cell_deck(cell, corner, arcs, floating=()):
    drivers = "\n".join(f"v{pin} {pin} 0 pwl(0 0 1 0)" for pin in cell.inputs)
    loads = "\n".join(f"cload_{pin} {pin} load_{pin} 1f\nvload_{pin} load_{pin} 0 dc 0"
                      for pin in cell.outputs)
    if floating:
        loads += "\n" + "\n".join(FORCE.format(pin=pin) for pin in floating) + "\n" + SWITCH_MODEL
    return template("cell.sp").substitute(
        cell=cell.name, corner=corner.name, section=corner.section, vdd=f"{corner.vdd:g}",
        temp=f"{corner.temp:g}", arcs=", ".join(arcs) or "no arcs", subckt=subckt_text(cell),
        drivers=drivers, loads=loads, connections=connections(cell, lambda pin: pin))


def net_deck(title, corner, cells, inputs, instances, loads):
    """A testbench of kit cells, their inputs and the nets and loads that they drive; the caller
    ends it with a control block or with .end."""
    return template("net.sp").substitute(
        title=title, corner=corner.name, section=corner.section, vdd=f"{corner.vdd:g}",
        temp=f"{corner.temp:g}", subckts="\n".join(subckt_text(cell) for cell in cells),
        inputs="\n".join(inputs), cells="\n".join(instances), loads="\n".join(loads))


def connections(cell, node):
    # supplies by name, every other port through node()
    return " ".join("vdd" if p == cell.power else "vss" if p == cell.ground else node(p) for p in cell.ports)


def lumped_deck(cell, corner, floating=()):
    """One cell driving a capacitor from each output, with the element names of the cell deck, so
    that point_commands drive it."""
    inputs = [f"v{pin} {pin} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    loads = [f"cload_{pin} {pin} load_{pin} 1f\nvload_{pin} load_{pin} 0 dc 0" for pin in cell.outputs]
    if floating:
        loads += [FORCE.format(pin=pin) for pin in floating] + [SWITCH_MODEL]
    instance = f"xdut {connections(cell, lambda pin: pin)} {cell.name}"
    return net_deck(f"{cell.name} into lumped loads", corner, [cell], inputs, [instance], loads) + ".end\n"


def rc_deck(cell, corner, floating, net, receiver, receiver_pin, side, receiver_load):
    """One cell driving an RC net with a receiver cell at every far end, each with its other
    inputs at the levels of side (volts) and its outputs loaded by receiver_load (F). The driving
    cell keeps the element names of the cell deck, and its own capacitor stays in place for
    point_commands to set."""
    from ..kit.nets import receiver_names, spice_subckt

    inputs = [f"v{pin} {pin} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    inputs += [f"vside_{pin} side_{pin} 0 dc {level:g}" for pin, level in sorted(side.items())]
    output = cell.outputs[0]
    ends = receiver_names(net)
    instances = [f"xdut {connections(cell, lambda pin: pin)} {cell.name}",
                 f"xnet {output} {' '.join(ends)} {net.name}"]
    loads = [spice_subckt(net).rstrip()]
    for number, end in enumerate(ends, 1):
        def node(pin, number=number, end=end):
            if pin == receiver_pin:
                return end
            return f"side_{pin}" if pin in receiver.inputs else f"r{number}_{pin}"
        instances.append(f"xr{number} {connections(receiver, node)} {receiver.name}")
        loads += [f"cr{number}_{pin} r{number}_{pin} 0 {receiver_load:.6e}" for pin in receiver.outputs]
    loads += [f"cload_{pin} {pin} load_{pin} 1f\nvload_{pin} load_{pin} 0 dc 0" for pin in cell.outputs]
    if floating:
        loads += [FORCE.format(pin=pin) for pin in floating] + [SWITCH_MODEL]
    cells = [cell] + ([receiver] if receiver.name != cell.name else [])
    return net_deck(f"{cell.name} into {net.name}", corner, cells, inputs, instances, loads) + ".end\n"


def ramp_time(header, slew, rising):
    """Full 0 to 100 % time of a straight ramp whose slew, between the library's thresholds of
    that edge and over its derate, is the index value."""
    edge = "rise" if rising else "fall"
    lower = header.number(f"slew_lower_threshold_pct_{edge}")
    upper = header.number(f"slew_upper_threshold_pct_{edge}")
    return slew * header.time_scale * header.derate / ((upper - lower) / 100)


def ramp(start, full, vdd, rising):
    # straight ramp in equal segments so that ngspice steps onto every breakpoint
    points = [(0.0, 0.0 if rising else vdd)]
    for step in range(RAMP_SEGMENTS + 1):
        fraction = step / RAMP_SEGMENTS
        points.append((start + full * fraction, vdd * (fraction if rising else 1 - fraction)))
    return points


def pwl_vector(points):
    return "[ " + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + " ]"


def constant(level):
    return pwl_vector([(0.0, level), (1.0, level)])


@dataclass(frozen=True)
class Force:
    """What the source on a three-state output does during one point."""

    source: list          # PWL points of the forcing source
    resistance: float     # series resistor, ohm
    control: list         # PWL points of the switch control (1 closed, 0 open)

    def commands(self, pin):
        return [f"alter @vforce_{pin}[pwl] = {pwl_vector(self.source)}",
                f"alter rforce_{pin} = {self.resistance:.6g}",
                f"alter @vcontrol_{pin}[pwl] = {pwl_vector(self.control)}"]


def cut_off():
    return Force([(0.0, 0.0), (1.0, 0.0)], 1.0, [(0.0, OFF), (1.0, OFF)])


def hold_until(level, release):
    # holds the pin at a level, then opens the switch over the last fifth of the time before release
    return Force([(0.0, level), (1.0, level)], 1.0,
                 [(0.0, ON), (release * 0.8, ON), (release, OFF), (1.0, OFF)])


def pull(level, resistance):
    return Force([(0.0, level), (1.0, level)], resistance, [(0.0, ON), (1.0, ON)])


def drive(points):
    return Force(points, 1.0, [(0.0, ON), (1.0, ON)])


def point_commands(cell, related, rising, side, output, load, start, full, vdd, stop, step, forces=None):
    lines = []
    if related is not None:
        lines.append(f"alter @v{related}[pwl] = {pwl_vector(ramp(start, full, vdd, rising))}")
    for pin in cell.inputs:
        if pin != related:
            level = vdd if side[pin] else 0.0
            lines.append(f"alter @v{pin}[pwl] = {constant(level)}")
    for pin in cell.outputs:
        lines.append(f"alter cload_{pin} = {load:.6e}")
    for pin, force in (forces or {}).items():
        lines += force.commands(pin)
    lines.append(f"tran {step:.4e} {stop:.6e} 0 {step:.4e}")
    return "\n".join(lines)
