"""Helpers shared by the generators."""


def rules_for(context, kind, first, second):
    """Largest value among rules of this kind relating the two class sets."""
    best = None
    for rule in context.rules:
        if rule.kind != kind:
            continue
        if rule.first in first and rule.second in second:
            if best is None or rule.value > best.value:
                best = rule
    return best
