"""Structural Verilog of the project's small designs: one module of cell instances with named connections."""
import re
from dataclasses import dataclass, field
from pathlib import Path

CONSTANTS = {"1'b0": 0, "1'b1": 1}


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict                  # pin: net name, 0 or 1 for a tie, None when left open


@dataclass
class Design:
    name: str
    inputs: list
    outputs: list
    wires: list
    instances: list
    source: str = ""
    directions: dict = field(default_factory=dict)   # cell: (inputs, outputs)

    def nets(self):
        return list(self.inputs) + list(self.outputs) + list(self.wires)

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise NetlistError(f"{self.source}: no instance {name}")

    def driver(self, net):
        """(instance, pin) that drives a net, or None for an input port."""
        if net in self.inputs:
            return None
        found = [(instance, pin) for instance in self.instances for pin, other in instance.pins.items()
                 if other == net and pin in self._outputs(instance)]
        if len(found) != 1:
            raise NetlistError(f"{self.source}: net {net} has {len(found)} drivers")
        return found[0]

    def loads(self, net):
        """(instance, pin) of every cell input on a net, in the order of the file."""
        return [(instance, pin) for instance in self.instances for pin, other in instance.pins.items()
                if other == net and pin in self._inputs(instance)]

    def ties(self, instance):
        return {pin: level for pin, level in instance.pins.items() if level in (0, 1)}

    def path(self):
        """The stages from the input port to the output port: (instance, input pin, output pin, output net).

        Each stage is the one load of its input net whose output net leads on towards the output port.
        """
        if len(self.inputs) != 1 or len(self.outputs) != 1:
            raise NetlistError(f"{self.source}: a chain has one input and one output port")
        stages, net, seen = [], self.inputs[0], set()
        while net != self.outputs[0]:
            onward = [(instance, pin) for instance, pin in self.loads(net) if self._leads_on(instance, seen)]
            if len(onward) != 1:
                raise NetlistError(f"{self.source}: net {net} leads on through {len(onward)} cells")
            instance, pin = onward[0]
            outputs = [p for p in self._outputs(instance) if isinstance(instance.pins.get(p), str)]
            seen.add(instance.name)
            stages.append((instance, pin, outputs[0], instance.pins[outputs[0]]))
            net = instance.pins[outputs[0]]
        return stages

    def _leads_on(self, instance, seen):
        if instance.name in seen:
            return False
        for pin in self._outputs(instance):
            net = instance.pins.get(pin)
            if net == self.outputs[0] or (isinstance(net, str) and self.loads(net)):
                return True
        return False

    def _inputs(self, instance):
        return self._direction(instance)[0]

    def _outputs(self, instance):
        return self._direction(instance)[1]

    def _direction(self, instance):
        if instance.cell not in self.directions:
            raise NetlistError(f"{self.source}: pin directions of {instance.cell} are not known")
        return self.directions[instance.cell]


def read(path, directions=None):
    """The one module of a structural Verilog file. Any statement it does not read raises."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    modules = re.findall(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise NetlistError(f"{path}: expected one module, found {len(modules)}")
    name, ports, body = modules[0]
    ports = [port.strip() for port in ports.split(",") if port.strip()]
    design = Design(name=name, inputs=[], outputs=[], wires=[], instances=[], source=str(path),
                    directions=dict(directions or {}))
    for statement in [s.strip() for s in body.split(";") if s.strip()]:
        words = statement.split(None, 1)
        if words[0] in ("input", "output", "wire"):
            nets = [net.strip() for net in words[1].split(",")] if len(words) > 1 else []
            if not nets or not all(re.fullmatch(r"[A-Za-z_]\w*", net) for net in nets):
                raise NetlistError(f"{path}: unread declaration {statement!r}")
            {"input": design.inputs, "output": design.outputs, "wire": design.wires}[words[0]].extend(nets)
            continue
        match = re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)", statement, re.S)
        if not match:
            raise NetlistError(f"{path}: unread statement {statement!r}")
        cell, instance, connections = match.groups()
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections):
            pins[pin] = CONSTANTS[net] if net in CONSTANTS else (net or None)
        if not pins or len(re.findall(r"\.", connections)) != len(pins):
            raise NetlistError(f"{path}: unread connections of {instance}")
        design.instances.append(Instance(name=instance, cell=cell, pins=pins))
    if sorted(design.inputs + design.outputs) != sorted(ports):
        raise NetlistError(f"{path}: the port list and the input and output declarations differ")
    declared = set(design.nets())
    for instance in design.instances:
        for pin, net in instance.pins.items():
            if isinstance(net, str) and net not in declared:
                raise NetlistError(f"{path}: {instance.name}.{pin} is on undeclared net {net}")
    return design
