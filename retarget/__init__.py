"""sable-retarget layout compactor."""

GRID_NM = 5


class RetargetError(Exception):
    """An input or constraint problem that stops a run."""
