"""Liberty writer."""

from dataclasses import dataclass, field

DELAY_TEMPLATE = "delay_template"
ENERGY_TEMPLATE = "energy_template"


@dataclass
class TimingGroup:
    pin: str
    kind: str
    sense: str
    when: str | None
    tables: dict = field(default_factory=dict)


@dataclass
class PowerGroup:
    pin: str
    when: str | None
    tables: dict = field(default_factory=dict)


@dataclass
class CellView:
    """Everything that the Liberty file says of one cell."""

    name: str
    area: float
    inputs: dict = field(default_factory=dict)
    outputs: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    timing: dict = field(default_factory=dict)
    power: dict = field(default_factory=dict)
    filler: bool = False
    no_logic: bool = False


def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table_lines(name, template, slews, loads, values, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{"]
    lines.append(f"{pad}  index_1 ({row(slews)});")
    lines.append(f"{pad}  index_2 ({row(loads)});")
    lines.append(f"{pad}  values ( \\")
    rows = [f"{pad}    {row(values[index])}" for index in range(len(values))]
    lines.append(", \\\n".join(rows) + " \\")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


def write(path, library, corner, cells, run):
    """Write one corner's library; cells is a list of CellView."""
    slews, loads = corner.slews, corner.loads
    out = [
        f"/* {library}: sable8t at {corner.name}, written by char/liberty.py from the project's ngspice runs */",
        f"/* run: {run} */",
        f"library ({library}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_inout_pin_cap : 0;",
        f"  default_max_transition : {number(slews[-1])};",
        "  in_place_swap_mode : match_footprint;",
    ]
    for key, value in sorted(corner.thresholds.items()):
        out.append(f"  {key} : {number(value)};")
    out += [
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  lu_table_template ({DELAY_TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({row(slews)});",
        f"    index_2 ({row(loads)});",
        "  }",
        f"  power_lut_template ({ENERGY_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({row(slews)});",
        f"    index_2 ({row(loads)});",
        "  }",
    ]
    for cell in cells:
        out += cell_lines(cell, slews, loads)
    out.append("}")
    path.write_text("\n".join(out) + "\n")


def cell_lines(cell, slews, loads):
    out = [f"  cell ({cell.name}) {{", f"    area : {number(cell.area)};"]
    if cell.filler:
        out.append("    is_filler_cell : true;")
    if cell.no_logic:
        out += ["    dont_touch : true;", "    dont_use : true;"]

    # leakage per input state, and its mean
    values = [value for _, value in cell.leakage]
    out.append(f"    cell_leakage_power : {number(sum(values) / len(values))};")
    for when, value in cell.leakage:
        if when:
            out += ["    leakage_power () {", f"      value : {number(value)};", f'      when : "{when}";', "    }"]

    for pin, view in cell.outputs.items():
        out += [f"    pin ({pin}) {{", '      direction : "output";', f'      function : "{view["function"]}";']
        if view.get("three_state"):
            out.append(f'      three_state : "{view["three_state"]}";')
            capacitance = view["capacitance"]
            out.append(f"      capacitance : {number((capacitance['rise'] + capacitance['fall']) / 2)};")
            out.append(f"      rise_capacitance : {number(capacitance['rise'])};")
            out.append(f"      fall_capacitance : {number(capacitance['fall'])};")
        if cell.timing.get(pin):
            out.append(f"      max_capacitance : {number(loads[-1])};")
        for group in cell.timing.get(pin, []):
            out += ["      timing () {", f'        related_pin : "{group.pin}";', f"        timing_sense : {group.sense};", f"        timing_type : {group.kind};"]
            if group.when:
                out.append(f'        when : "{group.when}";')
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if name in group.tables:
                    out += table_lines(name, DELAY_TEMPLATE, slews, loads, group.tables[name], 8)
            out.append("      }")
        for group in cell.power.get(pin, []):
            out += ["      internal_power () {", f'        related_pin : "{group.pin}";']
            if group.when:
                out.append(f'        when : "{group.when}";')
            for name in ("rise_power", "fall_power"):
                if name in group.tables:
                    out += table_lines(name, ENERGY_TEMPLATE, slews, loads, group.tables[name], 8)
            out.append("      }")
        out.append("    }")

    for pin, capacitance in cell.inputs.items():
        rise, fall = capacitance["rise"], capacitance["fall"]
        out += [
            f"    pin ({pin}) {{",
            '      direction : "input";',
            f"      max_transition : {number(slews[-1])};",
            f"      capacitance : {number((rise[0] + fall[0]) / 2)};",
            f"      rise_capacitance : {number(rise[0])};",
            f"      rise_capacitance_range ({number(rise[1])}, {number(rise[2])});",
            f"      fall_capacitance : {number(fall[0])};",
            f"      fall_capacitance_range ({number(fall[1])}, {number(fall[2])});",
            "    }",
        ]
    out.append("  }")
    return out
