"""Block flow hooks in OpenROAD."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
HOOK_CASES = ROOT / "tests" / "cases" / "block_hooks"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

NO_BUFFER = ("block/no_buffer.tcl", "repair_design_helper")
NO_CLOCK_TREE = ("block/no_clock_tree.tcl", "clock_tree_synthesis")
BUFFER_PASS = "sable8t: repair_design not run; 0 slew and 0 capacitance violations"
CLOCK_PASS = "all virtual; no clock tree built"

# hand the hook the loaded case's own SDC
CASE_SDC = object()


def run_hook(folder, hook, case, liberty=True, sdc_file=CASE_SDC):
    """Run a hook on the inverter case, and return the exit status and all it prints."""
    assert shutil.which("openroad"), "openroad must be on PATH"
    # load the views
    lines = [f"read_lef {{{FLOW_HOME / 'platforms' / 'ihp-sg13g2' / 'lef' / 'sg13g2_tech.lef'}}}",
             f"read_lef {{{ROOT / 'platform' / 'sable8t_site.lef'}}}"]
    lines += [f"read_lef {{{path}}}" for path in sorted((ROOT / "lef").glob("*.lef"))]
    if liberty:
        lines.append(f"read_liberty {{{ROOT / 'lib' / 'sable8t_typ_1p20V_25C.lib'}}}")
    # load the design
    lines += [f"read_verilog {{{HOOK_CASES / 'inverter.v'}}}", "link_design inverter_case",
              f"read_sdc {{{HOOK_CASES / f'{case}.sdc'}}}"]
    # run the hook
    script, command = hook
    lines += [f"source {{{ROOT / script}}}", command]
    (folder / "run.tcl").write_text("\n".join(lines) + "\n")

    # point SDC_FILE at the block's own SDC, or leave it unset
    # Drop any SDC_FILE of the calling shell, so the hook sees only this one.
    environment = dict(os.environ)
    environment.pop("SDC_FILE", None)
    if sdc_file is CASE_SDC:
        sdc_file = HOOK_CASES / f"{case}.sdc"
    if sdc_file is not None:
        environment["SDC_FILE"] = str(sdc_file)

    done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", "run.tcl"],
                          cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    given = Path(sdc_file).name if sdc_file is not None else "unset"
    print(f"{command} on {case}, SDC_FILE {given}: exit {done.returncode}")
    print("\n".join(line for line in output.splitlines() if "sable8t:" in line or "Error" in line))
    return done.returncode, output


# pass just under the limits
@pytest.mark.parametrize("case", ["load_under", "slew_under"])
def test_no_buffer_passes(tmp_path, case):
    status, output = run_hook(tmp_path, NO_BUFFER, case)
    assert status == 0
    assert BUFFER_PASS in output


# stop just past the limits
@pytest.mark.parametrize("case, line, pin", [
    ("load_over", "0 slew and 1 capacitance violations", "u1/Y"),
    ("slew_over", "1 slew and 0 capacitance violations", "u1/A"),
], ids=["load_over", "slew_over"])
def test_no_buffer_stops(tmp_path, case, line, pin):
    status, output = run_hook(tmp_path, NO_BUFFER, case)
    assert status != 0
    assert f"sable8t: repair_design not run; {line}" in output
    # find the violator by name
    assert any(row.split()[:1] == [pin] and "VIOLATED" in row for row in output.splitlines())


# pass a virtual clock, also one the SDC's own Tcl sets up
@pytest.mark.parametrize("case", ["clock_virtual", "clock_virtual_computed"])
def test_no_clock_tree_passes_a_virtual_clock(tmp_path, case):
    status, output = run_hook(tmp_path, NO_CLOCK_TREE, case)
    assert status == 0
    assert f"sable8t: 1 clocks, {CLOCK_PASS}" in output


# stop on a real clock, first or last
@pytest.mark.parametrize("case", ["clock_port", "clock_virtual_first", "clock_port_first"])
def test_no_clock_tree_stops_on_a_clock_port(tmp_path, case):
    status, output = run_hook(tmp_path, NO_CLOCK_TREE, case)
    assert status != 0
    assert "Error: sable8t block has a clock net on clk" in output
    assert CLOCK_PASS not in output


# stop on a clock on a mistyped port, alone, first or last
# STA only warns about the port and holds the clock as a virtual one.
@pytest.mark.parametrize("case", ["clock_mistyped", "clock_mistyped_then_virtual",
                                  "clock_virtual_then_mistyped"])
def test_no_clock_tree_stops_on_a_mistyped_port(tmp_path, case):
    status, output = run_hook(tmp_path, NO_CLOCK_TREE, case)
    assert "STA-0366" in output
    assert status != 0
    assert "Error: sable8t block SDC puts clock clk on [get_ports clkk]" in output
    assert CLOCK_PASS not in output


# stop on a generated clock that STA does not hold
def test_no_clock_tree_stops_on_a_generated_clock(tmp_path):
    status, output = run_hook(tmp_path, NO_CLOCK_TREE, "clock_virtual",
                              sdc_file=HOOK_CASES / "clock_generated.sdc")
    assert status != 0
    assert "Error: sable8t block SDC defines generated clock gclk" in output
    assert CLOCK_PASS not in output


# stop on a generated clock that STA holds
def test_no_clock_tree_stops_on_a_loaded_generated_clock(tmp_path):
    status, output = run_hook(tmp_path, NO_CLOCK_TREE, "clock_generated")
    assert status != 0
    assert "Error: sable8t block has a clock net on gclk" in output
    assert CLOCK_PASS not in output


# stop when STA holds other clocks than the SDC defines
def test_no_clock_tree_stops_on_other_clocks(tmp_path):
    status, output = run_hook(tmp_path, NO_CLOCK_TREE, "clock_virtual",
                              sdc_file=HOOK_CASES / "clock_virtual_renamed.sdc")
    assert status != 0
    assert "Error: sable8t block has clocks {vclk} in STA, but its SDC defines virtual clocks {vclk2}" in output
    assert CLOCK_PASS not in output


# stop when the block's own SDC is not there or cannot be read
@pytest.mark.parametrize("sdc_name, line", [
    (None, "Error: sable8t block clock check needs SDC_FILE"),
    ("missing.sdc", "does not exist"),
    ("garbled.sdc", "cannot be read to the end: missing close-bracket"),
    ("clock_option_unknown.sdc", "cannot be read to the end: create_clock option -edges is not known"),
], ids=["unset", "missing", "garbled", "option_unknown"])
def test_no_clock_tree_stops_without_the_block_sdc(tmp_path, sdc_name, line):
    sdc_file = HOOK_CASES / sdc_name if sdc_name else None
    status, output = run_hook(tmp_path, NO_CLOCK_TREE, "clock_virtual", sdc_file=sdc_file)
    assert status != 0
    assert line in output
    assert CLOCK_PASS not in output


# stop without Liberty
def test_no_buffer_without_liberty_does_not_pass(tmp_path):
    status, output = run_hook(tmp_path, NO_BUFFER, "load_under", liberty=False)
    assert status != 0 or BUFFER_PASS not in output


# stop on a garbled SDC
@pytest.mark.parametrize("hook, line", [(NO_BUFFER, BUFFER_PASS), (NO_CLOCK_TREE, CLOCK_PASS)],
                         ids=["no_buffer", "no_clock_tree"])
def test_garbled_sdc_does_not_pass(tmp_path, hook, line):
    status, output = run_hook(tmp_path, hook, "garbled")
    assert status != 0 or line not in output
