"""The kit's corners, models and Liberty conventions."""

import os
from dataclasses import dataclass
from pathlib import Path

from char import reader

KIT = "ihp-sg13g2"
TEMPLATE = "TIMING_DELAY_7x7ds1"
THRESHOLDS = (
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_derate_from_library",
)

# model library sections of each process corner
SECTIONS = {
    "tt": {"cornerMOSlv.lib": "mos_tt", "cornerMOShv.lib": "mos_tt", "cornerRES.lib": "res_typ", "cornerCAP.lib": "cap_typ", "cornerDIO.lib": "dio_tt"},
    "ss": {"cornerMOSlv.lib": "mos_ss", "cornerMOShv.lib": "mos_ss", "cornerRES.lib": "res_typ", "cornerCAP.lib": "cap_typ", "cornerDIO.lib": "dio_ss"},
}


class KitError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    slews: list
    loads: list
    thresholds: dict
    kit_liberty: Path

    def threshold(self, name):
        return self.thresholds[name] / 100.0

    @property
    def ramp_share(self):
        """Share of the full swing that a Liberty slew spans."""
        lower = self.threshold("slew_lower_threshold_pct_rise")
        upper = self.threshold("slew_upper_threshold_pct_rise")
        return (upper - lower) / self.thresholds["slew_derate_from_library"]


def root():
    path = Path(os.environ.get("PDK_ROOT", "")) / KIT
    if not os.environ.get("PDK_ROOT") or not path.is_dir():
        raise KitError(f"no {KIT} kit under PDK_ROOT ({os.environ.get('PDK_ROOT', 'unset')})")
    return path


def liberty_path(corner):
    return root() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner}.lib"


def header(path):
    """The library group of a Liberty file up to its first cell."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KitError(f"{path}: {error.strerror}") from error
    end = text.find("\n  cell (")
    if end < 0:
        raise KitError(f"{path}: no cell group")
    try:
        return reader.parse(text[:end] + "\n}\n", path)
    except reader.LibertyError as error:
        raise KitError(str(error)) from None


def corner(name, process, vdd, temp, path=None):
    """A corner with the kit's table index and thresholds for it."""
    path = Path(path) if path else liberty_path(name)
    library = header(path)
    try:
        return read_corner(name, process, vdd, temp, path, library)
    except reader.LibertyError as error:
        raise KitError(str(error)) from None


def read_corner(name, process, vdd, temp, path, library):
    # check the kit's conditions and units
    groups = library.get_groups("operating_conditions")
    if len(groups) != 1:
        raise KitError(f"{path}: {len(groups)} operating_conditions groups, not 1")
    voltage = reader.number(groups[0], "voltage", f"{path}: operating_conditions")
    temperature = reader.number(groups[0], "temperature", f"{path}: operating_conditions")
    if abs(voltage - vdd) > 1e-6 or abs(temperature - temp) > 1e-6:
        raise KitError(f"{path}: conditions {voltage:g} V {temperature:g} C, not {vdd:g} V {temp:g} C")
    reader.check_units(library, reader.UNITS)

    # read thresholds
    thresholds = {key: reader.number(library, key, str(path)) for key in THRESHOLDS}

    # read the delay template's index
    templates = [group for group in library.get_groups("lu_table_template") if group.args and reader.text(group.args[0]) == TEMPLATE]
    if len(templates) != 1:
        raise KitError(f"{path}: {len(templates)} lu_table_templates {TEMPLATE}, not 1")
    template = templates[0]
    if str(template["variable_1"]) != "input_net_transition" or str(template["variable_2"]) != "total_output_net_capacitance":
        raise KitError(f"{path}: {TEMPLATE} has variables {template['variable_1']}, {template['variable_2']}")
    slews, loads = (index(path, template, key) for key in ("index_1", "index_2"))
    return Corner(name, process, vdd, temp, slews, loads, thresholds, path)


def index(path, template, key):
    """A template's index as one list of increasing numbers."""
    place = f"{path}: {TEMPLATE} {key}"
    if template.get(key) is None:
        raise KitError(f"{path}: {TEMPLATE} has no {key}")
    rows = reader.numbers(template[key], place)
    if len(rows) != 1 or not rows[0] or any(later <= earlier for earlier, later in zip(rows[0], rows[0][1:])):
        raise KitError(f"{place} is not one increasing list: {rows}")
    return rows[0]


def models(process):
    """The .lib lines of the kit's ngspice models for a process corner."""
    if process not in SECTIONS:
        raise KitError(f"no model sections for process {process!r}")
    folder = root() / "libs.tech" / "ngspice" / "models"
    lines = []
    for name, section in SECTIONS[process].items():
        path = folder / name
        if not path.is_file():
            raise KitError(f"{path}: missing")
        lines.append(f".lib {path} {section}")
    return lines


def spiceinit():
    """The kit's .spiceinit with its paths resolved, for one thread."""
    path = root() / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"{path}: {error.strerror}") from error
    text = text.replace("$PDK_ROOT/$PDK", str(root())).replace(f"$PDK_ROOT/{KIT}", str(root()))
    return text + "\nset num_threads=1\n"
