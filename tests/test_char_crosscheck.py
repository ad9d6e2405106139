"""Characterisation figures against a second method."""

import math
from pathlib import Path

import pytest
from char import deck as decks
from char import kit, ngspice, reader

ROOT = Path(__file__).resolve().parents[1]
CORNER = "typ_1p20V_25C"
LIBERTY = ROOT / "build" / "lib" / f"sable8t_{CORNER}.lib"
EXTRACTED = ROOT / "build" / "extracted"


def built(path):
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing: run make lib first"
    return path


@pytest.fixture(scope="module")
def library():
    return reader.read(built(LIBERTY))


@pytest.fixture(scope="module")
def corner():
    return kit.corner(CORNER, "tt", 1.2, 25)


def cell_of(library, name):
    return reader.cell(library, name)


def pin_of(cell, name):
    return reader.pins(cell)[name]


def timing_of(pin, related, kind):
    found = [group for group in pin.get_groups("timing") if reader.text(group["related_pin"]) == related and reader.text(group["timing_type"]) == kind]
    assert len(found) == 1, f"{len(found)} timing groups {related} {kind}"
    return found[0]


def value(library, group, table, row, column):
    return reader.table(library, group, table, table).entry(row, column)


def simulate(tmp_path, text, names):
    """Run a plain deck with the characteriser's runner, which refuses errors and missing figures."""
    return ngspice.run(text, tmp_path, names)


def header(title):
    return "\n".join([f"* {title}", *kit.models("tt"), ".temp 25", ".option method=gear reltol=1e-4"])


# three-state output capacitance, driver off: charge over swing against an AC analysis at mid-supply
def test_output_capacitance_against_ac(tmp_path, library):
    cell = cell_of(library, "sable8t_einvn_1")
    table = float(pin_of(cell, "Z")["capacitance"]) * 1e-12
    frequency = 1e6
    text = "\n".join([
        header("einvn_1 Z capacitance by AC"),
        f'.include "{built(EXTRACTED / "sable8t_einvn_1.spice")}"',
        "vd vdd 0 1.2",
        "va a 0 0",
        "vte te 0 1.2",
        "vz z 0 dc 0.6 ac 1",
        "xdut a te z vdd 0 sable8t_einvn_1",
        ".control",
        f"ac lin 1 {frequency:g} {frequency:g}",
        f"let cz = -imag(vz#branch)/(2*pi*{frequency:g})",
        'print cz',
        "quit",
        ".endc",
        ".end",
    ])
    assert "A TE_B Z VDD VSS" in built(EXTRACTED / "sable8t_einvn_1.spice").read_text()
    measured = simulate(tmp_path, text, ["cz"])["cz"]
    print(f"Z capacitance: Liberty {table * 1e15:.3f} fF, AC {measured * 1e15:.3f} fF")
    assert measured > 0
    assert abs(table / measured - 1) < 0.1


# three-state disable: hand RC estimates at the largest load, where the pull's RC dominates
def test_disable_delay_against_rc(library, corner):
    cell = cell_of(library, "sable8t_einvn_1")
    pin = pin_of(cell, "Z")
    group = timing_of(pin, "TE_B", "three_state_disable")
    capacitance = float(pin["capacitance"])
    load = corner.loads[-1]
    estimate = decks.PULL_KOHM * 1e3 * (load + capacitance) * 1e-12 * math.log(1 / (1 - decks.DISABLE_MOVE)) * 1e9
    for table in ("cell_rise", "cell_fall"):
        delay = value(library, group, table, 0, len(corner.loads) - 1)
        print(f"disable {table}: Liberty {delay * 1e3:.1f} ps, RC estimate {estimate * 1e3:.1f} ps")
        assert abs(delay / estimate - 1) < 0.1

    # the transition is the pull's RC between the slew thresholds, 80 % to 20 % of the way
    span = decks.PULL_KOHM * 1e3 * (load + capacitance) * 1e-12 * math.log(0.8 / 0.2) * 1e9
    for table in ("rise_transition", "fall_transition"):
        slew = value(library, group, table, 0, len(corner.loads) - 1)
        print(f"disable {table}: Liberty {slew * 1e3:.1f} ps, RC estimate {span * 1e3:.1f} ps")
        assert abs(slew / span - 1) < 0.1

    # the enable arc from the same pin is far slower at this load
    enable = timing_of(pin, "TE_B", "three_state_enable")
    assert value(library, enable, "cell_rise", 0, len(corner.loads) - 1) > 2 * estimate


# inv_1 delay and slew: a plain deck at one table point, both edges
def test_inverter_against_second_deck(tmp_path, library, corner):
    cell = cell_of(library, "sable8t_inv_1")
    group = timing_of(pin_of(cell, "Y"), "A", "combinational")
    row, column = 2, 3
    slew = corner.slews[row]
    load = corner.loads[column]
    ramp = slew / 0.6
    start, second, stop = 1.0, 6.0, 12.0
    text = "\n".join([
        header("inv_1 one point"),
        f'.include "{built(EXTRACTED / "sable8t_inv_1.spice")}"',
        "vd vdd 0 1.2",
        f"va a 0 pwl(0 0 {start}n 0 {start + ramp}n 1.2 {second}n 1.2 {second + ramp}n 0)",
        "xdut a y vdd 0 sable8t_inv_1",
        f"cl y 0 {load}p",
        f".tran 1p {stop}n 0 5p",
        f".meas tran fall TRIG v(a) VAL=0.6 RISE=1 TARG v(y) VAL=0.6 FALL=1",
        f".meas tran rise TRIG v(a) VAL=0.6 FALL=1 TARG v(y) VAL=0.6 RISE=1",
        f".meas tran fall_slew TRIG v(y) VAL=0.96 FALL=1 TARG v(y) VAL=0.24 FALL=1",
        f".meas tran rise_slew TRIG v(y) VAL=0.24 RISE=1 TARG v(y) VAL=0.96 RISE=1",
        ".end",
    ])
    measured = simulate(tmp_path, text, ["fall", "rise", "fall_slew", "rise_slew"])
    pairs = {"cell_fall": "fall", "cell_rise": "rise", "fall_transition": "fall_slew", "rise_transition": "rise_slew"}
    for table, name in pairs.items():
        expected = measured[name] * 1e9
        got = value(library, group, table, row, column)
        print(f"inv_1 {table} at slew {slew} ns, load {load} pF: Liberty {got * 1e3:.2f} ps, second deck {expected * 1e3:.2f} ps")
        assert abs(got / expected - 1) < 0.02
