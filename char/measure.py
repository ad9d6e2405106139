"""Characterisation of one cell at one corner."""

import math
from dataclasses import dataclass, field

from char import deck as decks
from char.function import Function, arcs, states

PROBE_WINDOW_NS = 40.0
OUTPUT_SLEW_INDEX = 3


class MeasureError(RuntimeError):
    pass


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict
    three_state: dict = field(default_factory=dict)
    reason: str | None = None
    area: float = 0.0

    def arcs(self):
        found = []
        for output, function in self.outputs.items():
            found += arcs(self.inputs, output, function, self.three_state.get(output))
        return found


def slowest(results):
    """The side state whose delays at the two probe points add up to the most.

    results maps a key of the state to its list of delays; the first of equal sums wins.
    """
    if not results:
        raise MeasureError("no side state to choose from")
    best = None
    for key, delays in results.items():
        if not delays or any(not isinstance(delay, float) or not math.isfinite(delay) for delay in delays):
            raise MeasureError(f"side state {key}: delays {delays} are not all numbers")
        total = sum(delays)
        if best is None or total > best[1]:
            best = (key, total)
    return best[0]


def key_of(state):
    return ",".join(f"{pin}={value}" for pin, value in sorted(state.items())) or "none"


class Characterise:
    """Decks for one cell at one corner, and the figures taken from their runs."""

    def __init__(self, cell, netlist, corner, folder):
        self.cell = cell
        self.netlist = netlist
        self.corner = corner
        self.folder = folder
        self.arcs = cell.arcs()

    def title(self, what):
        return f"{self.cell.name} {what} at {self.corner.name}"

    def grid(self):
        return [(slew, load) for slew in self.corner.slews for load in self.corner.loads]

    def probe_points(self):
        corner = self.corner
        return [(corner.slews[0], corner.loads[0]), (corner.slews[-1], corner.loads[-1])]

    # probes: every candidate side state at two corners of the table
    def probe_jobs(self):
        """One probe run per side state; a combinational one measures rise as tag 1 and fall as tag 2."""
        jobs = []
        for arc in self.arcs:
            if arc.kind == "combinational":
                runs = {key_of(state): (state, ["rise"]) for edge in arc.cases for state in arc.cases[edge]}
            else:
                runs = {f"{edge}:{key_of(state)}": (state, [edge]) for edge in arc.cases for state in arc.cases[edge]}
            for key, (state, edges) in runs.items():
                deck = decks.table(
                    self.cell.name, self.netlist, self.corner, self.title(f"{arc.name} probe {key}"),
                    arc, state, edges, self.probe_points(), PROBE_WINDOW_NS,
                )
                folder = self.folder / "probe" / arc.name / key.replace(",", "_").replace("=", "").replace(":", "_")
                jobs.append(((arc.name, key), deck, folder))
        return jobs

    def choose(self, probes):
        """Per arc and output edge: the slowest side state and a window for the table, ns."""
        chosen = {}
        for arc in self.arcs:
            for edge, candidates in arc.cases.items():
                results = {}
                windows = []
                for state in candidates:
                    if arc.kind == "combinational":
                        figures = probes[(arc.name, key_of(state))]
                        tag = "1" if edge == "rise" else "2"
                    else:
                        figures = probes[(arc.name, f"{edge}:{key_of(state)}")]
                        tag = "1"
                    delays = [figures[f"d{tag}_{index}"] for index in range(2)]
                    slews = [figures.get(f"s{tag}_{index}", 0.0) for index in range(2)]
                    results[key_of(state)] = delays
                    windows.append(max(delay + 4 * slew for delay, slew in zip(delays, slews)))
                best = slowest(results)
                state = next(state for state in candidates if key_of(state) == best)

                # settle four slews past the largest probe delay, with a margin
                chosen[(arc.name, edge)] = (state, max(0.2, 1.5 * max(windows) * 1e9 + 0.1))
        return chosen

    def table_jobs(self, chosen):
        """One run per arc and side state; a combinational arc measures both edges on one instance."""
        jobs = []
        for arc in self.arcs:
            edges = list(arc.cases)
            groups = []
            if arc.kind == "combinational" and len(edges) == 2 and chosen[(arc.name, "rise")][0] == chosen[(arc.name, "fall")][0]:
                groups.append(edges)
            else:
                groups += [[edge] for edge in edges]
            for group in groups:
                state = chosen[(arc.name, group[0])][0]
                window = max(chosen[(arc.name, edge)][1] for edge in group)
                deck = decks.table(
                    self.cell.name, self.netlist, self.corner, self.title(f"{arc.name} {'/'.join(group)} {key_of(state)}"),
                    arc, state, group, self.grid(), window,
                )
                jobs.append(((arc.name, tuple(group)), deck, self.folder / "table" / arc.name / "_".join(group), state, window))
        return jobs

    def table(self, arc, edge, tag, window, figures):
        """Liberty-unit tables (ns, pJ) of one output edge, from the figures of its tag in a table run."""
        corner = self.corner
        vdd = corner.vdd
        derate = corner.thresholds["slew_derate_from_library"]
        columns = len(corner.loads)
        delay, slew, energy = [], [], []
        for index, (slew_in, load) in enumerate(self.grid()):
            delay.append(figures[f"d{tag}_{index}"] * 1e9)
            slew.append(figures[f"s{tag}_{index}"] * 1e9 / derate)
            if arc.kind == "three_state_disable":
                continue

            # energy from the supply, less leakage and the load's charge
            supply = -vdd * figures[f"e{tag}_{index}"]
            span = (slew_in / corner.ramp_share + window) * 1e-9
            leak = -vdd * figures[f"l{tag}_{index}"] * span
            charge = load * 1e-12 * vdd * vdd if edge == "rise" else 0.0
            energy.append((supply - leak - charge) * 1e12)
        for values in (delay, slew, energy):
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{self.cell.name} {arc.name} {edge}: not a number in a table")

        def shape(values):
            return [values[row * columns:(row + 1) * columns] for row in range(len(corner.slews))] if values else None

        return shape(delay), shape(slew), shape(energy)

    # capacitance of each input pin, from the table runs' input charge
    def pin_capacitance(self, runs):
        """Mean, least and greatest charge over swing of each input pin and edge, pF.

        runs lists (arc, edges, figures) of the table runs; q1 is the input edge that gives
        the first output edge, q2 the one after it.
        """
        vdd = self.corner.vdd
        found = {pin: {"rise": [], "fall": []} for pin in self.cell.inputs}
        for arc, edges, figures in runs:
            first = arc.input_edge(edges[0])
            other = "fall" if first == "rise" else "rise"
            for index in range(len(self.grid())):
                found[arc.pin][first].append(abs(figures[f"q1_{index}"]) / vdd * 1e12)
                if f"q2_{index}" in figures:
                    found[arc.pin][other].append(abs(figures[f"q2_{index}"]) / vdd * 1e12)
        result = {}
        for pin, edges in found.items():
            if not edges["rise"] or not edges["fall"]:
                raise MeasureError(f"{self.cell.name}: no input charge measured for {pin}")
            result[pin] = {edge: (sum(values) / len(values), min(values), max(values)) for edge, values in edges.items()}
        return result

    def leakage_job(self):
        vectors = states(self.cell.inputs)
        deck = decks.leakage(self.cell.name, self.netlist, self.corner, self.title("leakage"), vectors)
        return deck.text(), deck.names, vectors

    def output_capacitance_jobs(self):
        jobs = []
        for output, enable in self.cell.three_state.items():
            expression = Function.parse(enable)
            off = [state for state in states(self.cell.inputs) if expression(state)]
            slew = self.corner.slews[OUTPUT_SLEW_INDEX]
            deck = decks.output_capacitance(
                self.cell.name, self.netlist, self.corner, self.title(f"{output} capacitance, driver off"),
                output, off, slew, 2.0,
            )
            jobs.append((output, deck, self.folder / "capacitance" / output, off))
        return jobs
