"""Rule table reader."""

from dataclasses import dataclass
from pathlib import Path

from . import RetargetError

BASE_LAYERS = ("NWell", "Activ", "pSD", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")
QUALIFIERS = ("=", "area", "ends", "wide")


@dataclass(frozen=True)
class Rule:
    kind: str
    first: str
    second: str
    name: str
    value: int
    area_um2: float = 0.0
    qualifier: str = ""
    # width and parallel run past which a wide-metal rule applies, in nm
    limit: int = 0
    run: int = 0


@dataclass(frozen=True)
class ClassDef:
    name: str
    layer: str
    terms: tuple


def parse_class(words, line_number, path):
    """'class NAME LAYER [and|not OTHER, ...]'."""
    if len(words) < 3:
        raise RetargetError(f"{path}:{line_number}: garbled class line")
    name, layer = words[1], words[2]
    if layer not in BASE_LAYERS:
        raise RetargetError(f"{path}:{line_number}: class {name} on unknown layer {layer}")
    text = " ".join(words[3:])
    terms = []
    for part in filter(None, (piece.strip() for piece in text.split(","))):
        pieces = part.split()
        if len(pieces) != 2 or pieces[0] not in ("and", "not"):
            raise RetargetError(f"{path}:{line_number}: garbled class term '{part}'")
        terms.append((pieces[0], pieces[1]))
    return ClassDef(name, layer, tuple(terms))


def read(path, tech):
    """Return (rules, classes); every value comes from the kit by rule name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RetargetError(f"cannot read rule table {path}: {error}") from error
    rules = []
    classes = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        if words[0] == "class":
            definition = parse_class(words, number, path)
            for word, other in definition.terms:
                if other not in BASE_LAYERS and other not in classes:
                    raise RetargetError(f"{path}:{number}: class {definition.name} names unknown layer or class '{other}'")
            classes[definition.name] = definition
            continue
        if len(words) not in (3, 4):
            raise RetargetError(f"{path}:{number}: expected 'EDGE EDGE RULE [qualifier]'")
        first, second, name = words[:3]
        qualifier = words[3] if len(words) == 4 else ""
        if qualifier and qualifier not in QUALIFIERS:
            raise RetargetError(f"{path}:{number}: unknown qualifier '{qualifier}'")
        known = set(BASE_LAYERS) | set(classes)
        for edge in (first, second):
            if edge.lstrip("-") not in known:
                raise RetargetError(f"{path}:{number}: unknown layer or class '{edge}'")
        outside = (first.startswith("-"), second.startswith("-"))
        if outside == (True, True):
            kind = "space"
        elif outside == (False, False) and first == second:
            kind = "area" if qualifier == "area" else "width"
        elif outside == (False, False):
            kind = "enclose"
        else:
            raise RetargetError(f"{path}:{number}: mixed inside and outside edges are not supported")
        if qualifier == "wide":
            if kind != "space" or first != second or first.lstrip("-") not in BASE_LAYERS:
                raise RetargetError(f"{path}:{number}: a wide rule pairs the outside edges of one drawn layer")
            limit, run = tech.length(name + "_w"), tech.length(name + "_cr")
            rules.append(Rule("wide", first.lstrip("-"), second.lstrip("-"), name, tech.length(name), 0.0, qualifier, limit, run))
        elif kind == "area":
            rules.append(Rule(kind, first, second, name, 0, tech.area(name), qualifier))
        else:
            rules.append(Rule(kind, first.lstrip("-"), second.lstrip("-"), name, tech.length(name), 0.0, qualifier))
    if not rules:
        raise RetargetError(f"{path}: no rules")
    return rules, classes
