# Characterisation

The Liberty files of sable8t come from the project's own ngspice runs on the netlists that `signoff extract` writes to `build/extracted/`, because the sign-off's `arcs` check simulates exactly those netlists. You build them with

```
make lib
```

which extracts the cells if needed, runs `python -m char` and writes one library per corner to `build/lib/`, and the Verilog models to `build/verilog/`. `make views` copies both over the committed `lib/` and `verilog/`, and `signoff run` holds the two sets equal (`rebuilt`). `make compare` writes `doc/compare.md` from the committed Liberty and the kit's.

| Corner | Process | Supply | Temperature | Library |
|---|---|---|---|---|
| typ_1p20V_25C | tt | 1.20 V | 25 C | `lib/sable8t_typ_1p20V_25C.lib` |
| slow_1p08V_125C | ss | 1.08 V | 125 C | `lib/sable8t_slow_1p08V_125C.lib` |

## Runs

Each deck includes the kit's model sections for the corner (`mos_tt` or `mos_ss`) and runs in its own folder under `build/char/CORNER/CELL/` with the kit's `.spiceinit`, its paths resolved and one thread. The command keeps `nproc` runs going at once (`make lib JOBS=2` on a small machine). A run that exits non-zero, prints an error or leaves out a figure stops the command with exit 1, and no Liberty file is left at the output path.

The table grid, the thresholds and the slew derating are read from the kit's Liberty of the same corner (its `TIMING_DELAY_7x7ds1` template), so every table can be compared with the kit's cell for cell. Input slews run from 0.0186 ns to 2.5074 ns and loads from 0.001 pF to 0.3 pF.

Characterisation runs in two rounds:

1. Every candidate side state of every arc is run at two corners of the table, the first slew with the first load and the last slew with the last load. For each output edge, the state with the larger sum of the two delays is the slowest, and the first of equal sums is kept. The same runs set how long each edge is left to settle.
2. One ngspice process then measures the whole table for that state, one transient per point, with `alterparam` and `reset` between points.

On this machine, `make lib JOBS=6` made 24 probe runs and 38 table, leakage and capacitance runs in 2 min 23 s of wall time and 11.9 core-minutes (the run of 2026-12-20 that wrote the committed files). In a CI run held to two cores (`taskset -c 0,1 .ci/run`, the same day), the stage took 7 min 8 s, and the whole of `make test` 13 min 10 s.

## Definitions

The input is a straight ramp from rail to rail whose 20 % to 80 % time is the table's slew, so the whole ramp lasts the slew divided by 0.6. The load is an ideal capacitor on the output pin. Inputs that do not switch are held at their levels by ideal sources.

| Figure | Definition |
|---|---|
| Delay | Input crossing 50 % of the supply to output crossing 50 %. |
| Slew | Output 20 % to 80 % time (the kit's derating is 1). |
| Internal energy | Energy drawn from the supply from the start of the input edge to the start of the next edge, less the leakage over that time (the supply current at its end), less C·VDD² of the load when the output rises. In `rise_power` or `fall_power` by the output's edge, in pJ. |
| Input capacitance | Charge that the input source delivers over an edge, divided by the supply. `rise_capacitance` and `fall_capacitance` are the means over all table points of the pin's arcs, the range gives the least and the greatest, and `capacitance` is the mean of the two. |
| Leakage | Power drawn from the supply and from every input held high, at an operating point, for each input state. `cell_leakage_power` is the mean of the states. |
| Three-state enable | The output is held at the rail opposite to its new value by a 1 S pull. The pull is held at 1 S until 40 ps before the enable edge starts and falls to zero by 20 ps before it. Delay and slew then follow the definitions above. |
| Three-state disable | The output is driven to its rail. A 10 kΩ resistor to the opposite rail is connected when the enable input crosses 50 %. The delay runs from that crossing to the output moving 10 % of the supply off its rail, and the transition is the output's 20 % to 80 % time under the pull. `cell_rise` is 0 to Z and `cell_fall` is 1 to Z. The arc carries no energy. |
| Three-state output capacitance | With the driver off, the output is driven by a ramp source from 0 to the supply and back, at a slew of 0.3294 ns. The charge over swing of each edge is averaged over the input states that leave the driver off. |

A delay can be negative. At the largest input slew and the smallest load, `sable8t_einvn_1` starts driving Z long before TE_B reaches 50 %, and its enable `cell_rise` is -0.18 ns at the typical corner.

The Verilog models take their `specify` delays from the typical library, at the second slew and the second load of each table (0.0966 ns and 0.0234 pF). Where `when` conditions split the arcs of one input, each edge takes the largest of them.

The tap and the filler have no logic. Their Liberty cells carry the area, the leakage of their single state, `dont_touch` and `dont_use`, and the filler also `is_filler_cell`. The tie cells have a constant function and a leakage figure.

## Checks

The sign-off's `arcs` check simulates again one point of each delay and slew table, the pin capacitances, three leakage states and one energy per output. It does not simulate the three-state disable tables or the three-state output's capacitance. Those figures are the project's own, and the tests in `tests/test_char_crosscheck.py` compare each with a second method. The inverter's table is also set against a plain deck written apart from `char/`.

| Figure | Second method | Limit | Liberty | Second method |
|---|---|---|---|---|
| `sable8t_einvn_1` Z capacitance, driver off | AC analysis at 1 MHz, Z biased at half the supply | 10 % | 1.936 fF | 1.920 fF |
| `sable8t_einvn_1` disable `cell_rise` at 0.0186 ns, 0.3 pF | R·(C_load + C_Z)·ln(1/0.9) with R = 10 kΩ | 10 % | 322.3 ps | 318.1 ps |
| `sable8t_einvn_1` disable `cell_fall`, same point | same estimate | 10 % | 319.6 ps | 318.1 ps |
| `sable8t_einvn_1` disable `rise_transition`, same point | R·(C_load + C_Z)·ln 4 | 10 % | 4185.7 ps | 4185.7 ps |
| `sable8t_einvn_1` disable `fall_transition`, same point | same estimate | 10 % | 4185.5 ps | 4185.7 ps |
| `sable8t_ebufn_2` Z capacitance, driver off | AC analysis at 1 MHz, Z biased at half the supply | 10 % | 2.823 fF | 2.806 fF |
| `sable8t_ebufn_2` disable `cell_rise` at 0.0186 ns, 0.3 pF | R·(C_load + C_Z)·ln(1/0.9) with R = 10 kΩ | 10 % | 324.2 ps | 319.1 ps |
| `sable8t_ebufn_2` disable `cell_fall`, same point | same estimate | 10 % | 325.2 ps | 319.1 ps |
| `sable8t_ebufn_2` disable `rise_transition`, same point | R·(C_load + C_Z)·ln 4 | 10 % | 4197.9 ps | 4198.0 ps |
| `sable8t_ebufn_2` disable `fall_transition`, same point | same estimate | 10 % | 4197.9 ps | 4198.0 ps |
| `sable8t_inv_1` `cell_rise` at 0.174 ns, 0.0648 pF | a plain deck | 2 % | 263.17 ps | 263.10 ps |
| `sable8t_inv_1` `cell_fall`, same point | a plain deck | 2 % | 228.87 ps | 229.03 ps |
| `sable8t_inv_1` `rise_power` at 0.0186 ns, 0.3 pF, from `char/` on the schematic | drain junction and gate overlap charge times VDD², and Veendrick's short-circuit energy | ±5.81 fJ | 4.815 fJ | 3.831 fJ |
| `sable8t_inv_1` `fall_power`, same point | same estimate | ±5.81 fJ | -0.691 fJ | 0.173 fJ |

The figures are those of `pytest -s tests/test_char_crosscheck.py` on the build of 2026-12-20, and for ebufn_2 on the build of commit eea9278. At the largest load, the enable delay of the same pin is more than twice the estimate, so the test would also see an enable edge measured in place of a disable one. The inverter's rise and fall differ by 14 % at that point, so swapped edges would fail the 2 % limit.

The inverter's energies come from the measurement code of `char/`, run on `cells/sable8t_inv_1.spice` without a build, so a fault in `char/measure.py` shows even when the committed Liberty carries it. The estimate takes its capacitances and mobilities from the kit's lv model cards and the device sizes from the schematic. Its limit is the gate oxide charge of both devices times VDD², since a paper estimate cannot say how the channels' charge splits between the edges. The load's own 432 fJ, subtracted on the wrong edge, puts both edges about 430 fJ off the estimate.

## Findings

The transmission-gate `sable8t_mux2_1` loads its data inputs with 8.2 fF at the typical corner, about three times the kit's buffered `sg13g2_mux2_1`, because an input charges the internal node through the open gate. `doc/compare.md` lists this with the other figures.

The select arcs of `sable8t_mux2_1` and `sable8t_mux4_1` leave out the charge that a data pin's driver supplies when the select opens a pass gate. In use, a select delay grows as the cells that drive the data pins get weaker, and with an `inv_1` on each data pin it exceeds its table by more than the 5 % allowance. The charge that a select pin draws also depends on the data levels, and its Liberty figure is that of the characterised side states.
