"""Combinational arcs of a cell from its Liberty function: senses and the side states that make each arc."""
import itertools
import re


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
    def __init__(self, related, pin, sense, sides):
        self.related, self.pin, self.sense, self.sides = related, pin, sense, sides

    @property
    def name(self):
        return f"{self.related}_{self.pin}"

    def output_edge(self, input_edge):
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"

    def input_edge(self, output_edge):
        return self.output_edge(output_edge)


def combinational_arcs(cell):
    """One arc per input and output the output depends on, with every side state that sensitises it."""
    found = []
    for pin, function in cell.functions.items():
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
