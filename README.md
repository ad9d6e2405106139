# sable-retarget

sable-retarget migrates standard cells into IHP SG13G2 by layout compaction, in the manner of the thesis "TECHMIG: A Layout Tool for Technology Migration" (IIT Kanpur, 1998). You draw a cell once, loosely, on a lambda grid in CIF. The `retarget` command reads the source, builds a horizontal and a vertical constraint graph from the kit's rule values, solves them by longest path, moves edges within their slack to shorten poly and Activ at the expense of metal, and writes a legal layout that keeps the source topology. It builds the library sable8t on an 8-track row of 3.36 um.

## Cells

The library holds the central cells of the first use case and the five cells of the second. Each passes sign-off's `drc`, `abutment`, `lvs`, `pex`, `lef`, `original`, `logic`, `liberty` and `arcs` checks and meets its area goal, which is the area of the kit's cell of the same function. Widths, areas and wiring capacitances are the figures of `signoff run signoff/sable8t.toml` on the landing that added the wide-metal states, for inv_4, buf_2 and ebufn_2 at commit eea9278, and for mux2_2 and mux4_1 at commit ae36362. `doc/sizing.md` gives the sizes of the cells of the second use case and why.

| Cell | Function | Ports | Width (um) | Area (um2) | Goal (um2) | Wiring (fF) |
|---|---|---|---|---|---|---|
| `sable8t_inv_1` | Y = !A | A Y | 1.44 | 4.838 | 4.839 | 0.709 |
| `sable8t_mux2_1` | X = S ? A1 : A0, transmission gates with a select inverter and an output buffer | A0 A1 S X | 4.32 | 14.515 | 16.129 | 3.954 |
| `sable8t_einvn_1` | Z = !A while TE_B is low, high impedance otherwise | A TE_B Z | 2.40 | 8.064 | 14.516 | 1.821 |
| `sable8t_inv_4` | Y = !A, four fingers | A Y | 2.88 | 9.677 | 9.677 | 2.039 |
| `sable8t_buf_2` | X = A, an inverter into a two-finger inverter | A X | 2.40 | 8.064 | 8.064 | 1.777 |
| `sable8t_ebufn_2` | Z = A while TE_B is low, high impedance otherwise, two-finger output stack | A TE_B Z | 4.32 | 14.515 | 16.128 | 3.259 |
| `sable8t_mux2_2` | X = S ? A1 : A0, a clocked inverter on each data input and a two-finger output inverter | A0 A1 S X | 5.28 | 17.741 | 17.741 | 3.929 |
| `sable8t_mux4_1` | X = A0 to A3 picked by S1 S0, a tree of transmission gates with a select inverter each and an output buffer | A0 A1 A2 A3 S0 S1 X | 9.12 | 30.643 | 33.869 | 9.378 |
| `sable8t_tiehi` | L_HI tied high through a PMOS | L_HI | 0.96 | 3.226 | 6.452 | 0.585 |
| `sable8t_tielo` | L_LO tied low through an NMOS | L_LO | 0.96 | 3.226 | 6.452 | 0.617 |
| `sable8t_tap` | NWell and substrate ties | | 0.96 | 3.226 | 3.226 | 0.109 |
| `sable8t_fill_1` | filler | | 0.48 | 1.613 | 1.613 | 0.154 |

Every cell also has the VDD and VSS rails. The cells are tapless, so a row needs a `sable8t_tap` within the kit's latch-up distance.

Every row cell is placed and routed by ORFS in a block, an 8-bit rotator that drives a shared tri-state bus, whose GDS passes the kit's DRC and LVS in sign-off's `routed` check. `doc/block.md` describes the block, its own ORFS platform and its figures.

Liberty files for the typical (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C) corners are in `lib/`, from the project's own ngspice runs on the extracted cells, and the Verilog models in `verilog/` take their delays from the typical one. `doc/characterisation.md` defines each figure, and `doc/compare.md` sets every cell against the kit's nearest one.

## Set-up and build

You need a machine with the tools below. Then build every cell with

```
make
```

The first run creates a Python 3.12 environment in `.venv` with uv and installs the pinned packages of `pyproject.toml`. The build writes GDS to `build/gds/`, LEF to `build/lef/` and a compaction report per cell to `build/report/`, then extracts the cells with `signoff extract` and characterises them into `build/lib/` and `build/verilog/`. It never writes into the committed views. Run `make views` to copy a fresh build over `lef/`, `lib/` and `verilog/` when you mean to change them. Use `make cells` to build only the layouts, and `make block` to place and route the block in `build/block/`.

To retarget one cell by itself:

```
.venv/bin/python -m retarget.cli source/inv_1.toml
```

The first cell of a run takes about 15 s, and about 12 s of that is the import of gdsfactory, which the command loads only to write a GDS. Later cells of the same run take only their own time (inv_1 about 0.1 s), so build many cells with one command. `--help`, an input error and a positive cycle answer in about 3 s. These are the medians of three runs of inv_1 and of `tests/cases/positive_cycle.toml` on main at 4218bca, one core each, and the report of fill_1 then inv_1 in one run.

Before it compacts, the command compares the source with the cell's schematic in `cells/` (see `doc/compactor.md`). It exits with status 1 on an input error or a source that does not match its schematic, and with status 2 when the constraints cannot all hold in any wide-metal state, printing the arcs of one positive cycle. It exits with status 3 when compaction has not settled by its round limit. A run that stops leaves no GDS at the output path.

A positive cycle names each edge by its layer, its side and its place in the source, in lambda, so you can find it in the CIF. The case `tests/cases/positive_cycle.toml` sets an NMOS 3.2 um wide in a 3.36 um row, and the command prints:

```
retarget: positive cycle in the y graph, with edges at their source positions in lambda:
  Activ top edge at y 30, x 4 to 20 -> GatPoly top edge at y 34, x 11 to 13  180 nm  enclose Gat.c
  GatPoly top edge at y 34, x 11 to 13 -> T  90 nm  margin GatPoly
  T -> S  -3360 nm  user cell size
  S -> GatPoly bottom edge at y 6, x 11 to 13  90 nm  margin GatPoly
  GatPoly bottom edge at y 6, x 11 to 13 -> Activ bottom edge at y 10, x 4 to 20  180 nm  enclose Gat.c
  Activ bottom edge at y 10, x 4 to 20 -> Activ top edge at y 30, x 4 to 20  3200 nm  transistor MN0 W
```

Each line is one constraint: the second edge must lie at least the given distance past the first, for the rule or reason at the end. S and T are the cell's low and high sides, and a negative distance is an upper bound. Here the transistor's width, the two gate end caps and the poly margins need 3.74 um, more than the row holds.

## Tests and sign-off

```
make test
```

This builds the cells, extracts and characterises them, routes the block, runs pytest and then `signoff run signoff/sable8t.toml`, printing the time of each stage. `.ci/run` installs the Debian packages it needs and calls the same command.

The run also plants eight faults in copies of the project, from the deliberate test bugs in `tests/faults/`.

| Fault | What is planted | Must fail |
|---|---|---|
| `committed_lef` | a committed LEF that differs from the built one | `rebuilt` |
| `diagonal_shadow` | the compactor drops the diagonal-shadow spacing arcs; every cell is rebuilt with it but ebufn_2 and mux2_2, which the compactor then refuses with a positive cycle | `drc` |
| `contact_enclosure` | the compactor halves the Cnt.c enclosure | `drc` |
| `mux2_1_swap_source` | A0 and A1 of mux2_1 swapped in its source and settings | `make cells`, by the compactor's source check |
| `mux2_1_swap_lvs`, `mux2_1_swap_logic` | A0 and A1 label texts swapped in the built GDS of mux2_1 | `lvs`, `logic` |
| `mux4_1_swap_lvs`, `mux4_1_swap_logic` | A0 and A3 label texts swapped in the built GDS of mux4_1 | `lvs`, `logic` |

Only a last line of `SIGNOFF PASS` from `signoff run` means the library is signed off. A failing check whose item stands in `signoff/pending` makes the run end `SIGNOFF OPEN` instead. The cells, figures and faults of the mission that are not built yet also stand there as rows of the project's own, which `signoff run` does not judge, so a run can end `SIGNOFF PASS` while they are open. CI prints the list, and no release is cut while it holds a row.

```
make bench
```

This times the compactor on rows of 4, 16, 64 and 128 inverter stages written under `build/bench/` and prints one row a source (see `doc/compactor.md`, "Run time"). CI prints the table after the tests and does not judge it.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: the kit's DRC, LVS, extraction, abutment, LEF and Liberty checks |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | rule values, layer numbers, models, DRC deck |
| KLayout, Magic, Netgen | run by `signoff` |
| OpenROAD flow scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), OpenROAD, Yosys | the routed block |
| ngspice | characterisation, and `signoff` |
| Icarus Verilog | the tests of the generated Verilog models |
| Python 3.12 (pyenv), uv | the package environment; `mk/env.mk` installs uv |
| GNU make, rsync | the build and the lock copy |

## Layout of the repository

| Path | Contents |
|---|---|
| `retarget/` | the compactor |
| `char/` | characterisation, the Liberty and Verilog writers and the comparison with the kit |
| `rules/sg13g2.rules` | rule table in TECHMIG edge notation, see `doc/rules.md` |
| `rows/sable8t.toml` | row template, see `doc/row.md` |
| `source/` | source cells (`CELL.cif`) and their settings (`CELL.toml`) |
| `cells/` | schematics, written from the circuit |
| `verilog/`, `lef/`, `lib/` | committed views |
| `platform/` | the row's SITE and the project's overrides of the ORFS ihp-sg13g2 platform |
| `block/` | the routed block: netlist generator, ORFS configuration, constraints and flow hooks |
| `signoff/` | the locked limits, the configuration and `pending` |
| `tests/` | pytest, with inputs in `tests/cases/` |
| `doc/` | user guides and the design review table |
