"""Wide-metal spacing on the final layout."""

import klayout.db as kdb

from .layout import region


def violations(metal, rule):
    """Edge pairs closer than the rule, between metal and its wide part, over a run longer than the rule's.

    The check runs unshielded. The kit's deck shields a wide part by its own metal edge, so it
    misses two wide shapes facing each other, which the rule's text still forbids.
    """
    half = rule.limit // 2
    wide = metal.sized(-half).sized(half)
    found = metal.separation_check(wide, rule.value, False, kdb.Metrics.Euclidian, None, rule.run + 1, None, False)
    return list(found.each())


def check(cell, rules, width):
    """Lines naming each wide-metal error, in the cell alone and beside a copy of itself in both flips."""
    lines = []
    for rule in (rule for rule in rules if rule.kind == "wide"):
        metal = region(p for p in cell.polygons if p.layer == rule.first)

        # place a copy on the right, then a mirrored one on each side
        beside = metal + metal.moved(width, 0)
        flipped = metal + metal.transformed(kdb.Trans(kdb.Trans.M90, 2 * width, 0))
        flipped_left = metal + metal.transformed(kdb.Trans(kdb.Trans.M90, 0, 0))
        placements = (("alone", metal), ("beside itself", beside.merged()), ("beside its mirror image", flipped.merged()),
                      ("right of its mirror image", flipped_left.merged()))
        for where, layout in placements:
            for pair in violations(layout, rule):
                box = pair.bbox()
                lines.append(f"{rule.name} {where} at ({box.left / 1000}, {box.bottom / 1000}) to ({box.right / 1000}, {box.top / 1000}) um")
    return lines
