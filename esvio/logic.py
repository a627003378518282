# ---------------------------------------------------------------------------
# logic.py  switch-level function of a schematic
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from itertools import product

from .netlist import SUPPLIES, Subcircuit

MAX_FREE = 12


class LogicError(ValueError):
    pass


@dataclass
class Function:
    inputs: list
    outputs: list
    table: dict          # input vector (tuple of 0/1) -> {output: 0, 1 or None}

    def constant(self, output):
        values = {row[output] for row in self.table.values()}
        return values.pop() if len(values) == 1 and None not in values else None


def directions(circuit: Subcircuit) -> dict:
    """Port -> 'input', 'output', 'power' or 'ground'.

    A port on a channel is an output, unless it also reaches a gate and every
    channel on it leads only to other signal ports: that is an input passed
    on through a switch (the drive detector's VL onto VG4)."""
    found = {}
    for port in circuit.ports:
        if port in SUPPLIES:
            found[port] = "power" if SUPPLIES[port] else "ground"
            continue
        ends = [d.source if d.drain == port else d.drain for d in circuit.devices if port in (d.drain, d.source)]
        gate = any(port == d.gate for d in circuit.devices)
        diode = any(port in (d.anode, d.cathode) for d in circuit.diodes)
        passed_on = gate and all(end != port and end in circuit.ports and end not in SUPPLIES for end in ends)
        if ends and not passed_on:
            found[port] = "output"
        elif gate or diode:
            found[port] = "input"
        else:
            raise LogicError(f"{circuit.name}: port {port} reaches no device")
    return found


def evaluate(circuit: Subcircuit, bias: dict | None = None) -> Function:
    """The truth table. bias holds inputs that are no signal at the level they keep in operation."""
    bias = bias or {}
    kinds = directions(circuit)
    unknown = set(bias) - {p for p in circuit.ports if kinds[p] == "input"}
    if unknown:
        raise LogicError(f"{circuit.name}: bias on {', '.join(sorted(unknown))}, which is no input")
    inputs = [p for p in circuit.ports if kinds[p] == "input" and p not in bias]
    outputs = [p for p in circuit.ports if kinds[p] == "output"]
    free = sorted(circuit.nets() - set(inputs) - set(bias) - set(SUPPLIES))
    if len(free) > MAX_FREE:
        raise LogicError(f"{circuit.name}: {len(free)} inner nets, more than {MAX_FREE} to enumerate")
    table = {}
    for vector in product((0, 1), repeat=len(inputs)):
        fixed = dict(zip(inputs, vector)) | dict(bias) | {net: level for net, level in SUPPLIES.items()}
        table[vector] = _settle(circuit, fixed, free, outputs)
    return Function(inputs, outputs, table)


def _settle(circuit, fixed, free, outputs):
    """Outputs of the self-consistent states with the fewest floating nets."""
    best, states = None, []
    for guess in product((0, 1), repeat=len(free)):
        levels = fixed | dict(zip(free, guess))
        groups = _groups(circuit, levels)
        floating, consistent = 0, True
        for net in free:
            driven = {levels[n] for n in groups[net] if n in SUPPLIES}
            if len(driven) > 1:
                consistent = False
                break
            if not driven:
                floating += 1
            elif driven.pop() != levels[net]:
                consistent = False
                break
        if not consistent:
            continue
        state = {}
        for output in outputs:
            driven = {levels[n] for n in groups[output] if n in SUPPLIES}
            state[output] = driven.pop() if driven else None
        if best is None or floating < best:
            best, states = floating, [state]
        elif floating == best:
            states.append(state)
    if not states:
        raise LogicError(f"{circuit.name}: no consistent state for {fixed}")
    return {output: (states[0][output] if all(s[output] == states[0][output] for s in states) else None)
            for output in outputs}


def _groups(circuit, levels):
    """Nets joined through conducting channels: net -> set of nets."""
    parent = {net: net for net in circuit.nets()} | {net: net for net in SUPPLIES}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in circuit.devices:
        gate = levels.get(device.gate)
        on = gate == 1 if device.kind == "nmos" else gate == 0
        if on:
            parent[root(device.drain)] = root(device.source)
    members = {}
    for net in parent:
        members.setdefault(root(net), set()).add(net)
    return {net: members[root(net)] for net in parent}


def support(function: Function, output: str) -> list:
    """Inputs that bear on an output: flipping one changes it for some other inputs."""
    if output not in function.outputs:
        raise LogicError(f"{output} is no output; the outputs are {', '.join(function.outputs) or 'none'}")
    found = []
    for index, name in enumerate(function.inputs):
        for vector, row in function.table.items():
            flipped = vector[:index] + (1 - vector[index],) + vector[index + 1:]
            if function.table[flipped][output] != row[output]:
                found.append(name)
                break
    return found


def expression(function: Function, output: str) -> str:
    """A Verilog expression of one output, as a sum of products over the inputs that bear on it."""
    constant = function.constant(output)
    if constant is not None:
        return f"1'b{constant}"
    rows = function.table
    if any(row[output] is None for row in rows.values()):
        raise LogicError(f"output {output} floats or fights for some inputs")
    names = support(function, output)
    places = [function.inputs.index(name) for name in names]
    ones = sorted({tuple(vector[k] for k in places) for vector, row in rows.items() if row[output] == 1})
    if len(names) == 1:
        return names[0] if ones == [(1,)] else f"~{names[0]}"
    terms = [" & ".join(n if bit else f"~{n}" for n, bit in zip(names, vector)) for vector in ones]
    return " | ".join(f"({t})" for t in terms)
