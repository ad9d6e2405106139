"""Characterisation figures against a second method."""

import dataclasses
import math
from pathlib import Path

import pytest
from char import deck as decks
from char import kit, ngspice, reader
from char.__main__ import DESCRIPTIONS, describe, load_toml
from char.measure import Characterise
from retarget import netlist as netlists

ROOT = Path(__file__).resolve().parents[1]
CORNER = "typ_1p20V_25C"
LIBERTY = ROOT / "build" / "lib" / f"sable8t_{CORNER}.lib"
EXTRACTED = ROOT / "build" / "extracted"
SCHEMATIC = ROOT / "cells" / "sable8t_inv_1.spice"

# lv device figures at tt, from the kit's sg13g2_moslv_parm.lib: toxo (toxovo is the same),
# lov, cjorbot F/m2, cjorsti and cjorgat F/m, uo m2/Vs
DEVICES = {
    "nmos": {"oxide": 2.2404e-9, "overlap": 2.9423e-8, "bottom": 9.7636e-4, "sti": 2.5279e-11, "gate_edge": 3.0e-11, "mobility": 0.045582},
    "pmos": {"oxide": 1.9704e-9, "overlap": 2.5254e-8, "bottom": 8.6306e-4, "sti": 3.1915e-11, "gate_edge": 2.7474e-11, "mobility": 0.017232},
}
PERMITTIVITY = 3.9 * 8.854e-12

# one-finger drain of sg13g2_moslv_mod.lib: ad = w * z1, pd = 2 * (w + z1)
DRAIN_LENGTH = 0.34e-6

# threshold of both lv devices at tt, taken as 0.38 V, a constant-current figure (100 nA * W/L
# at VDS = 1.2 V); it only sets the short-circuit term, under 0.3 fJ at the fastest slew
THRESHOLD = 0.38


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
@pytest.mark.parametrize("name", ["sable8t_einvn_1", "sable8t_ebufn_2"])
def test_output_capacitance_against_ac(tmp_path, library, name):
    cell = cell_of(library, name)
    table = float(pin_of(cell, "Z")["capacitance"]) * 1e-12
    netlist = built(EXTRACTED / f"{name}.spice")
    frequency = 1e6
    text = "\n".join([
        header(f"{name} Z capacitance by AC"),
        f'.include "{netlist}"',
        "vd vdd 0 1.2",
        "va a 0 0",
        "vte te 0 1.2",
        "vz z 0 dc 0.6 ac 1",
        f"xdut a te z vdd 0 {name}",
        ".control",
        f"ac lin 1 {frequency:g} {frequency:g}",
        f"let cz = -imag(vz#branch)/(2*pi*{frequency:g})",
        'print cz',
        "quit",
        ".endc",
        ".end",
    ])
    assert "A TE_B Z VDD VSS" in netlist.read_text()
    measured = simulate(tmp_path, text, ["cz"])["cz"]
    print(f"{name} Z capacitance: Liberty {table * 1e15:.3f} fF, AC {measured * 1e15:.3f} fF")
    assert measured > 0
    assert abs(table / measured - 1) < 0.1


# three-state disable: hand RC estimates at the largest load, where the pull's RC dominates
@pytest.mark.parametrize("name", ["sable8t_einvn_1", "sable8t_ebufn_2"])
def test_disable_delay_against_rc(library, corner, name):
    cell = cell_of(library, name)
    pin = pin_of(cell, "Z")
    group = timing_of(pin, "TE_B", "three_state_disable")
    capacitance = float(pin["capacitance"])
    load = corner.loads[-1]
    estimate = decks.PULL_KOHM * 1e3 * (load + capacitance) * 1e-12 * math.log(1 / (1 - decks.DISABLE_MOVE)) * 1e9
    for table in ("cell_rise", "cell_fall"):
        delay = value(library, group, table, 0, len(corner.loads) - 1)
        print(f"{name} disable {table}: Liberty {delay * 1e3:.1f} ps, RC estimate {estimate * 1e3:.1f} ps")
        assert abs(delay / estimate - 1) < 0.1

    # the transition is the pull's RC between the slew thresholds, 80 % to 20 % of the way
    span = decks.PULL_KOHM * 1e3 * (load + capacitance) * 1e-12 * math.log(0.8 / 0.2) * 1e9
    for table in ("rise_transition", "fall_transition"):
        slew = value(library, group, table, 0, len(corner.loads) - 1)
        print(f"{name} disable {table}: Liberty {slew * 1e3:.1f} ps, RC estimate {span * 1e3:.1f} ps")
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


def kit_netlist(folder):
    """The inv_1 schematic with X cards for its transistors."""
    lines = SCHEMATIC.read_text().splitlines()

    # call the kit's lv devices as subcircuits; ngspice refuses an M card that names one
    converted = [f"X{line}" if line[:1].upper() == "M" else line for line in lines]
    assert sum(line.startswith("XM") for line in converted) == 2, f"{SCHEMATIC.relative_to(ROOT)}: not two MOS cards"
    path = folder / "sable8t_inv_1.spice"
    path.write_text("\n".join(converted) + "\n")
    return path


def device_charges(kind, width, length):
    """Overlap per side, drain junction at zero bias and gate oxide, F; square-law beta, A/V2."""
    figures = DEVICES[kind]
    oxide = PERMITTIVITY / figures["oxide"]
    perimeter = 2 * (width + DRAIN_LENGTH)
    junction = figures["bottom"] * width * DRAIN_LENGTH + figures["sti"] * (perimeter - width) + figures["gate_edge"] * width
    return {
        "overlap": oxide * figures["overlap"] * width,
        "junction": junction,
        "gate": oxide * width * length,
        "beta": figures["mobility"] * oxide * width / length,
    }


@pytest.fixture(scope="module")
def inverter_energy(tmp_path_factory, corner):
    """Internal energy of inv_1 per output edge, fJ, from char's own runs at the fastest slew and heaviest load."""
    folder = tmp_path_factory.mktemp("inverter_energy")
    netlist = kit_netlist(folder)
    cell = describe("sable8t_inv_1", load_toml(DESCRIPTIONS), netlist)
    slew, load = corner.slews[0], corner.loads[-1]
    assert load == pytest.approx(0.3), f"heaviest load {load} pF, not 0.3 pF"

    # choose the window from probes at the table's corners
    table = Characterise(cell, netlist, corner, folder)
    probes = {key: ngspice.run(deck.text(), path, deck.names) for key, deck, path in table.probe_jobs()}
    chosen = table.choose(probes)

    # run one table point
    point = Characterise(cell, netlist, dataclasses.replace(corner, slews=[slew], loads=[load]), folder / "point")
    jobs = point.table_jobs(chosen)
    assert len(jobs) == 1, f"{len(jobs)} table runs for inv_1, not one for both edges"
    (_, edges), deck, path, _, window = jobs[0]
    assert edges == ("rise", "fall")
    figures = ngspice.run(deck.text(), path, deck.names)

    # take the energies as the Liberty does
    arc = point.arcs[0]
    measured = {edge: point.table(arc, edge, str(tag), window, figures)[2][0][0] * 1e3 for tag, edge in enumerate(edges, start=1)}
    return corner, slew, load, measured


# inv_1 internal energy at 0.3 pF against the cell's own charge and short-circuit energy
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_inverter_energy_against_estimate(inverter_energy, edge):
    corner, slew, load, measured = inverter_energy
    vdd = corner.vdd
    devices = {}
    for kind, width, length in netlists.schematic_devices(netlists.read_schematic(SCHEMATIC, "sable8t_inv_1")).values():
        devices[kind] = device_charges(kind, width * 1e-9, length * 1e-9)
    n, p = devices["nmos"], devices["pmos"]

    # add up the charge the supply gives this edge; the pmos drain junction faces the well
    # at VDD, so the supply charges it on the fall, and the gate-drain overlaps see twice the swing
    if edge == "rise":
        charge = n["junction"] + 2 * (n["overlap"] + p["overlap"]) + p["overlap"]
    else:
        charge = p["junction"] - p["overlap"]

    # add Veendrick's short-circuit energy of an unloaded edge, an upper bound here,
    # since the load holds the output near its rail through the input ramp
    ramp = slew / corner.ramp_share * 1e-9
    short = min(n["beta"], p["beta"]) / 24 * (vdd - 2 * THRESHOLD) ** 3 * ramp
    estimate = (charge * vdd**2 + short) * 1e15

    # allow the gate oxide charge of both devices either way, since how the channels'
    # charge splits between source, drain and input is beyond a paper estimate
    tolerance = (n["gate"] + p["gate"]) * vdd**2 * 1e15
    load_charge = load * 1e-12 * vdd**2 * 1e15
    print(
        f"inv_1 {edge}_power at slew {slew} ns, load {load} pF: char {measured[edge]:.3f} fJ, "
        f"estimate {estimate:.3f} fJ (charge {charge * vdd**2 * 1e15:.3f}, short circuit {short * 1e15:.3f}), "
        f"allowed {tolerance:.3f} fJ either way; the load's C*VDD^2 is {load_charge:.1f} fJ"
    )

    # keep the band far below the load's charge
    assert tolerance < load_charge / 20
    assert abs(measured[edge] - estimate) <= tolerance
