"""Constraint generators (TECHMIG chapter 2)."""

from . import overlap, spacing, states, transistor, user, width


def generate(cell, graph, context):
    """Add every kind of constraint for the graph's axis."""
    for module in (width, states, spacing, overlap, transistor, user):
        module.generate(cell, graph, context)
