"""The kit's corners, models and Liberty conventions."""

import os
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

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
        return parse_liberty(text[:end] + "\n}\n")
    except Exception as error:
        raise KitError(f"{path}: unreadable Liberty header ({error})") from error


def corner(name, process, vdd, temp, path=None):
    """A corner with the kit's table index and thresholds for it."""
    path = Path(path) if path else liberty_path(name)
    library = header(path)

    # check the kit's conditions
    groups = library.get_groups("operating_conditions")
    if len(groups) != 1:
        raise KitError(f"{path}: {len(groups)} operating_conditions groups, not 1")
    voltage = number(path, "voltage", groups[0]["voltage"])
    temperature = number(path, "temperature", groups[0]["temperature"])
    if abs(voltage - vdd) > 1e-6 or abs(temperature - temp) > 1e-6:
        raise KitError(f"{path}: conditions {voltage:g} V {temperature:g} C, not {vdd:g} V {temp:g} C")
    for unit, value in (("time_unit", "1ns"), ("voltage_unit", "1V"), ("leakage_power_unit", "1pW")):
        if str(library[unit]).strip('"') != value:
            raise KitError(f"{path}: {unit} is {library[unit]}, not {value}")
    load_unit = library["capacitive_load_unit"]
    if load_unit is None or [str(part) for part in load_unit] != ["1", "pf"]:
        raise KitError(f"{path}: capacitive_load_unit is {load_unit}, not (1,pf)")

    # read thresholds
    thresholds = {key: number(path, key, library[key]) for key in THRESHOLDS}

    # read the delay template's index
    templates = [group for group in library.get_groups("lu_table_template") if group.args and str(group.args[0]) == TEMPLATE]
    if len(templates) != 1:
        raise KitError(f"{path}: {len(templates)} lu_table_templates {TEMPLATE}, not 1")
    template = templates[0]
    if str(template["variable_1"]) != "input_net_transition" or str(template["variable_2"]) != "total_output_net_capacitance":
        raise KitError(f"{path}: {TEMPLATE} has variables {template['variable_1']}, {template['variable_2']}")
    slews = index(path, template, "index_1")
    loads = index(path, template, "index_2")
    return Corner(name, process, vdd, temp, slews, loads, thresholds, path)


def number(path, key, value):
    """A Liberty value that must be a number."""
    if value is None:
        raise KitError(f"{path}: no {key}")
    try:
        return float(str(value).strip('"'))
    except ValueError:
        raise KitError(f"{path}: {key} is {value}, not a number") from None


def index(path, template, key):
    """A template's index as increasing numbers."""
    if template[key] is None:
        raise KitError(f"{path}: {TEMPLATE} has no {key}")
    try:
        values = [float(value) for value in template.get_array(key)[0]]
    except (ValueError, TypeError, IndexError) as error:
        raise KitError(f"{path}: {TEMPLATE} {key} is not a list of numbers ({error})") from None
    if not values or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise KitError(f"{path}: {TEMPLATE} {key} does not increase: {values}")
    return values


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
