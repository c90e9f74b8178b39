"""Arcs of a cell from its Liberty function or latch group: senses, timing types and the side states that make each arc."""
import itertools
import re

from .kit import STATE, STATE_INVERTED


class FunctionError(ValueError):
    pass


def evaluate(expression, state):
    """A Liberty function (! & * | + ^ and parentheses) at a state {pin: 0 or 1}."""
    tokens = re.findall(r"[A-Za-z_]\w*|[!&*|+^()]|\S", expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def atom():
        token = peek()
        if token is None:
            raise FunctionError(f"function {expression!r} ends early")
        take()
        if token == "!":
            return 1 - atom()
        if token == "(":
            value = either()
            if peek() != ")":
                raise FunctionError(f"function {expression!r} has an unclosed parenthesis")
            take()
            return value
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in state:
                raise FunctionError(f"function {expression!r} names {token}, which the state lacks")
            return int(state[token]) & 1
        raise FunctionError(f"function {expression!r} holds {token!r}, which brinkliberty does not read")

    # Liberty's order, tightest first: ! then ^ then & then |
    def differ():
        value = atom()
        while peek() == "^":
            take()
            value ^= atom()
        return value

    def both():
        value = differ()
        while peek() in ("&", "*"):
            take()
            value &= differ()
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value |= both()
        return value

    value = either()
    if peek() is not None:
        raise FunctionError(f"function {expression!r} has {peek()!r} left over")
    return value


def states(inputs):
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def state_key(state):
    return "s" + "".join(str(state[pin]) for pin in sorted(state))


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items()) or "1"


def edge_states(inputs, related, in_edge, side):
    """The `when` of the states before and after an input edge, keyed in the cell's input order as the DC job keys them."""
    before = {**side, related: 0 if in_edge == "rise" else 1}
    after = {**side, related: 1 if in_edge == "rise" else 0}
    return when({pin: before[pin] for pin in inputs}), when({pin: after[pin] for pin in inputs})


class Arc:
    def __init__(self, related, pin, sense, sides, timing_type="combinational", edge=None, side_edges=None):
        self.related, self.pin, self.sense, self.sides = related, pin, sense, sides
        self.timing_type = timing_type     # Liberty timing_type
        self.edge = edge                   # the one related edge that makes the arc; None when both do
        self.side_edges = side_edges       # output edge of each side state, for an arc whose sense does not give it

    @property
    def name(self):
        return f"{self.related}_{self.pin}"

    def output_edge(self, input_edge, side=None):
        if self.edge is not None and input_edge != self.edge:
            raise FunctionError(f"arc {self.name} is made by a {self.edge} of {self.related} only, not a {input_edge}")
        if self.side_edges is not None:
            if side not in self.sides:
                raise FunctionError(f"arc {self.name} has no side state {side}")
            return self.side_edges[self.sides.index(side)]
        if self.sense == "positive_unate":
            return input_edge
        if self.sense == "negative_unate":
            return "fall" if input_edge == "rise" else "rise"
        raise FunctionError(f"arc {self.name} is {self.sense}, so its output edge needs a side state")

    def cases(self):
        """(input edge, output edge, side number, side) of every transient that makes the arc."""
        found = []
        for number, side in enumerate(self.sides):
            for in_edge in ([self.edge] if self.edge else ["rise", "fall"]):
                found.append((in_edge, self.output_edge(in_edge, side), number, side))
        return found

    def sides_for(self, output_edge):
        """(number, side) of the side states that give an output edge."""
        return [(number, side) for _, out_edge, number, side in self.cases() if out_edge == output_edge]

    def input_edge(self, output_edge, side=None):
        if self.edge is not None:
            if self.output_edge(self.edge, side) != output_edge:
                raise FunctionError(f"arc {self.name} gives no {output_edge} at side state {side}")
            return self.edge
        return self.output_edge(output_edge, side)


def combinational_arcs(cell):
    """One arc per input and output the output depends on, with every side state that sensitises it."""
    found = []
    for pin, function in cell.functions.items():
        strangers = sorted(set(re.findall(r"[A-Za-z_]\w*", function)) - set(cell.inputs))
        if strangers:
            hint = "; it is a latch, whose arcs latch_arcs gives" if set(strangers) & {STATE, STATE_INVERTED} else ""
            raise FunctionError(f"{cell.name}: the function {function!r} of {pin} names {', '.join(strangers)}, "
                                f"which is no input{hint}")
        for related in cell.inputs:
            others = [other for other in cell.inputs if other != related]
            sides, senses = [], set()
            for side in states(others):
                low = evaluate(function, {**side, related: 0})
                high = evaluate(function, {**side, related: 1})
                if low != high:
                    sides.append(side)
                    senses.add("positive_unate" if high > low else "negative_unate")
            if not sides:
                continue
            if len(senses) != 1:
                raise FunctionError(f"{cell.name}: {related} to {pin} is not unate; brinkliberty writes unate arcs only")
            found.append(Arc(related, pin, senses.pop(), sides))
    return found


def latch_arcs(cell):
    """The arcs of a latch with an active-high enable: data to output while the latch is transparent, and the
    enable's rising edge to output, whose output edge follows the data."""
    latch = cell.latch
    if latch is None:
        raise FunctionError(f"{cell.name} has no latch")
    data, enable = latch["data_in"], latch["enable"]
    if sorted(cell.inputs) != sorted({data, enable}) or data == enable:
        raise FunctionError(f"{cell.name}: inputs {cell.inputs} are not exactly the latch's data {data} and enable {enable}")
    found = []
    for pin, function in cell.functions.items():
        if function not in (STATE, STATE_INVERTED):
            raise FunctionError(f"{cell.name}: output {pin} is {function!r}, neither {STATE} nor {STATE_INVERTED}")
        inverted = function == STATE_INVERTED
        found.append(Arc(data, pin, "negative_unate" if inverted else "positive_unate", [{enable: 1}]))
        found.append(Arc(enable, pin, "non_unate", [{data: 1}, {data: 0}], timing_type="rising_edge", edge="rise",
                         side_edges=["fall", "rise"] if inverted else ["rise", "fall"]))
    return found


def cell_arcs(cell):
    return latch_arcs(cell) if getattr(cell, "latch", None) else combinational_arcs(cell)


def latch_state(cell, state, stored):
    """A latch's state with its output's stored level, keyed as Liberty's when names it (inputs, then outputs)."""
    found = dict(state)
    for pin, function in cell.functions.items():
        found[pin] = stored if function == STATE else 1 - stored
    return found


def output_level(cell, arc, out_edge):
    """The stored level before an edge of arc that gives out_edge: the output starts at the other rail."""
    pin_start = 0 if out_edge == "rise" else 1
    return pin_start if cell.functions[arc.pin] == STATE else 1 - pin_start


def cell_edge_states(cell, arc, in_edge, out_edge, side):
    """The `when` of the states before and after an input edge; a latch's name its stored level too."""
    if not getattr(cell, "latch", None):
        return edge_states(cell.inputs, arc.related, in_edge, side)
    data, enable = cell.latch["data_in"], cell.latch["enable"]
    before = {**side, arc.related: 0 if in_edge == "rise" else 1}
    after = {**side, arc.related: 1 if in_edge == "rise" else 0}
    stored = before[data] if before[enable] else output_level(cell, arc, out_edge)
    stored_after = after[data] if after[enable] else stored
    order = list(cell.inputs) + list(cell.outputs)
    return tuple(when({pin: full[pin] for pin in order}) for full in
                 (latch_state(cell, before, stored), latch_state(cell, after, stored_after)))
