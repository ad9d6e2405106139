"""Cell settings reader."""

import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import RetargetError
from .tech import to_nm


DIRECTIONS = ("INPUT", "OUTPUT", "OUTPUT TRISTATE", "INOUT")
WIDE_LAYERS = ("Metal1", "Metal2")


@dataclass
class Transistor:
    name: str
    kind: str
    at: tuple
    width: int
    length: int


@dataclass
class Pin:
    name: str
    track: int
    row: int
    x: int
    y: int
    direction: str = "INPUT"


@dataclass
class Settings:
    cell: str
    source: Path
    schematic: Path = None
    transistors: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    # (layer, point in nm) of each shape drawn wide on purpose
    wide: list = field(default_factory=list)


def cell_name(path, row):
    """The cell a settings file names, read leniently, so that stale views can be removed first."""
    try:
        cell = tomllib.loads(Path(path).read_text()).get("cell")
    except (OSError, tomllib.TOMLDecodeError):
        cell = None
    return cell if isinstance(cell, str) and cell else f"{row.name}_{Path(path).stem}"


def read(path, row):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RetargetError(f"cannot read cell settings {path}: {error}") from error
    cell = data.get("cell")
    if not isinstance(cell, str) or not cell.startswith(row.name + "_"):
        raise RetargetError(f"{path}: 'cell' must name a {row.name}_ cell")
    source_name = data.get("source", path.stem + ".cif")
    if not isinstance(source_name, str):
        raise RetargetError(f"{path}: 'source' must be a file name")
    schematic_name = data.get("schematic", f"../cells/{cell}.spice")
    if not isinstance(schematic_name, str) or not schematic_name:
        raise RetargetError(f"{path}: 'schematic' must be a file name")
    settings = Settings(cell=cell, source=path.parent / source_name, schematic=Path(os.path.normpath(path.parent / schematic_name)))

    # read the transistor table
    table = data.get("transistor", [])
    if not isinstance(table, list) or not all(isinstance(entry, dict) for entry in table):
        raise RetargetError(f"{path}: write each transistor as a [[transistor]] table")
    for entry in table:
        try:
            name, kind, at = entry["name"], entry["type"], entry["at"]
            width = to_nm(entry["w_um"], f"{name} w_um")
            length = to_nm(entry["l_um"], f"{name} l_um")
        except KeyError as error:
            raise RetargetError(f"{path}: transistor entry lacks {error}") from error
        if kind not in ("nmos", "pmos"):
            raise RetargetError(f"{path}: transistor {name} has type {kind!r}")
        if width <= 0 or length <= 0:
            raise RetargetError(f"{path}: transistor {name} needs a positive W and L")
        if not isinstance(at, list) or len(at) != 2 or not all(type(value) is int for value in at):
            raise RetargetError(f"{path}: transistor {name} 'at' must be two whole lambda values")
        settings.transistors.append(
            Transistor(name, kind, (at[0] * row.lambda_nm, at[1] * row.lambda_nm), width, length)
        )

    # read the shapes meant to be wide
    table = data.get("wide", [])
    if not isinstance(table, list) or not all(isinstance(entry, dict) for entry in table):
        raise RetargetError(f"{path}: write each wide shape as a [[wide]] table")
    for entry in table:
        at, layer = entry.get("at"), entry.get("layer", "Metal1")
        if not isinstance(at, list) or len(at) != 2 or not all(type(value) is int for value in at):
            raise RetargetError(f"{path}: a wide shape's 'at' must be two whole lambda values")
        if layer not in WIDE_LAYERS:
            raise RetargetError(f"{path}: a wide shape must be on {' or '.join(WIDE_LAYERS)}, not {layer!r}")
        settings.wide.append((layer, (at[0] * row.lambda_nm, at[1] * row.lambda_nm)))

    # read the pins and their track crossings
    for name, entry in data.get("pins", {}).items():
        try:
            track, metal1_row, direction = entry["track"], entry["row"], entry["direction"]
        except (KeyError, TypeError) as error:
            raise RetargetError(f"{path}: pin {name} needs 'track', 'row' and 'direction'") from error
        if direction not in DIRECTIONS:
            raise RetargetError(f"{path}: pin {name} has direction {direction!r}")
        if type(track) is not int or track < 0:
            raise RetargetError(f"{path}: pin {name} has Metal2 track {track!r}")
        if type(metal1_row) is not int:
            raise RetargetError(f"{path}: pin {name} has Metal1 track {metal1_row!r}")
        y = row.track_y(metal1_row)
        settings.pins[name] = Pin(name, track, metal1_row, row.track_x(track), y, direction)
    return settings
