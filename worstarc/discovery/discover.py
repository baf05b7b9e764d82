# Function and arc discovery

import itertools
from dataclasses import dataclass, field

import networkx
import sympy

from ..kit.netlist import NetlistError, kit_paths, read_cell
from ..kit.ngspice import pdk_root


@dataclass
class Stage:
    output: str
    pulldown: list
    pullup: list

    def value(self, on):
        for path in self.pulldown + self.pullup:
            for device in path:
                if on[device.name] is None:
                    raise NetlistError(f"gate {device.gate} of {device.name} is read before it is driven")
        down = any(all(on[d.name] for d in path) for path in self.pulldown)
        up = any(all(on[d.name] for d in path) for path in self.pullup)
        if down and up:
            return "X"
        if down:
            return 0
        if up:
            return 1
        return "Z"

    def active(self, on):
        devices = set()
        for path in self.pulldown + self.pullup:
            if all(on[d.name] for d in path):
                devices.update(d.name for d in path)
        return frozenset(devices)


@dataclass
class Cube:
    when: dict
    sense: str
    states: list
    level: object = None  # three-state arcs: the level that the output is driven to in these states


@dataclass
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    cubes: list

    @property
    def states(self):
        return [state for cube in self.cubes for state in cube.states]

    @property
    def name(self):
        # enable and disable arcs share their pins, so their type is part of the name
        arc = f"{self.related_pin}->{self.pin}"
        return arc if self.timing_type == "combinational" else f"{arc}({self.timing_type})"

    @property
    def conditional(self):
        """Whether the arc gets one when arc per cube besides its default arc.

        A combinational arc needs them when it has more than one cube. The cubes of a three-state
        arc that drive the output to different levels are its rise and fall tables, so it needs
        them only when two cubes drive the same level."""
        if self.timing_type == "combinational":
            return len(self.cubes) > 1
        levels = [cube.level for cube in self.cubes]
        return len(levels) != len(set(levels))


@dataclass
class Discovery:
    cell: object
    stages: list
    order: list
    functions: dict
    three_state: dict
    tables: dict
    arcs: list = field(default_factory=list)


def _check_nodes(cell):
    # a node inside the cell that one channel alone reaches, and no gate reads, ends a broken chain
    rails = {cell.power, cell.ground}
    channel, gates = {}, {}
    for device in cell.devices:
        for node in {device.drain, device.source}:
            channel.setdefault(node, []).append(device)
        gates.setdefault(device.gate, []).append(device)
    for node, devices in channel.items():
        if node in rails or node in cell.ports or len(devices) > 1 or node in gates:
            continue
        device = devices[0]
        terminal = "drain" if device.drain == node else "source"
        raise NetlistError(f"{cell.where(device.name)}: {cell.name}: node {node} reaches only the "
                           f"{terminal} of X{device.name}, so a device in series with it is missing")
    for node, devices in gates.items():
        if node not in channel and node not in rails and node not in cell.inputs:
            raise NetlistError(f"{cell.where(devices[0].name)}: {cell.name}: gate {node} of "
                               f"X{devices[0].name} is driven by no device")


def _stages(cell):
    power, ground = cell.power, cell.ground
    _check_nodes(cell)
    rails = {power, ground}
    graph = networkx.MultiGraph()
    for device in cell.devices:
        graph.add_edge(device.drain, device.source, key=device.name, device=device)

    gate_nodes = {d.gate for d in cell.devices}
    inner = graph.subgraph(n for n in graph.nodes if n not in rails)
    stages = []
    for component in networkx.connected_components(inner):
        outputs = sorted(n for n in component if n in gate_nodes or n in cell.outputs)
        outputs = [n for n in outputs if n not in cell.inputs]
        for node in outputs:
            paths = {}
            for kind, rail, other in (("nmos", ground, power), ("pmos", power, ground)):
                sub = networkx.MultiGraph()
                sub.add_nodes_from([node, rail])
                for u, v, key, data in graph.edges(keys=True, data=True):
                    device = data["device"]
                    if device.kind == kind and other not in (u, v) and \
                            (u in component or u == rail) and (v in component or v == rail):
                        sub.add_edge(u, v, key=key, device=device)
                found = []
                for edge_path in networkx.all_simple_edge_paths(sub, node, rail):
                    found.append([sub.edges[u, v, key]["device"] for u, v, key in edge_path])
                paths[kind] = found
            stages.append(Stage(node, paths["nmos"], paths["pmos"]))
    for node in cell.outputs:
        if node not in {s.output for s in stages}:
            raise NetlistError(f"{cell.name}: output {node} is not driven by any device")
    return stages


def _order(cell, stages):
    # topological order of stages by the nodes their gates read
    by_output = {s.output: s for s in stages}
    graph = networkx.DiGraph()
    graph.add_nodes_from(by_output)
    for stage in stages:
        for path in stage.pulldown + stage.pullup:
            for device in path:
                if device.gate in by_output and device.gate != stage.output:
                    graph.add_edge(device.gate, stage.output)
                elif device.gate == stage.output:
                    raise NetlistError(f"{cell.name}: stage {stage.output} drives its own gate "
                                       f"(device {device.name}); sequential cells are not handled")
    try:
        return [by_output[n] for n in networkx.topological_sort(graph)]
    except networkx.NetworkXUnfeasible:
        cycle = networkx.find_cycle(graph)
        raise NetlistError(f"{cell.name}: stages form a loop {cycle}; sequential cells are not handled")


def _on(cell, values):
    on = {}
    for device in cell.devices:
        gate = values.get(device.gate)
        if gate is None:
            if device.gate == cell.power:
                gate = 1
            elif device.gate == cell.ground:
                gate = 0
            else:
                on[device.name] = None
                continue
        if gate == "Z":
            raise NetlistError(f"{cell.name}: gate {device.gate} of {device.name} floats")
        on[device.name] = bool(gate) if device.kind == "nmos" else not gate
    return on


def evaluate(cell, order, inputs):
    values = dict(inputs)
    active = set()
    state = " ".join(f"{p}={inputs[p]}" for p in cell.inputs)
    try:
        for stage in order:
            on = _on(cell, values)
            value = stage.value(on)
            if value == "X":
                raise NetlistError(f"{cell.name}: pull-up and pull-down of {stage.output} conduct "
                                   f"together at {state}")
            values[stage.output] = value
        on = _on(cell, values)
    except NetlistError as error:
        if state in str(error):
            raise
        raise NetlistError(f"{error} at {state}") from None
    for stage in order:
        active |= stage.active(on)
    return values, frozenset(active)


def liberty_function(names, table):
    if all(table):
        return "1"
    if not any(table):
        return "0"
    support = [n for i, n in enumerate(names)
               if any(table[k] != table[k ^ (1 << i)] for k in range(len(table)))]
    parity = [sum((k >> names.index(n)) & 1 for n in support) % 2 for k in range(len(table))]
    if len(support) > 1 and tuple(bool(p) for p in parity) == tuple(table):
        return "(" + "^".join(support) + ")"
    if len(support) > 1 and tuple(not p for p in parity) == tuple(table):
        return "!(" + "^".join(support) + ")"
    symbols = sympy.symbols(names)
    ones = [[(k >> i) & 1 for i in range(len(names))] for k in range(len(table)) if table[k]]
    zeros = [[(k >> i) & 1 for i in range(len(names))] for k in range(len(table)) if not table[k]]
    direct = _sop_text(sympy.SOPform(symbols, ones))
    inverse = _sop_text(sympy.SOPform(symbols, zeros))
    if (inverse.count("!"), len(inverse)) < (direct.count("!"), len(direct)):
        return f"!({inverse})" if any(c in inverse for c in "&|") else f"!{inverse}"
    return direct


def _sop_text(expression):
    def literal(node):
        if isinstance(node, sympy.Not):
            return "!" + str(node.args[0])
        return str(node)

    def product(node):
        if isinstance(node, sympy.And):
            return "(" + "&".join(sorted((literal(a) for a in node.args), key=lambda s: s.lstrip("!"))) + ")"
        return literal(node)

    if isinstance(expression, sympy.Or):
        return "|".join(sorted(product(a) for a in expression.args))
    text = product(expression)
    return text[1:-1] if text.startswith("(") else text


def discover(cell):
    stages = _stages(cell)
    order = _order(cell, stages)
    inputs = cell.inputs
    tables = {o: [] for o in cell.outputs}
    actives = []
    for index in range(2 ** len(inputs)):
        assignment = {p: (index >> bit) & 1 for bit, p in enumerate(inputs)}
        values, active = evaluate(cell, order, assignment)
        for output in cell.outputs:
            tables[output].append(values[output])
        actives.append(active)

    functions, three_state = {}, {}
    for output, table in tables.items():
        floating = [v == "Z" for v in table]
        if all(floating):
            raise NetlistError(f"{cell.name}: output {output} floats in every state")
        if any(floating):
            three_state[output] = liberty_function(inputs, floating)
        driven = [bool(v) if v != "Z" else None for v in table]
        functions[output] = _function_with_dont_cares(inputs, driven)

    result = Discovery(cell, stages, order, functions, three_state, tables)
    result.arcs = _arcs(cell, inputs, tables, actives) + _three_state_arcs(cell, inputs, tables, actives)
    return result


def _function_with_dont_cares(names, table):
    if None not in table:
        return liberty_function(names, table)
    if True not in table:
        return "0"
    if False not in table:
        return "1"
    symbols = sympy.symbols(names)
    bits = lambda k: [(k >> i) & 1 for i in range(len(names))]
    ones = [bits(k) for k, v in enumerate(table) if v is True]
    free = [bits(k) for k, v in enumerate(table) if v is None]
    expression = sympy.SOPform(symbols, ones, free)
    return _sop_text(expression)


def _side_states(inputs, table, actives, pin):
    """Each side state of one input: the other inputs' levels, the output with the input low and
    high, and the devices on conducting paths at both."""
    bit = inputs.index(pin)
    for index in range(2 ** len(inputs)):
        if (index >> bit) & 1:
            continue
        upper = index | (1 << bit)
        side = {p: (index >> inputs.index(p)) & 1 for p in inputs if p != pin}
        yield side, table[index], table[upper], (actives[index], actives[upper])


def _sense(cubes):
    senses = {c.sense for c in cubes}
    return senses.pop() if len(senses) == 1 else "non_unate"


def _arcs(cell, inputs, tables, actives):
    arcs = []
    for output, table in tables.items():
        for pin in inputs:
            states = []
            for side, low, high, signature in _side_states(inputs, table, actives, pin):
                if "Z" in (low, high) or low == high:
                    continue
                states.append((side, "positive_unate" if high == 1 else "negative_unate", signature))
            if states:
                cubes = _merge([p for p in inputs if p != pin], states)
                arcs.append(Arc(output, pin, "combinational", _sense(cubes), cubes))
    return arcs


def _three_state_arcs(cell, inputs, tables, actives):
    # an input whose edge moves the output between high impedance and a driven level enables it
    # on one edge and disables it on the other; each side state fixes the driven level
    arcs = []
    for output, table in tables.items():
        for pin in inputs:
            enable, disable = [], []
            for side, low, high, signature in _side_states(inputs, table, actives, pin):
                if (low == "Z") == (high == "Z"):
                    continue
                level = high if low == "Z" else low
                # the edge that enables is the one that leaves Z
                rising_enables = low == "Z"
                enable.append((side, "positive_unate" if rising_enables else "negative_unate",
                               signature, level))
                disable.append((side, "negative_unate" if rising_enables else "positive_unate",
                                signature, level))
            for timing_type, states in (("three_state_enable", enable), ("three_state_disable", disable)):
                if states:
                    cubes = _merge([p for p in inputs if p != pin], states)
                    arcs.append(Arc(output, pin, timing_type, _sense(cubes), cubes))
    return arcs


def _merge(side_pins, states):
    # group side states that switch the same devices, then keep groups that form a cube;
    # a three-state arc's states also carry the level they drive, and levels never merge
    groups = {}
    for side, sense, signature, *level in states:
        groups.setdefault((sense, signature, level[0] if level else None), []).append(side)
    cubes = []
    for (sense, _, level), members in groups.items():
        fixed = {p: members[0][p] for p in side_pins if all(m[p] == members[0][p] for m in members)}
        free = len(side_pins) - len(fixed)
        if len(members) == 2 ** free:
            cubes.append(Cube(fixed, sense, members, level))
        else:
            cubes.extend(Cube(dict(m), sense, [m], level) for m in members)
    cubes.sort(key=lambda c: [(p, c.when.get(p, 2)) for p in side_pins])
    return cubes


def load(cell_name):
    """A kit cell read from the PDK netlists, and its discovery."""
    cdl, spice = kit_paths(pdk_root())
    cell = read_cell(cell_name, cdl, spice)
    return cell, discover(cell)
