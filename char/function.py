"""Boolean functions and timing arcs."""

import itertools
import re
from dataclasses import dataclass, field


class FunctionError(ValueError):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])(?![0-9A-Za-z_])|(.))")
STARTS = {"(", "!"}


def tokens(text):
    found = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match.end() == position:
            break
        name, constant, other = match.groups()
        position = match.end()
        if name:
            found.append(("name", name))
        elif constant:
            found.append(("constant", int(constant)))
        elif other and not other.isspace():
            if other not in "!'&*|+^()":
                raise FunctionError(f"{text!r}: unknown operator {other!r}")
            found.append(("operator", other))
    return found


class Parser:
    """Liberty precedence: ! and postfix ' first, then ^, then & (* or a space), then | (+)."""

    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.position = 0
        self.pins = []

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else (None, None)

    def take(self):
        item = self.peek()
        self.position += 1
        return item

    def fail(self, why):
        raise FunctionError(f"{self.text!r}: {why}")

    def parse(self):
        if not self.items:
            self.fail("empty function")
        tree = self.sum()
        if self.position != len(self.items):
            self.fail(f"unexpected {self.peek()[1]!r}")
        return tree

    def sum(self):
        terms = [self.product()]
        while self.peek() in (("operator", "|"), ("operator", "+")):
            self.take()
            terms.append(self.product())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def product(self):
        factors = [self.parity()]
        while True:
            kind, value = self.peek()
            if (kind, value) in (("operator", "&"), ("operator", "*")):
                self.take()
            elif not (kind in ("name", "constant") or (kind == "operator" and value in STARTS)):
                break
            factors.append(self.parity())
        return factors[0] if len(factors) == 1 else ("and", factors)

    def parity(self):
        terms = [self.unary()]
        while self.peek() == ("operator", "^"):
            self.take()
            terms.append(self.unary())
        return terms[0] if len(terms) == 1 else ("xor", terms)

    def unary(self):
        if self.peek() == ("operator", "!"):
            self.take()
            return ("not", [self.unary()])
        tree = self.primary()
        while self.peek() == ("operator", "'"):
            self.take()
            tree = ("not", [tree])
        return tree

    def primary(self):
        kind, value = self.take()
        if kind == "name":
            if value not in self.pins:
                self.pins.append(value)
            return ("pin", value)
        if kind == "constant":
            return ("constant", value)
        if (kind, value) == ("operator", "("):
            tree = self.sum()
            if self.take() != ("operator", ")"):
                self.fail("unbalanced parentheses")
            return tree
        self.fail(f"expected a pin, a constant or '(' but found {value!r}")


def evaluate(tree, values):
    kind, content = tree
    if kind == "pin":
        return 1 if values[content] else 0
    if kind == "constant":
        return content
    results = [evaluate(branch, values) for branch in content]
    if kind == "not":
        return 1 - results[0]
    if kind == "and":
        return int(all(results))
    if kind == "or":
        return int(any(results))
    return sum(results) % 2


@dataclass(frozen=True)
class Function:
    """A Liberty function over named pins, such as (!S&A0)|(S&A1)."""

    text: str
    pins: tuple
    tree: tuple = field(repr=False, compare=False)

    @classmethod
    def parse(cls, text):
        parser = Parser(text.strip())
        tree = parser.parse()
        return cls(text, tuple(parser.pins), tree)

    def __call__(self, values):
        missing = [pin for pin in self.pins if pin not in values]
        if missing:
            raise FunctionError(f"{self.text!r}: no value for {', '.join(missing)}")
        return evaluate(self.tree, values)


def states(pins):
    """Every assignment of 0 and 1 to the pins, in counting order."""
    pins = list(pins)
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def when_of(group):
    """A sum of minterms over the side pins, in Liberty syntax."""
    terms = []
    for state in group:
        factors = [pin if value else f"!{pin}" for pin, value in state.items()]
        terms.append("&".join(factors) if factors else "1")
    if len(terms) == 1:
        return terms[0]
    return "|".join(f"({term})" for term in terms)


@dataclass
class Arc:
    """One timing group: related pin to output, with candidate side states per output edge."""

    output: str
    pin: str
    kind: str
    sense: str
    when: str | None
    cases: dict

    def input_edge(self, edge):
        """The related pin's edge that gives the output edge."""
        if self.kind == "three_state_enable":
            return "fall" if self.sense == "negative_unate" else "rise"
        if self.kind == "three_state_disable":
            return "rise" if self.sense == "positive_unate" else "fall"
        if self.sense == "positive_unate":
            return edge
        return "fall" if edge == "rise" else "rise"

    @property
    def name(self):
        label = {"combinational": "", "three_state_enable": "_enable", "three_state_disable": "_disable"}[self.kind]
        when = ""
        if self.when:
            when = "_" + re.sub(r"[^A-Za-z0-9]+", "_", self.when.replace("!", "n")).strip("_")
        return f"{self.pin}_{self.output}{label}{when}"


def arcs(inputs, output, function, three_state=None):
    """The timing arcs of one output, split by sense where a pin is non-unate."""
    function = Function.parse(function)
    enable = Function.parse(three_state) if three_state else None
    for pin in function.pins + (enable.pins if enable else ()):
        if pin not in inputs:
            raise FunctionError(f"{output}: {pin} is not an input")

    found = []
    for pin in inputs:
        side = [other for other in inputs if other != pin]
        groups = {"positive_unate": [], "negative_unate": []}
        enable_cases = {"rise": [], "fall": []}
        enabled_at = None

        for state in states(side):
            low = dict(state, **{pin: 0})
            high = dict(state, **{pin: 1})

            # data arcs while the output is driven either way
            if enable is None or (not enable(low) and not enable(high)):
                if function(low) != function(high):
                    groups["positive_unate" if function(high) else "negative_unate"].append(state)

            # enable arcs where this pin turns the driver on
            if enable is not None and enable(low) != enable(high):
                on = low if not enable(low) else high
                enabled_at = on[pin]
                enable_cases["rise" if function(on) else "fall"].append(state)

        split = all(groups.values())
        for sense, group in groups.items():
            if group:
                when = when_of(group) if split else None
                found.append(Arc(output, pin, "combinational", sense, when, {"rise": group, "fall": group}))

        if enabled_at is not None:
            enable_sense = "negative_unate" if enabled_at == 0 else "positive_unate"
            disable_sense = "positive_unate" if enabled_at == 0 else "negative_unate"
            cases = {edge: group for edge, group in enable_cases.items() if group}
            found.append(Arc(output, pin, "three_state_enable", enable_sense, None, cases))

            # a driven 0 leaving for Z is the disable arc's rise, a driven 1 its fall
            disable = {}
            if enable_cases["fall"]:
                disable["rise"] = enable_cases["fall"]
            if enable_cases["rise"]:
                disable["fall"] = enable_cases["rise"]
            found.append(Arc(output, pin, "three_state_disable", disable_sense, None, disable))
    return found
