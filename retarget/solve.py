"""Longest path, its LP cross-check and the wire-length stage (TECHMIG 3.2, 3.3)."""

from dataclasses import dataclass

from . import GRID_NM, RetargetError
from .graph import SINK, SOURCE


class PositiveCycle(RetargetError):
    """The constraints cannot all hold; carries the arcs of one cycle."""

    def __init__(self, graph, cycle):
        self.cycle = cycle
        lines = [f"  {graph.where(a.tail)} -> {graph.where(a.head)}  {a.weight} nm  {a.kind} {a.note}" for a in cycle]
        heading = f"positive cycle in the {graph.axis} graph, with edges at their source positions in lambda:"
        super().__init__(heading + "\n" + "\n".join(lines))


def longest_path(graph):
    """Least positions from S by Bellman-Ford; raise PositiveCycle when none exist."""
    position, through, changed_node = _relax(graph, SOURCE, forward=True)
    if changed_node is not None:
        raise PositiveCycle(graph, _cycle(through, changed_node, len(graph)))
    missing = [graph.where(node) for node, value in enumerate(position) if value is None]
    if missing:
        raise RetargetError(f"{graph.axis} graph: no path from S to {'; '.join(missing[:5])}")
    return position


def _relax(graph, start, forward):
    """Longest distances from start, along the arcs or against them, by Bellman-Ford.

    Returns the distances (None where start does not reach), the arc that last set each node,
    and a node still changing after len(graph) rounds, which lies on or behind a positive cycle.
    """
    count = len(graph)
    distance = [None] * count
    distance[start] = 0
    through = [None] * count
    arcs = [(arc.tail, arc.head, arc) if forward else (arc.head, arc.tail, arc) for arc in graph.arc_list()]
    for _ in range(count):
        changed_node = None
        for near, far, arc in arcs:
            if distance[near] is None:
                continue
            value = distance[near] + arc.weight
            if distance[far] is None or value > distance[far]:
                distance[far] = value
                through[far] = arc
                changed_node = far
        if changed_node is None:
            return distance, through, None
    return distance, through, changed_node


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


# wire-length stage (TECHMIG 3.3)
SEED = 1
DETERMINISTIC_LIMIT = 30.0


@dataclass
class Wire:
    """A wire arc: low and high nodes, and its cost per nm of length."""

    low: int
    high: int
    cost: int
    name: str = ""


def wire_cost(wires, position):
    return sum(wire.cost * (position[wire.high] - position[wire.low]) for wire in wires)


def latest_path(graph, size):
    """Greatest positions, from the longest path of each node to T; None where T is out of reach."""
    distance, _, _ = _relax(graph, SINK, forward=False)
    return [None if value is None else size - value for value in distance]


def minimise_wires(graph, wires, least, workers=1, limit=DETERMINISTIC_LIMIT):
    """Positions of least wire cost under every arc, then of least position sum at that cost.

    least holds the longest-path positions with the cell size fixed.
    """
    from ortools.sat.python import cp_model

    arcs = graph.arc_list()
    for arc in arcs:
        if arc.weight % GRID_NM:
            raise RetargetError(f"{graph.axis} arc {graph.where(arc.tail)} -> {graph.where(arc.head)} of {arc.weight} nm is off the {GRID_NM} nm grid")

    # bound each node between its least and greatest position
    size = least[SINK]
    greatest = latest_path(graph, size)
    spare = size + sum(max(arc.weight, 0) for arc in arcs)
    model = cp_model.CpModel()
    nodes = []
    for node, name in enumerate(graph.names):
        high = greatest[node] if greatest[node] is not None else least[node] + spare
        nodes.append(model.new_int_var(least[node] // GRID_NM, high // GRID_NM, name))
    model.add(nodes[SOURCE] == 0)
    for arc in arcs:
        model.add(nodes[arc.head] - nodes[arc.tail] >= arc.weight // GRID_NM)

    # gather the cost of each node, per grid step
    weight = {}
    for wire in wires:
        weight[wire.high] = weight.get(wire.high, 0) + wire.cost * GRID_NM
        weight[wire.low] = weight.get(wire.low, 0) - wire.cost * GRID_NM
    used = sorted(node for node in weight if weight[node])
    cost = cp_model.LinearExpr.weighted_sum([nodes[node] for node in used], [weight[node] for node in used])
    for node, variable in enumerate(nodes):
        model.add_hint(variable, least[node] // GRID_NM)
    model.minimize(cost)
    solver = _solver(workers, limit)
    _expect_optimal(solver, solver.solve(model), graph, "wire cost")
    best = [solver.value(variable) for variable in nodes]

    # break ties by the least sum of positions at the same cost
    model.add(cost == sum(weight[node] * best[node] for node in used))
    model.clear_hints()
    for variable, value in zip(nodes, best):
        model.add_hint(variable, value)
    model.clear_objective()
    model.minimize(sum(nodes))
    _expect_optimal(solver, solver.solve(model), graph, "position sum")
    return [solver.value(variable) * GRID_NM for variable in nodes]


def _solver(workers, limit):
    from ortools.sat.python import cp_model

    # Limit deterministic time, never wall time, so the result cannot depend on the machine.
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = workers
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = limit
    return solver


def _expect_optimal(solver, status, graph, objective):
    from ortools.sat.python import cp_model

    if status != cp_model.OPTIMAL:
        raise RetargetError(
            f"CP-SAT ended the {graph.axis} wire-length stage ({objective}) with status {solver.status_name(status)}, "
            f"after {solver.deterministic_time:.3f} deterministic s"
        )
