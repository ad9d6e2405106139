"""ngspice decks around an extracted cell."""

from dataclasses import dataclass, field
from pathlib import Path

from char import kit

START_NS = 0.5
RELEASE_NS = 0.02
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17"
STEPS_PER_RAMP = 10

# three-state disable: pull resistor and the move that ends the delay
PULL_KOHM = 10.0
DISABLE_MOVE = 0.1


class DeckError(ValueError):
    pass


def ports_of(netlist, cell):
    """The port order of the cell's subcircuit."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise DeckError(f"{netlist}: {error.strerror}") from error
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise DeckError(f"{netlist}: no .subckt {cell}")


def ns(value):
    return f"{value:.6g}n"


@dataclass
class Deck:
    """One cell instance, run once per point of a table in one ngspice process."""

    cell: str
    netlist: Path
    corner: kit.Corner
    title: str
    lines: list = field(default_factory=list)
    params: dict = field(default_factory=dict)
    runs: list = field(default_factory=list)
    names: list = field(default_factory=list)

    def __post_init__(self):
        self.ports = ports_of(self.netlist, self.cell)

    @property
    def vdd(self):
        return self.corner.vdd

    def ramp(self, slew):
        """Full 0 to 100 % time of a straight ramp with this Liberty slew, ns."""
        return slew / self.corner.ramp_share

    def instance(self, levels, pins, load=True):
        """The cell with its supply, DC side inputs, driven pins and load."""
        nodes = []
        for port in self.ports:
            if port == "VDD":
                nodes.append("vdd")
            elif port == "VSS":
                nodes.append("0")
            elif port in pins:
                nodes.append(pins[port])
            elif port in levels:
                nodes.append(f"s_{port}")
                self.lines.append(f"vs_{port} s_{port} 0 {{lev_{port}}}")
            else:
                nodes.append(f"n_{port}")
        self.lines.append(f"vd vdd 0 {self.vdd:g}")
        self.lines.append(f"xdut {' '.join(nodes)} {self.cell}")
        if load:
            self.lines.append("cl o 0 {load}")

    def ramps(self, name, node, start_level, count):
        """A PWL source with count straight ramps, the first at ta and the second at tb."""
        level = start_level
        points = ["0", f"{level * self.vdd:g}"]
        for start in ("ta", "tb")[:count]:
            points += [f"{{{start}}}", f"{level * self.vdd:g}"]
            level = 1 - level
            points += [f"{{{start}+ramp}}", f"{level * self.vdd:g}"]
        self.lines.append(f"{name} {node} 0 pwl({' '.join(points)})")

    def crossing(self, node, share, direction, after):
        """A TRIG or TARG clause: node crossing a share of the supply after a time in ns."""
        word = "RISE" if direction == "rise" else "FALL"
        return f"v({node}) VAL={share * self.vdd:.6g} {word}=1 TD={ns(after)}"

    def run(self, values, stop, measures):
        """One transient with these parameter values, ns and pF, and its measures."""
        step = max(0.001, min(0.05, values.get("ramp", 0.0) / STEPS_PER_RAMP))
        lines = [f"tran {ns(step / 10)} {ns(stop)} 0 {ns(step)}"]
        lines += [f"meas tran {name} {text}" for name, text in measures]
        self.analysis(values, lines, [name for name, _ in measures])

    def analysis(self, values, lines, names):
        """Control lines run after setting the parameters, and the figures they print."""
        self.runs.append((values, lines))
        self.names += names

    def text(self):
        if not self.runs:
            raise DeckError(f"{self.title}: no run")
        corner = self.corner
        head = [f"* {self.title}"] + kit.models(corner.process)
        head += [f".temp {corner.temp:g}", f".include \"{Path(self.netlist).resolve()}\"", OPTIONS]
        defaults = _seconds(self.runs[0][0])
        if defaults:
            head.append(".param " + " ".join(f"{name}={value}" for name, value in defaults.items()))
        control = [".control", "set noaskquit"]
        for values, lines in self.runs:
            for name, value in _seconds(values).items():
                control.append(f"alterparam {name}={value}")
            control.append("reset")
            control += lines
            control.append("destroy all")
        control += ["quit", ".endc"]
        return "\n".join(head + self.lines + control + [".end"]) + "\n"


def _seconds(values):
    """Parameter values in SI units from ns, pF and volts."""
    result = {}
    for name, value in values.items():
        scale = 1e-12 if name == "load" else 1.0 if name.startswith("lev_") else 1e-9
        result[name] = f"{value * scale:.6g}"
    return result


def edge_measures(deck, tag, input_node, in_direction, out_direction, start, end):
    """Delay, slew, supply and input charge, and closing supply current of one edge."""
    corner = deck.corner
    input_share = corner.threshold(f"input_threshold_pct_{in_direction}")
    output_share = corner.threshold(f"output_threshold_pct_{out_direction}")
    trig = deck.crossing(input_node, input_share, in_direction, start)
    targ = deck.crossing("o", output_share, out_direction, start)
    lower = corner.threshold(f"slew_lower_threshold_pct_{out_direction}")
    upper = corner.threshold(f"slew_upper_threshold_pct_{out_direction}")
    first, second = (lower, upper) if out_direction == "rise" else (upper, lower)
    return [
        (f"d{tag}", f"TRIG {trig} TARG {targ}"),
        (f"s{tag}", f"TRIG {deck.crossing('o', first, out_direction, start)} TARG {deck.crossing('o', second, out_direction, start)}"),
        (f"e{tag}", f"INTEG i(vd) FROM={ns(start)} TO={ns(end)}"),
        (f"q{tag}", f"INTEG i(vr) FROM={ns(start)} TO={ns(end)}"),
        (f"l{tag}", f"FIND i(vd) AT={ns(end - 0.001)}"),
    ]


def table(cell, netlist, corner, title, arc, state, edges, points, window):
    """One run per (slew, load) point for one arc and side state.

    The first of edges is the output edge of tag 1. A combinational arc also measures
    the opposite edge as tag 2 on the same run; three-state arcs measure one edge.
    Each figure is named TAG_INDEX, for example d1_0.
    """
    deck = Deck(cell, netlist, corner, title)
    edge = edges[0]
    first_in = arc.input_edge(edge)
    second_in = "fall" if first_in == "rise" else "rise"
    start = START_NS
    deck.instance(dict(state), {arc.pin: "r", arc.output: "o"})

    if arc.kind == "combinational":
        deck.ramps("vr", "r", 0 if first_in == "rise" else 1, 2)
    elif arc.kind == "three_state_enable":
        deck.ramps("vr", "r", 0 if first_in == "rise" else 1, 2)

        # hold the output at the other rail until just before the edge
        other = 0.0 if edge == "rise" else deck.vdd
        deck.lines.append(f"bp o 0 i=v(g)*(v(o)-({other:g}))")
        deck.lines.append(f"vg g 0 pwl(0 1 {ns(start - 2 * RELEASE_NS)} 1 {ns(start - RELEASE_NS)} 0)")
    elif arc.kind == "three_state_disable":
        deck.ramps("vr", "r", 0 if first_in == "rise" else 1, 1)

        # connect the pull to the other rail as the input crosses its threshold
        share = corner.threshold(f"input_threshold_pct_{first_in}")
        at = share if first_in == "rise" else 1 - share
        rail = deck.vdd if edge == "rise" else 0.0
        conductance = 1.0 / (PULL_KOHM * 1e3)
        deck.lines.append(f"bp o 0 i=v(g)*(v(o)-({rail:g}))")
        deck.lines.append(f"vg g 0 pwl(0 0 {{ta+ramp*{at:g}}} 0 {{ta+ramp*{at:g}+1p}} {conductance:g})")
    else:
        raise DeckError(f"unknown arc kind {arc.kind}")

    for index, (slew, load) in enumerate(points):
        ramp = deck.ramp(slew)
        second = start + ramp + window
        end = second + ramp + window
        values = {"ramp": ramp, "load": load, "ta": start, "tb": second} | levels(deck, state)
        measures = []
        if arc.kind == "combinational":
            measures += edge_measures(deck, "1", "r", first_in, edge, start, second)
            other = "fall" if edge == "rise" else "rise"
            measures += edge_measures(deck, "2", "r", second_in, other, second, end)
            stop = end
        elif arc.kind == "three_state_enable":
            measures += edge_measures(deck, "1", "r", first_in, edge, start, second)
            measures.append(("q2", f"INTEG i(vr) FROM={ns(second)} TO={ns(end)}"))
            stop = end
        else:
            # time to move a tenth of the swing off the driven rail
            trig = deck.crossing("r", share, first_in, start)
            level = DISABLE_MOVE if edge == "rise" else 1 - DISABLE_MOVE
            targ = deck.crossing("o", level, edge, start)
            measures.append(("d1", f"TRIG {trig} TARG {targ}"))
            lower = corner.threshold(f"slew_lower_threshold_pct_{edge}")
            upper = corner.threshold(f"slew_upper_threshold_pct_{edge}")
            first, last = (lower, upper) if edge == "rise" else (upper, lower)
            measures.append(("s1", f"TRIG {deck.crossing('o', first, edge, start)} TARG {deck.crossing('o', last, edge, start)}"))
            measures.append(("q1", f"INTEG i(vr) FROM={ns(start)} TO={ns(second)}"))
            stop = second
        deck.run(values, stop, [(f"{name}_{index}", text) for name, text in measures])
    return deck


def levels(deck, state):
    return {f"lev_{pin}": value * deck.vdd for pin, value in state.items()}


def output_capacitance(cell, netlist, corner, title, output, states, slew, window):
    """A three-state output driven by a ramp source while its driver is off, one run per state."""
    deck = Deck(cell, netlist, corner, title)
    deck.instance(dict(states[0]), {output: "r"}, load=False)
    deck.ramps("vr", "r", 0, 2)
    start = START_NS
    ramp = deck.ramp(slew)
    second = start + ramp + window
    end = second + ramp + window
    for index, state in enumerate(states):
        measures = [
            (f"q1_{index}", f"INTEG i(vr) FROM={ns(start)} TO={ns(second)}"),
            (f"q2_{index}", f"INTEG i(vr) FROM={ns(second)} TO={ns(end)}"),
        ]
        deck.run({"ramp": ramp, "ta": start, "tb": second} | levels(deck, state), end, measures)
    return deck


def leakage(cell, netlist, corner, title, states):
    """Power drawn from all sources in each static state, by an operating point per state."""
    deck = Deck(cell, netlist, corner, title)
    deck.instance(dict(states[0]), {}, load=False)
    for index, state in enumerate(states):
        # power from the supply and from every input source held high
        terms = [f"{corner.vdd:g}*vd#branch"]
        terms += [f"{value * corner.vdd:g}*vs_{pin}#branch" for pin, value in state.items() if value]
        lines = ["op", f"let leak{index} = -({' + '.join(terms)})", f"echo \"leak{index} = $&leak{index}\""]
        deck.analysis(levels(deck, state), lines, [f"leak{index}"])
    return deck
