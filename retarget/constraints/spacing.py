"""Spacing by the 45-degree diagonal shadow (TECHMIG 2.3)."""

from .common import rules_for
from .states import held, holders, is_wide


def gap(first, second):
    """Distance between two spans; negative when they overlap."""
    return max(second[0] - first[1], first[0] - second[1])


def shadow(near, far):
    """Classify a pair as 'space' (spans overlap) or 'diag' (inside 45 degrees), with the gap across."""
    distance = far.pos - near.pos
    if distance <= 0:
        return None, 0
    apart = gap(near.span(), far.span())
    if apart < 0:
        return "space", apart
    if apart <= distance:
        return "diag", apart
    return None, apart


def probe(near, far):
    """A point (twice its coordinates) between the two edges, for the notch test."""
    span_near, span_far = near.span(), far.span()
    low = max(span_near[0], span_far[0])
    high = min(span_near[1], span_far[1])
    if low < high:
        across2 = low + high
    elif span_far[0] >= span_near[1]:
        across2 = span_near[1] + span_far[0]
    else:
        across2 = span_near[0] + span_far[1]
    along2 = near.pos + far.pos
    return (along2, across2) if near.axis == "x" else (across2, along2)


def candidates(cell, axis):
    """Far-side and near-side edges: near faces up the axis (inside -1), far faces down (inside +1)."""
    near = [e for p in cell.polygons for e in p.edges if e.axis == axis and e.inside == -1]
    far = [e for p in cell.polygons for e in p.edges if e.axis == axis and e.inside == 1]
    return near, far


def generate(cell, graph, context):
    axis = graph.axis
    wide_rules = [rule for rule in context.rules if rule.kind == "wide"]
    near_edges, far_edges = candidates(cell, axis)
    for near in near_edges:
        near_classes = near.poly.classes
        for far in far_edges:
            kind, apart = shadow(near, far)
            if kind is None:
                continue
            far_classes = far.poly.classes
            forward = rules_for(context, "space", near_classes, far_classes)
            backward = rules_for(context, "space", far_classes, near_classes)
            found = [r for r in (forward, backward) if r is not None]

            # keep the wide-metal space from a wide edge, unless a state holds the run under the rule's
            owners = ()
            wide = [r for r in wide_rules if r.first in near_classes and r.first in far_classes]
            if wide and (is_wide(near) or is_wide(far)) and not (held(near) or held(far)):
                found += wide
                owners = holders(near) + holders(far)
            rule = max(found, key=lambda r: r.value, default=None)
            if rule is None:
                continue
            # the other axis is frozen in this pass, so a pair already that far apart across it is safe
            if kind == "diag" and apart >= rule.value:
                continue
            if near.poly is far.poly and near.poly.contains2(*probe(near, far)):
                continue
            graph.add(near, far, rule.value, kind, rule.name, owners if rule.kind == "wide" else ())
