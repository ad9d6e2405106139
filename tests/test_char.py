"""Characteriser tests."""

import dataclasses
import math
import re
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from char import deck, kit, liberty, ngspice
from char.__main__ import CharError, library_of, main
from char.function import Function, FunctionError, arcs, states
from char.measure import MeasureError, slowest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HEADER = CASES / "char_kit_header.lib"
INVERTER = CASES / "char_inverter.spice"
EINVN = CASES / "char_einvn.spice"
CONFIG = ROOT / "signoff" / "sable8t.toml"
CORNER = "typ_1p20V_25C"


def truth(text, pins):
    function = Function.parse(text)
    return [function(state) for state in states(pins)]


def by_name(found):
    return {arc.name: arc for arc in found}


# evaluate operators, precedence and constants
EVALUATIONS = {
    "!A": (["A"], [1, 0]),
    "A&B": (["A", "B"], [0, 0, 0, 1]),
    "A*B": (["A", "B"], [0, 0, 0, 1]),
    "A|B": (["A", "B"], [0, 1, 1, 1]),
    "A+B": (["A", "B"], [0, 1, 1, 1]),
    "A^B": (["A", "B"], [0, 1, 1, 0]),
    "!A&B": (["A", "B"], [0, 1, 0, 0]),
    "!(A&B)": (["A", "B"], [1, 1, 1, 0]),
    "A|B&C": (["A", "B", "C"], [0, 0, 0, 1, 1, 1, 1, 1]),
    "(A|B)&C": (["A", "B", "C"], [0, 0, 0, 1, 0, 1, 0, 1]),
    "(!S&A0)|(S&A1)": (["S", "A0", "A1"], [0, 0, 1, 1, 0, 1, 0, 1]),
    "A^B^C": (["A", "B", "C"], [0, 1, 1, 0, 1, 0, 0, 1]),
    "A^!B": (["A", "B"], [1, 0, 0, 1]),
    "A B": (["A", "B"], [0, 0, 0, 1]),
    "A'": (["A"], [1, 0]),
    "(A|B)'&C": (["A", "B", "C"], [0, 1, 0, 0, 0, 0, 0, 0]),
    "A^B&C": (["A", "B", "C"], [0, 0, 0, 1, 0, 1, 0, 0]),
    "A&1": (["A"], [0, 1]),
    "A|0": (["A"], [0, 1]),
    "1": ([], [1]),
    "0": ([], [0]),
}


@pytest.mark.parametrize("text", EVALUATIONS)
def test_function_values(text):
    pins, expected = EVALUATIONS[text]
    assert truth(text, pins) == expected


def test_function_pins_in_order():
    assert Function.parse("(!S&A0)|(S&A1)").pins == ("S", "A0", "A1")
    assert Function.parse("1").pins == ()


def test_function_needs_every_pin():
    with pytest.raises(FunctionError, match="no value for B"):
        Function.parse("A&B")({"A": 1})


GARBLED = {
    "empty": "",
    "blank": "   ",
    "unknown operator": "A % B",
    "digit": "A&2",
    "open parenthesis": "(A&B",
    "close parenthesis": "A&B)",
    "parentheses reversed": ")A&B(",
    "trailing operator": "A&",
    "lone not": "!",
    "two operators": "A&|B",
}


@pytest.mark.parametrize("case", GARBLED)
def test_function_refused(case):
    with pytest.raises(FunctionError):
        Function.parse(GARBLED[case])


def test_function_pin_not_input():
    with pytest.raises(FunctionError, match="B is not an input"):
        arcs(["A"], "Y", "A&B")
    with pytest.raises(FunctionError, match="EN is not an input"):
        arcs(["A"], "Z", "!A", "EN")


# derive the arcs of the library's functions
def test_inverter_arc():
    found = arcs(["A"], "Y", "!A")
    assert len(found) == 1
    arc = found[0]
    assert (arc.pin, arc.output, arc.kind, arc.sense, arc.when) == ("A", "Y", "combinational", "negative_unate", None)
    assert arc.cases == {"rise": [{}], "fall": [{}]}
    assert (arc.input_edge("rise"), arc.input_edge("fall")) == ("fall", "rise")


def test_mux_data_arcs():
    found = arcs(["A0", "A1", "S"], "X", "(!S&A0)|(S&A1)")
    assert len(found) == 4
    data = {arc.pin: arc for arc in found if arc.pin != "S"}
    assert data["A0"].cases["rise"] == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    assert data["A1"].cases["rise"] == [{"A0": 0, "S": 1}, {"A0": 1, "S": 1}]
    for arc in data.values():
        assert (arc.kind, arc.sense, arc.when) == ("combinational", "positive_unate", None)
        assert arc.cases["fall"] == arc.cases["rise"]
        assert arc.input_edge("rise") == "rise"


def test_mux_select_split():
    select = [arc for arc in arcs(["A0", "A1", "S"], "X", "(!S&A0)|(S&A1)") if arc.pin == "S"]
    senses = {arc.sense: arc for arc in select}
    assert len(select) == 2 and set(senses) == {"positive_unate", "negative_unate"}
    assert senses["positive_unate"].when == "!A0&A1"
    assert senses["positive_unate"].cases["rise"] == [{"A0": 0, "A1": 1}]
    assert senses["negative_unate"].when == "A0&!A1"
    assert senses["negative_unate"].cases["rise"] == [{"A0": 1, "A1": 0}]
    assert senses["negative_unate"].input_edge("rise") == "fall"
    assert senses["positive_unate"].name != senses["negative_unate"].name


def test_three_state_inverter_arcs():
    found = arcs(["A", "TE_B"], "Z", "!A", "TE_B")
    kinds = {arc.kind: arc for arc in found}
    assert len(found) == 3 and set(kinds) == {"combinational", "three_state_enable", "three_state_disable"}

    # check data arcs only while the driver is on
    data = kinds["combinational"]
    assert (data.pin, data.sense, data.when) == ("A", "negative_unate", None)
    assert data.cases == {"rise": [{"TE_B": 0}], "fall": [{"TE_B": 0}]}

    # drive Z to !A as TE_B falls
    enable = kinds["three_state_enable"]
    assert (enable.pin, enable.sense) == ("TE_B", "negative_unate")
    assert enable.cases == {"rise": [{"A": 0}], "fall": [{"A": 1}]}
    assert enable.input_edge("rise") == enable.input_edge("fall") == "fall"

    # leave a driven 0 (rise) or 1 (fall) for Z as TE_B rises
    disable = kinds["three_state_disable"]
    assert (disable.pin, disable.sense) == ("TE_B", "positive_unate")
    assert disable.cases == {"rise": [{"A": 1}], "fall": [{"A": 0}]}
    assert disable.input_edge("rise") == disable.input_edge("fall") == "rise"


def test_high_true_enable_senses():
    kinds = {arc.kind: arc for arc in arcs(["A", "EN"], "Z", "!A", "!EN")}
    assert kinds["three_state_enable"].sense == "positive_unate"
    assert kinds["three_state_disable"].sense == "negative_unate"
    assert kinds["three_state_disable"].cases == {"rise": [{"A": 1}], "fall": [{"A": 0}]}
    assert kinds["three_state_enable"].input_edge("rise") == "rise"
    assert kinds["three_state_disable"].input_edge("rise") == "fall"


@pytest.mark.parametrize("function", ["1", "0"])
def test_tie_has_no_arcs(function):
    assert arcs([], "L", function) == []


# choose the slowest side state from two probe points
def test_slowest_larger_sum_either_order():
    assert slowest({"a": [1.0e-10, 2.0e-10], "b": [1.5e-10, 2.5e-10]}) == "b"
    assert slowest({"b": [1.5e-10, 2.5e-10], "a": [1.0e-10, 2.0e-10]}) == "b"


def test_slowest_sum_decides_over_points():
    # make a slower at the second point and b slower by the sum
    assert slowest({"a": [1.0e-10, 5.0e-10], "b": [3.0e-10, 4.0e-10]}) == "b"
    assert slowest({"b": [3.0e-10, 4.0e-10], "a": [1.0e-10, 5.0e-10]}) == "b"


def test_slowest_equal_sums_keep_first():
    assert slowest({"a": [0.25, 0.75], "b": [0.5, 0.5]}) == "a"
    assert slowest({"b": [0.5, 0.5], "a": [0.25, 0.75]}) == "b"


@pytest.mark.parametrize("bad", [None, "2e-10", math.nan, math.inf], ids=["none", "text", "nan", "inf"])
def test_slowest_refuses_non_numbers(bad):
    with pytest.raises(MeasureError):
        slowest({"a": [1.0e-10, 2.0e-10], "b": [3.0e-10, bad]})
    with pytest.raises(MeasureError):
        slowest({"b": [bad, 3.0e-10], "a": [1.0e-10, 2.0e-10]})


def test_slowest_refuses_empty():
    with pytest.raises(MeasureError):
        slowest({})
    with pytest.raises(MeasureError):
        slowest({"a": []})


# parse figures printed by ngspice
GOOD_LOG = """
No. of Data Rows : 514
d1_0                =  6.935673e-10 targ=  1.743567e-09 trig=  1.050000e-09
s1_0                =  -1.25e-10 targ=  2.1e-09 trig=  2.2e-09
xdut = 3
leak0 = 2.5E-09
"""


def test_figures_good():
    found = ngspice.figures(GOOD_LOG, ["d1_0", "s1_0", "leak0"])
    assert found == {"d1_0": 6.935673e-10, "s1_0": -1.25e-10, "leak0": 2.5e-09}


@pytest.mark.parametrize("value", ["failed", "1.2.3", "nan", "1.2e-10,"])
def test_figures_garbled(value):
    with pytest.raises(ngspice.RunError, match="not a number"):
        ngspice.figures(GOOD_LOG.replace("=  6.935673e-10", f"= {value}"), ["d1_0", "s1_0", "leak0"])


def test_figures_twice():
    with pytest.raises(ngspice.RunError, match="d1_0 printed twice"):
        ngspice.figures(GOOD_LOG + "d1_0 = 7e-10\n", ["d1_0", "s1_0", "leak0"])


def test_figures_missing():
    with pytest.raises(ngspice.RunError, match="no figure for d2_0"):
        ngspice.figures(GOOD_LOG, ["d1_0", "s1_0", "leak0", "d2_0"])


# run ngspice on small RC decks
RC_DECK = """* rc delay
v1 a 0 pwl(0 0 1n 0 1.1n 1.2)
r1 a o 1k
c1 o 0 1p
{include}
.control
set noaskquit
tran 10p 5n
meas tran d1_0 TRIG v(a) VAL=0.6 RISE=1 TARG v(o) VAL=0.6 RISE=1
{extra}
quit
.endc
.end
"""


def test_run_good(tmp_path):
    found = ngspice.run(RC_DECK.format(include="", extra=""), tmp_path, ["d1_0"])
    print(f"rc delay {found['d1_0']:.4g} s")

    # expect ln 2 of one RC, since the 0.1 ns ramp is short against the 1 ns RC
    assert found["d1_0"] == pytest.approx(1e-9 * math.log(2), rel=0.01)


def test_run_missing_include(tmp_path):
    deck_text = RC_DECK.format(include='.include "missing.spice"', extra="")
    with pytest.raises(ngspice.RunError, match="ngspice exit"):
        ngspice.run(deck_text, tmp_path, ["d1_0"])
    assert "missing.spice" in (tmp_path / "run.log").read_text()


def test_run_measure_not_met(tmp_path):
    deck_text = RC_DECK.format(include="", extra="meas tran d2_0 TRIG v(a) VAL=0.6 RISE=1 TARG v(o) VAL=2 RISE=1")
    with pytest.raises(ngspice.RunError):
        ngspice.run(deck_text, tmp_path, ["d1_0", "d2_0"])


def test_run_error_line_with_exit_zero(tmp_path):
    # print every asked figure and exit 0 with a failed side measure, so only its error line can stop the run
    deck_text = RC_DECK.format(include="", extra="meas tran x_0 TRIG v(a) VAL=0.6 RISE=1 TARG v(o) VAL=2 RISE=1")
    with pytest.raises(ngspice.RunError) as error:
        ngspice.run(deck_text, tmp_path, ["d1_0"])
    log = (tmp_path / "run.log").read_text()
    print(str(error.value))
    assert re.search(r"^d1_0\s*=\s*\S", log, re.MULTILINE)
    assert "ngspice exit" not in str(error.value)
    assert "x_0" in str(error.value)


# run the command on a garbled netlist
def built(name):
    path = ROOT / "build" / name / f"sable8t_inv_1.{'spice' if name == 'extracted' else 'lef'}"
    assert path.is_file(), f"{path} is missing: build it with make extract before this test"
    return path


def test_command_failed_run_leaves_no_liberty(tmp_path, capsys):
    netlist = built("extracted")
    lef = built("lef")

    # swap the p device's model for one that does not exist
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    text = netlist.read_text()
    garbled = re.sub(r"^(X\S+(?:\s+\S+){4}\s+)sg13_lv_pmos\b", r"\1sg13_lv_pmos_garbled", text, count=1, flags=re.MULTILINE)
    assert garbled != text, f"{netlist}: no sg13_lv_pmos device line to garble"
    (extracted / netlist.name).write_text(garbled)

    out = tmp_path / "lib"
    out.mkdir()
    stale = out / f"sable8t_{CORNER}.lib"
    stale.write_text("stale\n")
    status = main([
        "--config", str(CONFIG), "--extracted", str(extracted), "--lef", str(lef.parent),
        "--out", str(out), "--work", str(tmp_path / "char"), "--jobs", "1",
        "--cells", "sable8t_inv_1", "--corners", CORNER,
    ])
    printed = capsys.readouterr()
    print(printed.out + printed.err)
    assert status == 1
    assert "char:" in printed.err and "ngspice exit" in printed.err
    assert not stale.exists()
    assert list(out.glob("*.lib")) == []

    # check that the garbled device stopped the run
    logs = "".join(path.read_text() for path in (tmp_path / "char").rglob("run.log"))
    assert "sg13_lv_pmos_garbled" in logs


# read kit corners from a Liberty header
def test_corner_read():
    corner = kit.corner("case", "tt", 1.2, 25, HEADER)
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("case", "tt", 1.2, 25)
    assert corner.slews == [0.06, 0.3, 1.2]
    assert corner.loads == [0.001, 0.02, 0.1, 0.3]
    assert corner.threshold("input_threshold_pct_rise") == pytest.approx(0.45)
    assert corner.threshold("input_threshold_pct_fall") == pytest.approx(0.55)
    assert corner.threshold("output_threshold_pct_rise") == pytest.approx(0.40)
    assert corner.threshold("output_threshold_pct_fall") == pytest.approx(0.60)
    assert corner.thresholds["slew_derate_from_library"] == 1.0
    assert corner.ramp_share == pytest.approx(0.6)


def test_corner_within_tolerance():
    assert kit.corner("case", "tt", 1.2 + 5e-7, 25 - 5e-7, HEADER).vdd == pytest.approx(1.2)


@pytest.mark.parametrize("vdd, temp", [(1.2 + 2e-6, 25), (1.2 - 2e-6, 25), (1.08, 25), (1.2, 25 + 2e-6), (1.2, 125), (1.2, -40)])
def test_corner_wrong_conditions(vdd, temp):
    with pytest.raises(kit.KitError, match="conditions"):
        kit.corner("case", "tt", vdd, temp, HEADER)


HEADER_EDITS = {
    "missing threshold": ("  input_threshold_pct_rise : 45;\n", ""),
    "missing derate": ("  slew_derate_from_library : 1;\n", ""),
    "missing template": ("lu_table_template (TIMING_DELAY_7x7ds1)", "lu_table_template (TIMING_DELAY_5x5)"),
    "template variables": ("variable_1 : input_net_transition", "variable_1 : total_output_net_capacitance"),
    "time unit": ('time_unit : "1ns"', 'time_unit : "1ps"'),
    "missing time unit": ('  time_unit : "1ns";\n', ""),
    "voltage unit": ('voltage_unit : "1V"', 'voltage_unit : "1mV"'),
    "leakage unit": ('leakage_power_unit : "1pW"', 'leakage_power_unit : "1nW"'),
    "load unit": ("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)"),
    "missing load unit": ("  capacitive_load_unit (1,pf);\n", ""),
    "missing conditions": ("  operating_conditions (case_typ_1p20V_25C) {", "  old_conditions (case_typ_1p20V_25C) {"),
    "missing voltage": ("    voltage : 1.2;\n", ""),
    "garbled threshold": ("input_threshold_pct_rise : 45;", "input_threshold_pct_rise : half;"),
    "missing load index": ('    index_2 ("0.001, 0.02, 0.1, 0.3");\n  }\n  cell', "  }\n  cell"),
    "no cell": ("  cell (case_inv) {", "  other (case_inv) {"),
}


@pytest.mark.parametrize("case", HEADER_EDITS)
def test_corner_bad_header(tmp_path, case):
    old, new = HEADER_EDITS[case]
    text = HEADER.read_text()
    assert old in text
    path = tmp_path / "header.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(kit.KitError):
        kit.corner("case", "tt", 1.2, 25, path)


def test_corner_missing_file(tmp_path):
    with pytest.raises(kit.KitError, match="No such file"):
        kit.corner("case", "tt", 1.2, 25, tmp_path / "none.lib")


def test_models_unknown_process():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.models("nokit")


# write Liberty for a small set of cells and read it back
def small_corner():
    return dataclasses.replace(kit.corner("case", "tt", 1.2, 25, HEADER), slews=[0.06, 1.2], loads=[0.001, 0.3])


TABLES = {
    "cell_rise": [[0.011, 0.052], [0.093, 0.134]],
    "rise_transition": [[0.021, 0.162], [0.203, 0.344]],
    "cell_fall": [[0.015, 0.046], [0.087, 0.128]],
    "fall_transition": [[0.019, 0.131], [0.172, 0.293]],
}
ENERGY = {"rise_power": [[0.0011, 0.0012], [0.0021, 0.0022]], "fall_power": [[0.0031, 0.0032], [0.0041, 0.0042]]}
SELECT = {
    "!A0&A1": ("positive_unate", {"cell_rise": [[0.05, 0.15], [0.25, 0.35]], "cell_fall": [[0.06, 0.16], [0.26, 0.36]]}),
    "A0&!A1": ("negative_unate", {"cell_rise": [[0.07, 0.17], [0.27, 0.37]], "cell_fall": [[0.08, 0.18], [0.28, 0.38]]}),
}


def small_views():
    inverter = liberty.CellView(
        "sable8t_case_inv", 4.8384,
        inputs={"A": {"rise": (0.0021, 0.0019, 0.0023), "fall": (0.0025, 0.0022, 0.0027)}},
        outputs={"Y": {"function": "!A"}},
        leakage=[("!A", 12.5), ("A", 30.25)],
        timing={"Y": [liberty.TimingGroup("A", "combinational", "negative_unate", None, dict(TABLES))]},
        power={"Y": [liberty.PowerGroup("A", None, dict(ENERGY))]},
    )
    capacitance = {"rise": (0.002, 0.0018, 0.0022), "fall": (0.0024, 0.002, 0.0026)}
    mux = liberty.CellView(
        "sable8t_case_mux", 16.1,
        inputs={pin: capacitance for pin in ("A0", "A1", "S")},
        outputs={"X": {"function": "(!S&A0)|(S&A1)"}},
        leakage=[(None, 40.0)],
        timing={"X": [liberty.TimingGroup("S", "combinational", sense, when, tables) for when, (sense, tables) in SELECT.items()]},
    )
    tie = liberty.CellView("sable8t_case_tiehi", 6.4512, outputs={"L_HI": {"function": "1"}}, leakage=[(None, 4.75)])
    filler = liberty.CellView("sable8t_case_fill", 1.6128, leakage=[(None, 0.0)], filler=True, no_logic=True)
    return [inverter, mux, tie, filler]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = tmp_path_factory.mktemp("liberty") / "case.lib"
    liberty.write(path, "sable8t_case", small_corner(), small_views(), "test")
    return parse_liberty(path.read_text())


def cell_of(library, name):
    found = [cell for cell in library.get_groups("cell") if str(cell.args[0]) == name]
    assert len(found) == 1, name
    return found[0]


def pin_of(cell, name):
    found = [pin for pin in cell.get_groups("pin") if str(pin.args[0]) == name]
    assert len(found) == 1, name
    return found[0]


def text(value):
    return str(value).strip('"')


def test_liberty_cells(written):
    assert [str(cell.args[0]) for cell in written.get_groups("cell")] == [
        "sable8t_case_inv", "sable8t_case_mux", "sable8t_case_tiehi", "sable8t_case_fill",
    ]
    areas = {str(cell.args[0]): float(cell["area"]) for cell in written.get_groups("cell")}
    assert areas == {"sable8t_case_inv": 4.8384, "sable8t_case_mux": 16.1, "sable8t_case_tiehi": 6.4512, "sable8t_case_fill": 1.6128}


def test_liberty_library(written):
    assert float(written.get_group("operating_conditions")["voltage"]) == 1.2
    assert float(written.get_group("operating_conditions")["temperature"]) == 25
    assert float(written["input_threshold_pct_fall"]) == 55
    assert float(written["output_threshold_pct_rise"]) == 40
    template = written.get_group("lu_table_template", liberty.DELAY_TEMPLATE)
    assert list(template.get_array("index_1")[0]) == [0.06, 1.2]
    assert list(template.get_array("index_2")[0]) == [0.001, 0.3]


def test_liberty_inverter_timing(written):
    pin = pin_of(cell_of(written, "sable8t_case_inv"), "Y")
    assert text(pin["direction"]) == "output"
    assert text(pin["function"]) == "!A"
    assert float(pin["max_capacitance"]) == 0.3
    timing = pin.get_groups("timing")
    assert len(timing) == 1
    group = timing[0]
    assert text(group["related_pin"]) == "A"
    assert str(group["timing_sense"]) == "negative_unate"
    assert str(group["timing_type"]) == "combinational"
    assert group["when"] is None
    for name, values in TABLES.items():
        table = group.get_group(name)
        assert table.get_array("values").tolist() == values, name
        assert table.get_array("index_1").tolist() == [[0.06, 1.2]]
        assert table.get_array("index_2").tolist() == [[0.001, 0.3]]
        print(f"{name}: row 0 column 1 is {table.get_array('values')[0][1]}")


def test_liberty_inverter_power(written):
    group = pin_of(cell_of(written, "sable8t_case_inv"), "Y").get_group("internal_power")
    assert text(group["related_pin"]) == "A"
    for name, values in ENERGY.items():
        assert group.get_group(name).get_array("values").tolist() == values, name


def test_liberty_select_when(written):
    groups = pin_of(cell_of(written, "sable8t_case_mux"), "X").get_groups("timing")
    found = {text(group["when"]): group for group in groups}
    assert set(found) == set(SELECT)
    for when, (sense, tables) in SELECT.items():
        assert str(found[when]["timing_sense"]) == sense
        for name, values in tables.items():
            assert found[when].get_group(name).get_array("values").tolist() == values


def test_liberty_capacitance(written):
    pin = pin_of(cell_of(written, "sable8t_case_inv"), "A")
    assert text(pin["direction"]) == "input"
    assert float(pin["capacitance"]) == pytest.approx(0.0023)
    assert float(pin["rise_capacitance"]) == 0.0021
    assert float(pin["fall_capacitance"]) == 0.0025
    assert [float(value) for value in pin["rise_capacitance_range"]] == [0.0019, 0.0023]
    assert [float(value) for value in pin["fall_capacitance_range"]] == [0.0022, 0.0027]
    assert float(pin["max_transition"]) == 1.2


def test_liberty_leakage(written):
    cell = cell_of(written, "sable8t_case_inv")
    assert float(cell["cell_leakage_power"]) == pytest.approx((12.5 + 30.25) / 2)
    states_found = {text(group["when"]): float(group["value"]) for group in cell.get_groups("leakage_power")}
    assert states_found == {"!A": 12.5, "A": 30.25}
    assert float(cell_of(written, "sable8t_case_tiehi")["cell_leakage_power"]) == 4.75


def test_liberty_tie_and_filler(written):
    tie = cell_of(written, "sable8t_case_tiehi")
    pin = pin_of(tie, "L_HI")
    assert text(pin["function"]) == "1"
    assert pin.get_groups("timing") == []
    assert tie.get_groups("leakage_power") == []

    filler = cell_of(written, "sable8t_case_fill")
    assert str(filler["is_filler_cell"]) == "true"
    assert str(filler["dont_use"]) == "true"
    assert filler.get_groups("pin") == []
    assert float(filler["cell_leakage_power"]) == 0


# write decks without simulating them
POINTS = [(0.06, 0.001), (1.2, 0.3)]


def case_corner():
    return kit.corner("case", "tt", 1.2, 25, HEADER)


def run_blocks(deck_text):
    """The control lines of each run, from its parameters to its last measure."""
    control = deck_text.split(".control\n")[1].split(".endc")[0]
    return [block.strip().splitlines() for block in control.split("destroy all")[:-1]]


def measure(block, name):
    found = [line for line in block if line.startswith(f"meas tran {name} ")]
    assert len(found) == 1, name
    return found[0]


def test_deck_one_run_per_point():
    arc = arcs(["A"], "Y", "!A")[0]
    table = deck.table("sable8t_case_inv", INVERTER, case_corner(), "case inverter", arc, {}, ["rise", "fall"], POINTS, 2.0)
    deck_text = table.text()
    blocks = run_blocks(deck_text)
    assert len(table.runs) == len(blocks) == len(POINTS)
    assert deck_text.count("\nreset\n") == len(POINTS)
    assert sum(line.startswith("tran ") for block in blocks for line in block) == len(POINTS)
    assert "xdut r o vdd 0 sable8t_case_inv" in deck_text
    for index in range(len(POINTS)):
        assert {name for name in table.names if name.endswith(f"_{index}")} == {
            f"{kind}{tag}_{index}" for kind in "dseql" for tag in "12"
        }


def test_deck_parameters_in_si_units():
    arc = arcs(["A"], "Y", "!A")[0]
    deck_text = deck.table("sable8t_case_inv", INVERTER, case_corner(), "case inverter", arc, {}, ["rise", "fall"], POINTS, 2.0).text()
    blocks = run_blocks(deck_text)

    # expect the ramp to be the slew over the 20 to 80 % span (0.06 ns gives 0.1 ns)
    for block, ramp, load in zip(blocks, ["1e-10", "2e-09"], ["1e-15", "3e-13"]):
        assert f"alterparam ramp={ramp}" in block
        assert f"alterparam load={load}" in block
        assert "alterparam ta=5e-10" in block
    assert ".param ramp=1e-10 load=1e-15 ta=5e-10" in deck_text
    assert "cl o 0 {load}" in deck_text


def test_deck_negative_unate_directions():
    arc = arcs(["A"], "Y", "!A")[0]
    blocks = run_blocks(deck.table("sable8t_case_inv", INVERTER, case_corner(), "case inverter", arc, {}, ["rise", "fall"], POINTS, 2.0).text())
    first = blocks[0]

    # measure output rise from input fall, at the input fall and output rise thresholds
    assert "TRIG v(r) VAL=0.66 FALL=1" in measure(first, "d1_0")
    assert "TARG v(o) VAL=0.48 RISE=1" in measure(first, "d1_0")
    assert "TRIG v(o) VAL=0.24 RISE=1" in measure(first, "s1_0")
    assert "TARG v(o) VAL=0.96 RISE=1" in measure(first, "s1_0")

    # measure output fall from input rise
    assert "TRIG v(r) VAL=0.54 RISE=1" in measure(first, "d2_0")
    assert "TARG v(o) VAL=0.72 FALL=1" in measure(first, "d2_0")
    assert "TRIG v(o) VAL=0.96 FALL=1" in measure(first, "s2_0")
    assert "TARG v(o) VAL=0.24 FALL=1" in measure(first, "s2_0")


def test_deck_fall_alone_starts_low():
    arc = arcs(["A"], "Y", "!A")[0]
    deck_text = deck.table("sable8t_case_inv", INVERTER, case_corner(), "case inverter", arc, {}, ["fall"], POINTS, 2.0).text()
    assert "vr r 0 pwl(0 0 {ta} 0 {ta+ramp} 1.2" in deck_text
    first = run_blocks(deck_text)[0]
    assert "TRIG v(r) VAL=0.54 RISE=1" in measure(first, "d1_0")
    assert "TARG v(o) VAL=0.72 FALL=1" in measure(first, "d1_0")


@pytest.mark.parametrize("edge, state, target", [("rise", {"A": 1}, "VAL=0.12 RISE=1"), ("fall", {"A": 0}, "VAL=1.08 FALL=1")])
def test_deck_disable_target(edge, state, target):
    disable = [arc for arc in arcs(["A", "TE_B"], "Z", "!A", "TE_B") if arc.kind == "three_state_disable"][0]
    table = deck.table("sable8t_case_einvn", EINVN, case_corner(), "case disable", disable, state, [edge], POINTS, 2.0)
    deck_text = table.text()
    first = run_blocks(deck_text)[0]
    assert "xdut s_A r o vdd 0 sable8t_case_einvn" in deck_text
    assert f"alterparam lev_A={1.2 * state['A']:g}" in first

    # turn the driver off with TE_B rising, pulling toward the other rail
    assert "TRIG v(r) VAL=0.54 RISE=1" in measure(first, "d1_0")
    assert target in measure(first, "d1_0")
    assert f"bp o 0 i=v(g)*(v(o)-({1.2 if edge == 'rise' else 0:g}))" in deck_text
    assert len(table.runs) == len(POINTS)


# release the enable pull at the times the characterisation guide gives
@pytest.mark.parametrize("edge, state", [("rise", {"A": 0}), ("fall", {"A": 1})])
def test_deck_enable_release_times(edge, state):
    guide = (ROOT / "doc" / "characterisation.md").read_text()
    found = re.search(r"held at 1 S until (\d+) ps before the enable edge starts and falls to zero by (\d+) ps before it", guide)
    assert found, "doc/characterisation.md no longer gives the enable pull's times"
    hold_ps, release_ps = (int(value) for value in found.groups())

    enable = [arc for arc in arcs(["A", "TE_B"], "Z", "!A", "TE_B") if arc.kind == "three_state_enable"][0]
    deck_text = deck.table("sable8t_case_einvn", EINVN, case_corner(), "case enable", enable, state, [edge], POINTS, 2.0).text()
    start = float(re.search(r"alterparam ta=(\S+)", "\n".join(run_blocks(deck_text)[0])).group(1)) * 1e12
    pull = re.findall(r"^vg g 0 pwl\(0 1 (\S+)n 1 (\S+)n 0\)$", deck_text, re.MULTILINE)
    assert len(pull) == 1, "the enable deck has no single pull source"
    held, released = (float(value) * 1e3 for value in pull[0])
    print(f"{edge}: edge at {start:g} ps, pull held to {held:g} ps, off at {released:g} ps")
    assert start - held == pytest.approx(hold_ps)
    assert start - released == pytest.approx(release_ps)
    assert f"bp o 0 i=v(g)*(v(o)-({0 if edge == 'rise' else 1.2:g}))" in deck_text


# read the library's cells from the configuration and its include
def test_library_adds_configured_cells(tmp_path):
    (tmp_path / "spec.toml").write_text(
        'kind = "cells"\n[library]\ncells = ["c_b", "c_a"]\n'
        '[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
    )
    (tmp_path / "config.toml").write_text(
        'include = "spec.toml"\n[[cell]]\nname = "c_a"\nports = "A VDD VSS"\n[[cell]]\nname = "c_new"\nports = "A VDD VSS"\n'
    )
    cells, corners = library_of(tmp_path / "config.toml", tmp_path)
    print("cells:", cells)
    assert cells == ["c_b", "c_a", "c_new"]
    assert [corner["name"] for corner in corners] == ["typ"]


def test_library_of_the_project_has_the_locked_cells_first():
    cells, corners = library_of(ROOT / "signoff" / "sable8t.toml", ROOT)
    locked = library_of(ROOT / "signoff" / "sable8t.limits.toml", ROOT)[0]
    assert cells[: len(locked)] == locked
    assert [corner["name"] for corner in corners] == ["typ_1p20V_25C", "slow_1p08V_125C"]
    assert corners[1]["process"] == "ss" and corners[1]["lib"] == ["build/lib/sable8t_slow_1p08V_125C.lib"]


@pytest.mark.parametrize("text, says", [
    ('include = "absent.toml"\n', "absent.toml"),
    ('[[cell]]\nports = "A"\n', "has no name"),
    ('[[cell]\nname = "c"\n', "config.toml"),
    ('[[corner]]\nprocess = "tt"\n', "corner\\]\\] has no name"),
])
def test_library_refuses_bad_configuration(tmp_path, text, says):
    (tmp_path / "config.toml").write_text(text)
    with pytest.raises(CharError, match=says):
        library_of(tmp_path / "config.toml", tmp_path)
