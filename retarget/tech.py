"""Kit data."""

import json
import math
import os
import re
from pathlib import Path

from . import GRID_NM, RetargetError

KIT_NAME = "ihp-sg13g2"
DRC_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
RULE_TABLE = "libs.tech/klayout/tech/drc/docs/extra_rules.md"
MAGIC_EXTRACT = "libs.tech/magic/ihp-sg13g2-extract.tech"
PARASITICS = "libs.tech/parasitics/itf/sg13g2_typ.itf"

# sheet resistances: metals from Magic's typical corner, salicided GatPoly and Activ from the ITF
MAGIC_METALS = {"Metal1": "(allm1)/metal1", "Metal2": "(allm2)/metal2"}
ITF_LAYERS = ("GatPoly", "Activ")

# layers the compactor draws; names as in ihp-gdsfactory's layers.yaml
LAYER_NAMES = (
    "NWelldrawing", "Activdrawing", "pSDdrawing", "GatPolydrawing", "Contdrawing",
    "Metal1drawing", "Metal1pin", "Metal1text", "Via1drawing", "Metal2drawing",
    "Metal2pin", "Metal2text", "prBoundarydrawing",
)


def kit_root(kit=KIT_NAME, pdk_root=None):
    """Return the kit folder under PDK_ROOT, or stop on an unknown kit."""
    if kit != KIT_NAME:
        raise RetargetError(f"unknown kit '{kit}': only {KIT_NAME} is supported")
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not root.is_dir():
        raise RetargetError(f"kit folder {root} not found (set PDK_ROOT)")
    return root


def to_nm(value, name):
    """Convert a length in um to integer nm on the 5 nm grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RetargetError(f"rule {name}: value {value!r} is not a number")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % GRID_NM:
        raise RetargetError(f"rule {name}: {value} um is not on the {GRID_NM} nm grid")
    return nm


def area_length_nm(area_um2, width_nm):
    """Least length on the grid that gives at least area_um2 at width_nm."""
    need = area_um2 * 1e6 / width_nm
    length = math.ceil(need / GRID_NM - 1e-9) * GRID_NM
    # guard against float error at exact multiples
    while length * width_nm < round(area_um2 * 1e6):
        length += GRID_NM
    return length


class Tech:
    """Rule values by kit rule name, layer numbers and sheet resistances."""

    def __init__(self, rules, layers, sheet_mohm, table=None):
        self._rules = rules
        self._table = table or {}
        self.layers = layers
        self.sheet_mohm = sheet_mohm

    @staticmethod
    def key(name):
        return name.replace(".", "_")

    def raw(self, name):
        key = self.key(name)
        if key in self._rules:
            return self._rules[key]

        # Some rules of the maximal deck, such as M2.c1, have no key in the DRC data.
        # Take their value from the kit's rule table instead of writing it into the project.
        if name in self._table:
            text = self._table[name]
            try:
                return float(text)
            except ValueError:
                raise RetargetError(f"rule {name}: value '{text}' in the kit's DRC rule table is not a number") from None
        raise RetargetError(f"rule {name} (key {key}) is missing from the kit's DRC data and its rule table")

    def length(self, name):
        """A length rule in integer nm."""
        return to_nm(self.raw(name), name)

    def area(self, name):
        """An area rule in um2, kept as an area."""
        value = self.raw(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RetargetError(f"rule {name}: value {value!r} is not a number")
        return float(value)

    def layer(self, name):
        if name not in self.layers:
            raise RetargetError(f"layer {name} is not in the layer table")
        return self.layers[name]


def read_rules(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RetargetError(f"cannot read kit DRC data {path}: {error}") from error
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict):
        raise RetargetError(f"{path}: no drc_rules table")
    return rules


def read_rule_table(path):
    """Values by rule name from a Markdown table of the kit's DRC documents, as text."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RetargetError(f"cannot read kit DRC rule table {path}: {error}") from error
    table = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().split("|")]
        if len(cells) != 5 or cells[0] or cells[4]:
            continue
        name, value = cells[1], cells[3]
        if name == "Rule" or set(name) <= {"-"}:
            continue
        table[name] = value
    if not table:
        raise RetargetError(f"{path}: no rule rows")
    return table


def read_layers(path):
    """Read the 'layer: [number, datatype]' of each view in ihp-gdsfactory's layers.yaml."""
    layers = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RetargetError(f"cannot read layer table {path}: {error}") from error
    name_line = re.compile(r"^  ([A-Za-z0-9_]+):\s*$")
    layer_line = re.compile(r"^    layer:\s*\[\s*(\d+)\s*,\s*(\d+)\s*\]\s*$")
    name = None
    for line in text.splitlines():
        match = name_line.match(line)
        if match:
            name = match.group(1)
            continue
        match = layer_line.match(line)
        if match and name:
            layers[name] = (int(match.group(1)), int(match.group(2)))
            name = None
    missing = [name for name in LAYER_NAMES if name not in layers]
    if missing:
        raise RetargetError(f"{path}: layers {', '.join(missing)} not found")
    return layers


def _read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RetargetError(f"cannot read {what} {path}: {error}") from error


def read_sheet_resistance(path, layers=ITF_LAYERS):
    """Sheet resistances in mohm/sq from the RPSQ of each conductor in the kit's ITF file."""
    text = _read_text(path, "the kit's ITF file")
    sheet = {}
    for name, body in re.findall(r"^\s*CONDUCTOR\s+(\w+)\s*\{([^}]*)\}", text, re.M):
        if name not in layers:
            continue
        if name in sheet:
            raise RetargetError(f"{path}: conductor {name} is given twice")
        values = re.findall(r"\bRPSQ\s*=\s*([^\s}]*)", body)
        if len(values) != 1:
            raise RetargetError(f"{path}: conductor {name} has {len(values)} RPSQ values")
        sheet[name] = _milliohm(values[0], f"{path}: RPSQ of {name}", 1000)
    missing = [name for name in layers if name not in sheet]
    if missing:
        raise RetargetError(f"{path}: no sheet resistance for {', '.join(missing)}")
    return sheet


def read_magic_metals(path):
    """Metal sheet resistances in mohm/sq from the typical corner of Magic's extraction tech."""
    text = _read_text(path, "Magic's extraction tech")

    # The first block serves the typical corner; the high and low corners follow as other variants.
    block = re.search(r"^\s*variants\s+\(\),\(lvs\)\s*$(.*?)(?=^\s*variants\b|\Z)", text, re.M | re.S)
    if block is None:
        raise RetargetError(f"{path}: no 'variants (),(lvs)' block for the typical corner")
    sheet = {}
    for layer, name in MAGIC_METALS.items():
        values = re.findall(rf"^\s*resist\s+{re.escape(name)}\s+(\S+)\s*$", block.group(1), re.M)
        if len(values) != 1:
            raise RetargetError(f"{path}: {len(values)} 'resist {name}' lines for {layer} in the typical corner, not one")
        sheet[layer] = _milliohm(values[0], f"{path}: resist {name}", 1)
    return sheet


def _milliohm(text, where, scale):
    """A positive sheet resistance in whole mohm/sq, from text in units of scale mohm/sq."""
    try:
        value = float(text)
    except ValueError:
        raise RetargetError(f"{where}: {text!r} is not a number") from None
    milliohm = value * scale
    if not math.isfinite(value) or milliohm < 1 or abs(milliohm - round(milliohm)) > 1e-6:
        raise RetargetError(f"{where}: {text!r} is not a positive whole number of mohm/sq")
    return round(milliohm)


def layer_table_path():
    """Find ihp-gdsfactory's layers.yaml without importing the package."""
    import importlib.util

    spec = importlib.util.find_spec("ihp")
    if spec is None or not spec.submodule_search_locations:
        raise RetargetError("ihp-gdsfactory is not installed (package 'ihp')")
    for folder in spec.submodule_search_locations:
        path = Path(folder) / "layers.yaml"
        if path.is_file():
            return path
    raise RetargetError("ihp-gdsfactory has no layers.yaml")


def load(kit=KIT_NAME, pdk_root=None, layers_path=None):
    root = kit_root(kit, pdk_root)
    rules = read_rules(root / DRC_JSON)
    table = read_rule_table(root / RULE_TABLE)
    layers = read_layers(layers_path or layer_table_path())
    sheet = read_magic_metals(root / MAGIC_EXTRACT)
    sheet.update(read_sheet_resistance(root / PARASITICS))
    return Tech(rules, layers, sheet, table)
