"""Constraint graphs."""

from dataclasses import dataclass

SOURCE = 0
SINK = 1


@dataclass
class Arc:
    tail: int
    head: int
    weight: int
    kind: str
    note: str
    # rectangles whose wide-metal state could lift or ease the arc
    owners: tuple = ()


class Graph:
    """Nodes are edges of one axis plus S and T; an arc u -> v of weight w means x_v - x_u >= w."""

    def __init__(self, axis, edges, lambda_nm=100):
        self.axis = axis
        self.lambda_nm = lambda_nm
        self.edges = list(edges)
        self.names = ["S", "T"] + [edge.name for edge in self.edges]
        for number, edge in enumerate(self.edges, 2):
            edge.node = number
        self.arcs = {}

    def where(self, node):
        """A node as messages name it: S, T, or an edge by layer, side and source position."""
        if node < 2:
            return self.names[node]
        return self.edges[node - 2].where(self.lambda_nm)

    def __len__(self):
        return len(self.names)

    def add(self, tail, head, weight, kind, note="", owners=()):
        tail = tail if isinstance(tail, int) else tail.node
        head = head if isinstance(head, int) else head.node
        if tail == head:
            if weight > 0:
                raise ValueError(f"arc from {self.names[tail]} to itself of weight {weight}")
            return
        key = (tail, head)
        current = self.arcs.get(key)
        if current is None or weight > current.weight:
            self.arcs[key] = Arc(tail, head, weight, kind, note, owners)

    def equal(self, first, second, distance, kind, note=""):
        """Hold second - first == distance."""
        self.add(first, second, distance, kind, note)
        self.add(second, first, -distance, kind, note)

    def arc_list(self):
        return list(self.arcs.values())

    def count(self, kind=None):
        return sum(1 for arc in self.arcs.values() if kind is None or arc.kind == kind)

    def trim(self):
        """Remove implied arcs: first through the front relation, then by the triangle test."""
        return self.trim_front() + self.trim_triangles()

    def trim_front(self):
        """Remove spacing arcs q -> e that a path q -> a -> b -> e implies, where b is in front of a.

        This is the thesis's front relation (TECHMIG 2.3.2 and 2.3.5): a spacing arc to an edge
        already reached through a neighbour and the polygon across it adds nothing.
        """
        outgoing = {}
        for (tail, head) in self.arcs:
            outgoing.setdefault(tail, set()).add(head)
        removed = 0
        for key in sorted(self.arcs):
            arc = self.arcs.get(key)
            if arc is None or arc.kind not in ("space", "diag"):
                continue
            tail, head = key
            if self._front_path(tail, head, arc.weight, outgoing):
                del self.arcs[key]
                outgoing[tail].discard(head)
                removed += 1
        return removed

    def _front_path(self, tail, head, weight, outgoing):
        for near in sorted(outgoing.get(tail, ())):
            first = self.arcs.get((tail, near))
            if near == head or first is None or first.kind not in ("space", "diag"):
                continue
            for front in sorted(outgoing.get(near, ())):
                second = self.arcs.get((near, front))
                if second is None or second.kind != "width" or front == head:
                    continue
                third = self.arcs.get((front, head))
                if third and first.weight + second.weight + third.weight >= weight:
                    return True
        return False

    def trim_triangles(self):
        """Remove arcs i -> j that an arc pair i -> k -> j implies (TECHMIG 3.2.1)."""
        outgoing = {}
        for (tail, head) in self.arcs:
            outgoing.setdefault(tail, set()).add(head)
        removed = 0
        for key in sorted(self.arcs):
            tail, head = key
            arc = self.arcs.get(key)
            if arc is None:
                continue
            for middle in sorted(outgoing.get(tail, ())):
                if middle == head:
                    continue
                first = self.arcs.get((tail, middle))
                second = self.arcs.get((middle, head))
                if first and second and arc.weight <= first.weight + second.weight:
                    del self.arcs[key]
                    outgoing[tail].discard(head)
                    removed += 1
                    break
        return removed
