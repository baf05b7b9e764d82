# Deck writing

from importlib import resources
from string import Template

from .netlist import subckt_text

RAMP_SEGMENTS = 40


def template(name):
    return Template(resources.files("worstarc").joinpath("decks", name).read_text())


def cell_deck(cell, corner, arcs):
    drivers = "\n".join(f"v{pin} {pin} 0 pwl(0 0 1 0)" for pin in cell.inputs)
    loads = "\n".join(f"cload_{pin} {pin} load_{pin} 1f\nvload_{pin} load_{pin} 0 dc 0"
                      for pin in cell.outputs)
    connections = " ".join("vdd" if p == cell.power else "vss" if p == cell.ground else p
                           for p in cell.ports)
    return template("cell.sp").substitute(
        cell=cell.name, corner=corner.name, section=corner.section, vdd=f"{corner.vdd:g}",
        temp=f"{corner.temp:g}", arcs=", ".join(arcs) or "no arcs", subckt=subckt_text(cell),
        drivers=drivers, loads=loads, connections=connections)


def ramp(start, full, vdd, rising):
    # straight ramp in equal segments so that ngspice steps onto every breakpoint
    points = [(0.0, 0.0 if rising else vdd)]
    for step in range(RAMP_SEGMENTS + 1):
        fraction = step / RAMP_SEGMENTS
        points.append((start + full * fraction, vdd * (fraction if rising else 1 - fraction)))
    return points


def pwl_vector(points):
    return "[ " + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + " ]"


def point_commands(cell, related, rising, side, output, load, start, full, vdd, stop, step):
    lines = [f"alter @v{related}[pwl] = {pwl_vector(ramp(start, full, vdd, rising))}"]
    for pin in cell.inputs:
        if pin != related:
            level = vdd if side[pin] else 0.0
            lines.append(f"alter @v{pin}[pwl] = {pwl_vector([(0.0, level), (1.0, level)])}")
    for pin in cell.outputs:
        lines.append(f"alter cload_{pin} = {load:.6e}")
    lines.append(f"tran {step:.4e} {stop:.6e} 0 {step:.4e}")
    return "\n".join(lines)
