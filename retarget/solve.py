"""Longest path and its LP cross-check (TECHMIG 3.2)."""

from . import RetargetError
from .graph import SINK, SOURCE


class PositiveCycle(RetargetError):
    """The constraints cannot all hold; carries the arcs of one cycle."""

    def __init__(self, graph, cycle):
        self.cycle = cycle
        lines = [f"  {graph.names[a.tail]} -> {graph.names[a.head]}  {a.weight} nm  {a.kind} {a.note}" for a in cycle]
        super().__init__(f"positive cycle in the {graph.axis} graph:\n" + "\n".join(lines))


def longest_path(graph):
    """Least positions from S by Bellman-Ford; raise PositiveCycle when none exist."""
    count = len(graph)
    unset = None
    position = [unset] * count
    position[SOURCE] = 0
    through = [None] * count
    arcs = graph.arc_list()
    changed_node = None
    for _ in range(count):
        changed_node = None
        for arc in arcs:
            if position[arc.tail] is unset:
                continue
            value = position[arc.tail] + arc.weight
            if position[arc.head] is unset or value > position[arc.head]:
                position[arc.head] = value
                through[arc.head] = arc
                changed_node = arc.head
        if changed_node is None:
            break
    else:
        raise PositiveCycle(graph, _cycle(through, changed_node, count))
    missing = [graph.names[node] for node in range(count) if position[node] is unset]
    if missing:
        raise RetargetError(f"{graph.axis} graph: no path from S to {', '.join(missing[:5])}")
    return position


def _cycle(through, node, count):
    # step back count times to land inside the cycle
    for _ in range(count):
        node = through[node].tail
    cycle = []
    start = node
    while True:
        arc = through[node]
        cycle.append(arc)
        node = arc.tail
        if node == start:
            break
    return list(reversed(cycle))


def check(graph, position):
    """Every arc holds; return the arcs that do not."""
    return [arc for arc in graph.arc_list() if position[arc.head] - position[arc.tail] < arc.weight]


def lp_minimum(graph):
    """Minimise x_T - x_S over the same arcs with GLOP."""
    from ortools.linear_solver import pywraplp

    solver = pywraplp.Solver.CreateSolver("GLOP")
    if solver is None:
        raise RetargetError("OR-Tools GLOP is not available")
    big = solver.infinity()
    variables = [solver.NumVar(-big, big, name) for name in graph.names]
    solver.Add(variables[SOURCE] == 0)
    for arc in graph.arc_list():
        solver.Add(variables[arc.head] - variables[arc.tail] >= arc.weight)
    solver.Minimize(variables[SINK] - variables[SOURCE])
    status = solver.Solve()
    if status != pywraplp.Solver.OPTIMAL:
        raise RetargetError(f"GLOP did not find an optimum for the {graph.axis} graph (status {status})")
    return solver.Objective().Value()
