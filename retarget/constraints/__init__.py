"""Constraint generators (TECHMIG chapter 2)."""

from . import overlap, spacing, transistor, user, width


def generate(cell, graph, context, skip=()):
    """Add every kind of constraint for the graph's axis."""
    for module in (width, spacing, overlap, transistor, user):
        module.generate(cell, graph, context, skip)
