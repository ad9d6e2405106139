"""GDS writer through gdsfactory."""

import os
from pathlib import Path

from . import RetargetError

DRAWN = {
    "NWell": "NWelldrawing",
    "Activ": "Activdrawing",
    "pSD": "pSDdrawing",
    "GatPoly": "GatPolydrawing",
    "Cont": "Contdrawing",
    "Metal1": "Metal1drawing",
    "Via1": "Via1drawing",
    "Metal2": "Metal2drawing",
}
PIN = {"Metal1": ("Metal1pin", "Metal1text"), "Metal2": ("Metal2pin", "Metal2text")}
NM_PER_UM = 1000


def _um(points):
    return [(x / NM_PER_UM, y / NM_PER_UM) for x, y in simplify(points)]


def simplify(points):
    """Drop repeated and collinear vertices that compaction can leave."""
    result = list(points)
    changed = True
    while changed and len(result) > 3:
        changed = False
        for index in range(len(result)):
            previous, point, following = result[index - 1], result[index], result[(index + 1) % len(result)]
            if point == previous or (previous[0] == point[0] == following[0]) or (previous[1] == point[1] == following[1]):
                del result[index]
                changed = True
                break
    return result


def component(cell, result, tech, row):
    """A gdsfactory component of the compacted cell."""
    import gdsfactory as gf

    # Activate the generic PDK: gdsfactory would otherwise import the module that $PDK
    # names, which is another kit on these machines. Layers are passed as numbers anyway.
    gf.gpdk.PDK.activate()
    part = gf.Component(cell.name)
    for polygon in cell.polygons:
        part.add_polygon(_um(polygon.points()), layer=tech.layer(DRAWN[polygon.layer]))

    # add pins as the whole labelled shape, with text at the landing box
    texts = {landing.pin: (landing.x, landing.y) for landing in cell.landings}
    for polygon in cell.polygons:
        if not polygon.net:
            continue
        pin_layer, text_layer = PIN[polygon.layer]
        part.add_polygon(_um(polygon.points()), layer=tech.layer(pin_layer))
        if polygon.kind == "rail":
            x, y = result.width // 2, row.rails[polygon.net]
        else:
            x, y = texts[polygon.net]
        part.add_label(polygon.net, position=(x / NM_PER_UM, y / NM_PER_UM), layer=tech.layer(text_layer))

    outline = [(0, 0), (result.width, 0), (result.width, result.height), (0, result.height)]
    part.add_polygon(_um(outline), layer=tech.layer("prBoundarydrawing"))
    return part


def write(cell, result, tech, row, path):
    """Write to a temporary name and rename it into place."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.stem + ".partial.gds")
    try:
        component(cell, result, tech, row).write_gds(temporary)
        os.replace(temporary, path)
    except Exception as error:
        temporary.unlink(missing_ok=True)
        raise RetargetError(f"cannot write {path}: {error}") from error
    return path
