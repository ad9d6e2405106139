"""Row template reader."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import GRID_NM, RetargetError


@dataclass
class Row:
    name: str
    height: int
    site: str
    site_width: int
    lambda_nm: int
    rail_width: int
    rails: dict
    nwell: dict
    band: dict
    pins: dict
    margins: dict
    tap: dict

    def landing(self, tech):
        """Via1 landing box (width, height) in nm."""
        via, side, end = (tech.length(name) for name in self.pins["landing_rules"])
        return via + 2 * side, via + 2 * end

    def track_x(self, index):
        return self.pins["metal2_offset_nm"] + index * self.pins["metal2_pitch_nm"]

    def track_y(self, index):
        if index not in self.pins["metal1_tracks"]:
            raise RetargetError(
                f"Metal1 track {index} cannot hold a pin: only tracks {self.pins['metal1_tracks']} clear the rails"
            )
        return index * self.pins["metal1_pitch_nm"]


def _need(table, key, where):
    if key not in table:
        raise RetargetError(f"row template: [{where}] has no '{key}'")
    return table[key]


def read(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RetargetError(f"cannot read row template {path}: {error}") from error
    for section in ("rails", "nwell", "band", "pins", "margins", "tap"):
        if not isinstance(data.get(section), dict):
            raise RetargetError(f"row template {path}: no [{section}] table")
    row = Row(
        name=_need(data, "name", "top"),
        height=_need(data, "height_nm", "top"),
        site=_need(data, "site", "top"),
        site_width=_need(data, "site_width_nm", "top"),
        lambda_nm=data.get("lambda_nm", 100),
        rail_width=_need(data["rails"], "width_nm", "rails"),
        rails=_need(data["rails"], "names", "rails"),
        nwell=data["nwell"],
        band=data["band"],
        pins=data["pins"],
        margins=data["margins"],
        tap=data["tap"],
    )
    numbers = [row.height, row.site_width, row.rail_width, *row.margins.values(),
               *(value for value in row.nwell.values()), *(value for value in row.band.values())]
    for value in numbers:
        if not isinstance(value, int) or value % GRID_NM:
            raise RetargetError(f"row template {path}: {value!r} is not a whole number of {GRID_NM} nm")
    if row.height % row.pins["metal1_pitch_nm"]:
        raise RetargetError(f"row template {path}: height is not a whole number of Metal1 pitches")
    return row
