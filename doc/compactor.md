# Compactor

`retarget` turns a loose lambda-grid source into an SG13G2 cell by one-dimensional compaction in alternating x and y passes, after chapters 2 and 3 of "TECHMIG: A Layout Tool for Technology Migration". You run it on one or more cell settings files:

```
.venv/bin/python -m retarget.cli source/inv_1.toml source/tap.toml
```

Each cell gives `build/gds/sable8t_CELL.gds`, `build/lef/sable8t_CELL.lef` and a report `build/report/sable8t_CELL.json`.

## Source and settings

The source is one CIF symbol. Its `DS` scale converts coordinates to nanometres, and every coordinate must then lie on the lambda grid of the row template (0.1 um). Layers carry the MOSIS SCMOS names of the architecture's table. Port labels are `94` records inside their Metal1 shape. Labels VSS and VDD mark the rails, and the rails set the source cell's left and right sides. A text size that KLayout writes after the position is ignored.

The settings file names the cell and its schematic, lists each transistor by a point inside its gate with its type, W and L, and places each pin on a Metal2 track and a Metal1 row with its LEF direction.

| Key | Example | Meaning |
|---|---|---|
| `cell` | `"sable8t_inv_1"` | cell name, with the row's prefix |
| `source` | `"inv_1.cif"` | source file, by default the settings file's name with `.cif` |
| `schematic` | `"../cells/sable8t_inv_1.spice"` | the cell's schematic, relative to the settings file, by default `../cells/CELL.spice` with the full cell name |
| `[[transistor]]` `name`, `type`, `at`, `w_um`, `l_um` | `"MN0"`, `"nmos"`, `[16, 14]`, `0.74`, `0.13` | gate point in lambda and the target size, equal to the schematic |
| `[pins.NAME]` `track`, `row`, `direction` | `0`, `3`, `"INPUT"` | Metal2 track k at x = 0.24 + 0.48 k um, Metal1 row k at y = 0.42 k um (k = 2 to 6) |
| `[[wide]]` `at`, `layer` | `[20, 30]`, `"Metal1"` | a point in lambda inside a Metal1 or Metal2 shape that you mean to be wide (layer defaults to Metal1) |

## Source checks

Before any pass runs, `retarget` checks that the source is sound and that it is the circuit of its schematic. A failed check stops the run with exit status 1, names the shape, net or device, and leaves no GDS or LEF behind. The geometry checks run on the merged source shapes.

| Check | What must hold |
|---|---|
| Contacts | every Cont lies wholly inside Metal1, and wholly inside Activ or wholly inside GatPoly. A contact half on Activ and half on poly fails |
| Vias | every Via1 lies wholly inside Metal1 and wholly inside Metal2 |
| Gates | the poly of each transistor in the table cuts its Activ in two. The Activ just past the two sides of the gate must belong to different pieces of the Activ outside the poly. A poly that stops inside its Activ fails, whichever way it runs |

A cut that touches the edge of its layer is inside it, and the compactor moves that edge out to the rule's enclosure as on any other side. The message gives the shape's name and the centre of its box in um, for example `Cont1 at (0.80, 1.20) um is not wholly inside Metal1`.

The netlist check then extracts the source with klayout.db. Labels name the nets. Activ outside the gates, GatPoly, Cont, Metal1, Via1 and Metal2 connect as they do in the kit. Every piece of GatPoly over Activ is a MOS transistor, P type where pSD covers the Activ, and it takes the name of the settings entry whose gate point it holds. KLayout's netlist comparer then pairs the source with the `.SUBCKT` of the cell's name in the schematic. The following must agree:

- the transistors, by type and by the nets on their gates and on their sources and drains
- the labels, each on the schematic net of the same name, and every schematic pin on a labelled net
- the transistor table of the settings and the schematic's devices, by name, type, W and L
- each settings entry and the schematic device of its name, which must be the device the comparer pairs with that gate, unless the two have the same type and size

A missing, unreadable or garbled schematic stops the run too, because the check cannot run without it. The schematic must use `M` cards with the models `sg13_lv_nmos` and `sg13_lv_pmos`, a positive `w` and `l`, and `m` and `ng` of 1. Any other card, a line that is not SPICE, or a `.SUBCKT` without its `.ENDS` is an error. Two labels on one net stop the run before the comparison, and so does a gate that KLayout cannot extract, such as a poly that stops inside an Activ of a gate that has no settings entry.

The check leaves the following out:

- Device sizes in the source are not compared, because the source is loose and the compactor sets W and L from the table.
- Bulk terminals are not compared, because the cells are tapless and the source NWell floats. Both sides are read as three-terminal devices.
- An unlabelled net that reaches no transistor, such as a loose piece of metal, is dropped.
- Design rules are left to the compactor and the kit's DRC, and the compacted layout is compared again by the sign-off's LVS.

A mismatch lists every device and net that differs, in the schematic's names. For a source whose inner net N1 touches the metal of Y, the run prints

```
retarget: sable8t_netlist_buf: the source does not match schematic tests/cases/netlist_buf.spice:
  device MN1 is nmos with gate on Y and source/drain on VSS and Y in the source, nmos with gate on N1 and source/drain on VSS and Y in the schematic
  device MP1 is pmos with gate on Y and source/drain on VDD and Y in the source, pmos with gate on N1 and source/drain on VDD and Y in the schematic
  schematic net Y joining source/drain of MN1, source/drain of MP1 has no match in the source
  source net Y, taken for schematic net N1, also joins source/drain of MN1, source/drain of MP1
```

"Taken for" names the schematic net that the comparer paired with a source net, and the rest of the line says which connections differ. An unlabelled source net is described by the transistors it joins.

## Passes

Each layer is merged into maximal polygons, and every polygon edge becomes a node of the horizontal or the vertical constraint graph. A pass builds the graph of its axis from the rule table and the row template, removes implied arcs, and places every edge at its least position by longest path from the left or bottom side. The x pass then rounds the width up to whole sites and fixes it, and the y pass fixes the row height. Longest path runs again with the size fixed, and the wire-length stage then moves edges within their slack (see "Wire length" below). A round is an x pass and a y pass. Rounds go on until one of them moves no edge and changes no wide-metal state (see "Wide-metal states" below).

Once the present positions meet every arc of a pass and every area rule, the pass takes its new positions only when they lower the wire cost of both axes together. Each pass lowers the cost of its own axis with the other axis held, and the width of a wire in one axis is a length in the other, so tielo once swapped between two layouts 5 nm apart in every round and never settled. The area floors of the wire-length stage are left out of that test, because they are a bound the stage keeps and not a rule.

The round limit is two rounds for each rectangle that can change its state, plus two, because no rectangle changes more than twice and a change needs a pass of the other axis to take effect. A descent does not count against it. A descent is a round that changes no state and ends at a wire cost below that of every earlier round. Once the layout is legal, the keep-or-move rule lets a pass move only to a lower cost, and such a descent can outlast the state rounds (`tests/cases/descent_rounds.cif` has no changeable rectangle, so its limit is two, and it settles in four rounds, two of them descents). The cost is a whole number of micro-ohm and never negative, so a cell has fewer descents than micro-ohm in its cost after the first round, and the count of rounds is bounded. A cell that still moves an edge or changes a state when the counted rounds reach the limit stops with exit status 3 and leaves no GDS. `--rounds N` sets a limit that counts every round, for tests and diagnosis. The report gives the rounds and the descents.

| Arc kind | Source of the arc | Thesis section |
|---|---|---|
| `width` | scanline through each polygon, exact for contacts and vias, and across the neck where the inner corners of a Z-shaped polygon face each other | 2.2.1 |
| `space`, `diag` | facing outside edges, straight or inside the 45-degree shadow | 2.3 |
| `enclose` | overlaps, end caps and the blow-out window around each cut | 2.4 |
| `transistor` | W and L equalities from the settings | 2.5 |
| `narrow`, `short` | upper bounds of a Metal rectangle's extent by its wide-metal state | |
| `user`, `margin` | rails, NWell and band edges, side margins, pin landings, cell size | 2.6 |
| `order`, `area` | edge order within a polygon, area rules as lengths | |

A diagonal pair gets an arc only when the two edges lie closer across the pass's axis than the rule, because that axis does not move during the pass. Each polygon edge keeps at least one grid step (5 nm) of length, because the two edges at its ends are held that far apart in the order of the source. An edge of zero length would fall out of every width scan, drift in the next pass and could come back inverted, so a strap that longest-path placement straightens keeps a 5 nm jog instead. Implied arcs are removed twice. The front relation of section 2.3 drops a spacing arc that a path through a neighbouring polygon already implies, and the triangle test of section 3.2.1 drops an arc that a pair of arcs implies. Enclosures are first found while each axis still has the source's loose spacing. A wall that the source draws flush with its cut is found too, and gets the rule's enclosure like the others. They are kept through the later passes, and each pass adds the walls that have come to face a cut since, such as the inner corner of an L-shaped wire drawn up to a contact.

After the last pass, both graphs are built again on the final layout and every arc and every area rule is checked before the GDS is written. The wide-metal rules are then measured as the kit's deck measures them (see the rule guide, "Wide metal"). The output is written under a temporary name and renamed into place, and a run that stops removes the cell's old GDS and LEF first.

## Wide-metal states

The kit's rules M1.e and M2.e ask for a larger space (0.22 um on Metal1, 0.24 um on Metal2) where metal faces the wide part of a shape over a run longer than 1.0 um. The wide part is what is left of a shape after sizing it down and up by half of 0.3 um (0.39 um on Metal2). Longest-path placement pushes free edges towards the left and bottom sides, so a strap left free would widen without limit. Each maximal rectangle of a Metal1 or Metal2 polygon, as the source draws it, is therefore held in one of three states, and every state is a set of difference arcs.

| State | Arcs | Suits |
|---|---|---|
| narrow | the extent across the thinner source axis at most 0.3 um (0.39 um) | long straps |
| short | both extents at most 1.0 um, one arc in each graph | pads and tabs, such as a gate pad or the part of a strap that holds a pin landing |
| wide | no bound. Its edges keep the wide-metal space from facing metal and 0.13 um (0.135 um) from each cell side | rails, shapes that the settings mark `[[wide]]`, and rectangles that fit no other state |

A rectangle starts narrow if its source length is 1.0 um or more, and short otherwise. Rails and marked shapes are wide from the start and never change. A square is held across x when it is narrow.

An edge on a side of a wide rectangle, or a rail's inner edge, keeps the wide-metal space from each edge of its layer that faces it. A pair keeps the plain space instead when a state arc holds the length of either edge at or under 1.0 um, because such a pair cannot run side by side for longer. An edge is held when its two neighbours bound a short rectangle, or the thin axis of a narrow one, such as the end of a strap that faces a rail.

When longest path finds a positive cycle, the compactor collects the rectangles whose state could lift an arc on it. A `narrow` or `short` arc belongs to its rectangle, and a wide-metal space to the rectangles that could still hold one of its two edges. One of them changes state, and the pass is solved again. A change to the other no-cost state, narrow to short or short to narrow, comes before any change to wide, and among equals the rectangle lowest and then leftmost in the source goes first, whatever order the arcs were found in. A rectangle never goes back to a state it has left. A cycle on which no state can change is an infeasible source, and the run stops with exit status 2.

The report lists each rectangle that left its first state, with its box in the source in lambda, and each pass record names the changes made in it. The wide-metal rules are measured again on the final layout, as described in the rule guide under "Wide metal".

## Wire length

Longest-path placement packs every edge towards the left or bottom side, which leaves poly and Activ longer than they need to be. After the cell size is fixed, each pass moves edges within their slack so as to lower the wire cost of the pass, after section 3.3 of the thesis:

    cost = sum over wire arcs of R_sheet / w * (x_high - x_low)

A wire arc is a pair of edges of one GatPoly, Activ, Metal1 or Metal2 polygon that the width scanline pairs across material (section 2.2.1). The pair counts whether or not its `width` arc survives trimming or is outweighed by a stronger arc between the same edges, so trimming never changes the cost. The arc's length is the distance between the two edges along the pass's axis. Its width w is the span that the two edges share across the axis, which does not move during the pass. A strap that runs across the axis therefore costs R_sheet times its width over its length, and the stage keeps such straps narrow. Contacts, vias, pSD, NWell and the pin landing boxes carry no cost. R_sheet / w is kept in whole micro-ohm per nm, rounded half up, and the sheet resistances are listed in the rule guide ("Sheet resistances").

Every arc of the pass's graph, the fixed size among them, stays a constraint. The stage runs OR-Tools CP-SAT on one integer variable per edge in 5 nm steps, bounded by the longest paths from S and to T. It solves twice. The first solve minimises the cost. The second holds the cost at that optimum and minimises the sum of all positions. Every constraint is a difference of two positions, so the layouts of least cost are closed under taking the smaller of two positions edge by edge. Exactly one of them has the least position sum, and the result cannot depend on the search.

| CP-SAT parameter | Value |
|---|---|
| workers | 1 (tests set `Context.workers`; the command has no option for it) |
| random seed | 1 |
| limit | 30 s of deterministic time per solve, never wall time |

A status other than OPTIMAL, such as a limit reached or an infeasible or unknown result, stops the run with exit status 1 and names the pass and the status. `tests/test_wirelength.py` builds mux2_1 with one and with eight workers and compares the two GDS files shape by shape.

The width generator gives an area arc only to boxes and to polygons under twice their area rule, because one longest-path pass cannot halve a polygon. The stage can. On the Z strap of `tests/cases/z_strap.cif` it squeezed the output strap to 0.062 um2 in the first y pass, under M1.d, and the next x pass closed a positive cycle. So, before the stage, each slab run of a polygon at or over twice its area rule is held to at least the fraction 2A / A0 of its length at the least positions (rounded up to 5 nm), where A is the rule and A0 the polygon's area at those positions. Such a polygon keeps twice its rule or more through the pass, and these arcs are differences too.

## Errors

| Exit status | Meaning |
|---|---|
| 0 | every cell was written |
| 1 | an input is missing or garbled, such as an unknown CIF layer, an off-grid coordinate, a pin on row 1 or 7, a rule missing from the kit's data, a missing or garbled sheet resistance or a missing schematic, or the source fails a source check. CP-SAT ending the wire-length stage without a proven optimum also gives status 1 |
| 2 | the constraints of a cell cannot all hold in any wide-metal state. The message lists the arcs of one positive cycle, for example a transistor too wide for the row, and names each edge by layer, side and source position in lambda |
| 3 | compaction did not settle: the last round allowed still moved an edge or changed a state |

## Report

The report holds the cell size, the number of rounds, each rectangle that left its first wide-metal state, and one record per pass: the arcs before and after removal, how many each removal step took, the least size of the axis before the row fixes it, the number of diagonal arcs, the number of edges moved, the number of wire arcs, the wire cost before and after the stage, and the state changes made in the pass. The cost before is that of the longest-path positions with the size fixed, and the cost after is that of the written positions, as in Table 4.1 of the thesis. For inv_1, built by `make cells` on the landing that added the wide-metal states, the first round reads as follows.

| Pass | Arcs before | Front | Triangle | Arcs after | Least size (nm) | Diagonal | Edges moved | Wire arcs | Cost before (ohm) | Cost after (ohm) |
|---|---|---|---|---|---|---|---|---|---|---|
| x | 165 | 3 | 30 | 132 | 1020 | 0 | 41 | 11 | 8.084 | 7.313 |
| y | 198 | 9 | 67 | 122 | 3170 | 0 | 44 | 12 | 174.289 | 165.664 |

The second round moves no edge. Its x pass starts from 15.543 ohm and ends at 13.998 ohm, higher than the first, because the y pass has made the horizontal wires narrower. The y cost is mostly the gate poly, which runs 0.13 um wide across the row. The least width of 1.02 um rounds up to three sites, so inv_1 is 1.44 um wide.

The same build gives the table below for every cell, in the manner of Table 4.1 of the thesis. The arcs are those of the first round, before and after removal, and the costs those of the last round, before and after the stage. Every central cell fits in the first states of its rectangles, so none changes a state. The cases in `tests/cases/state_*.cif` show the changes.

| Cell | Width (um) | Rounds | x arcs | y arcs | x cost before (ohm) | x cost after (ohm) | y cost before (ohm) | y cost after (ohm) | States changed |
|---|---|---|---|---|---|---|---|---|---|
| `sable8t_inv_1` | 1.44 | 2 | 165 / 132 | 198 / 122 | 15.543 | 13.998 | 174.289 | 165.664 | none |
| `sable8t_mux2_1` | 4.32 | 2 | 707 / 422 | 616 / 366 | 102.379 | 92.074 | 864.827 | 796.293 | none |
| `sable8t_inv_4` | 2.88 | 2 | 611 / 414 | 566 / 317 | 79.917 | 75.588 | 669.947 | 659.083 | none |
| `sable8t_einvn_1` | 2.40 | 3 | 320 / 220 | 337 / 209 | 55.316 | 52.659 | 1371.577 | 1354.721 | none |
| `sable8t_buf_2` | 2.40 | 2 | 431 / 292 | 442 / 259 | 33.181 | 31.939 | 515.097 | 505.719 | none |
| `sable8t_ebufn_2` | 4.32 | 3 | 687 / 411 | 631 / 368 | 188.475 | 148.629 | 3090.195 | 3049.552 | none |
| `sable8t_mux2_2` | 5.28 | 3 | 978 / 551 | 806 / 479 | 944.908 | 463.985 | 5164.427 | 4213.332 | none |
| `sable8t_mux4_1` | 9.12 | 3 | 2064 / 878 | 1274 / 759 | 251.251 | 167.119 | 2673.428 | 2354.825 | none |
| `sable8t_tiehi` | 0.96 | 3 | 140 / 100 | 201 / 116 | 115.146 | 95.720 | 42.923 | 41.086 | none |
| `sable8t_tielo` | 0.96 | 2 | 145 / 104 | 212 / 119 | 118.365 | 95.029 | 49.991 | 43.924 | none |
| `sable8t_tap` | 0.96 | 2 | 59 / 45 | 74 / 50 | 2.171 | 2.065 | 5.740 | 4.254 | none |
| `sable8t_fill_1` | 0.48 | 2 | 21 / 21 | 22 / 17 | 0.240 | 0.240 | 0.202 | 0.202 | none |

mux4_1 is the largest source of the library: 99 shapes, 93 merged polygons and 267 nodes in each graph. `make cells` at commit ae36362 gives the report below. The first round holds most of the work. The x pass moves 264 edges and the y pass 267. The second round moves 103 edges in x and 1 in y, and the third moves none. One of the rounds is a descent, which changes no state and lowers the wire cost below every earlier round, and which the round limit does not count. No rectangle leaves its first wide-metal state.

| Round | Axis | Arcs before | Front relation | Triangle test | Arcs after | Edges moved |
|---|---|---|---|---|---|---|
| 1 | x | 2064 | 949 | 237 | 878 | 264 |
| 1 | y | 1274 | 102 | 413 | 759 | 267 |
| 2 | x | 2184 | 1035 | 256 | 893 | 103 |
| 2 | y | 1276 | 102 | 415 | 759 | 1 |
| 3 | x | 2184 | 1035 | 256 | 893 | 0 |
| 3 | y | 1276 | 102 | 415 | 759 | 0 |

Over all passes, generation took 0.244 s, trimming 0.030 s, solving 0.803 s and the check of the result 0.077 s, in a cell time of 1.28 s (the report's `stage_seconds` and `seconds`, on the development machine with eight cores busy with other runs).

## Run time

The spacing generator looks only at pairs that can take an arc. A far edge must lie ahead of the near edge along the pass's axis, and within the largest spacing or wide-metal rule of that pair of layers across it, so a sweep over the edges' spans finds the candidates. Along the axis there is no bound, because two facing edges with overlapping spans take a `space` arc at any depth before trimming. The enclosure generator looks only at polygons whose boxes overlap and at pairs it remembers from earlier passes. Both add the same arcs in the same order as a search over every pair (`tests/test_sweep.py` keeps that search as its reference and compares every graph of a whole compaction). The two trims search each test from the side with fewer arcs and remove exactly what they removed before (`tests/test_trim.py`).

`make bench` writes rows of inv_1 stages, each stage the inverter's source moved 36 lambda to the right, and retargets them in one process. It prints, per source, the shapes of the source, the merged polygons, the nodes and the arcs of each graph in the first round before and after trimming, and the seconds of each stage summed over every pass. The table below is one run of `python -m retarget.bench` on main at 760c887, on one core of the development machine, after OR-Tools and gdsfactory had been imported (9.3 s).

| Stages | Shapes | Polygons | x nodes | x arcs | x trimmed | y nodes | y arcs | y trimmed | Read | Build | Generate | Trim | Solve | Verify | Write | Total (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 4 | 76 | 56 | 154 | 899 | 543 | 154 | 726 | 434 | 0.00 | 0.12 | 0.23 | 0.02 | 0.29 | 0.03 | 0.02 | 0.71 |
| 16 | 304 | 212 | 586 | 8513 | 2775 | 586 | 2838 | 1690 | 0.01 | 0.29 | 0.74 | 0.11 | 1.41 | 0.19 | 0.05 | 2.84 |
| 64 | 1216 | 836 | 2314 | 113849 | 20215 | 2314 | 11286 | 6706 | 0.04 | 3.32 | 9.99 | 2.03 | 13.74 | 3.75 | 1.29 | 34.41 |
| 128 | 2432 | 1668 | 4618 | 440665 | 65235 | 4618 | 22550 | 13394 | 0.16 | 17.85 | 53.63 | 11.38 | 82.58 | 13.19 | 1.97 | 182.29 |

Compaction (generate, trim, solve and verify) takes 2.45 s at 16 stages, 29.5 s at 64 and 161 s at 128, so it still grows about as n^1.8 to n^2.4. The x arcs before trimming grow as n², because in one row every vertical edge overlaps every other across the row. The front relation removes only arcs that a polygon between the two edges shields, so the trimmed x graph still grows faster than n, and the solve stage over it is now the largest part. The thesis generates only irredundant constraints in the first place and finds generation its largest stage (TECHMIG, section 4.1, Table 4.2). Generating only the arcs that no nearer polygon shields would change the arc set before trimming. That change needs its own test against the trimmed graphs and the positions, and it is open in `signoff/pending`.

Whole-process times of `retarget` on the 64-stage source, two runs each in turn on one core, gdsfactory's import included, have a median of 38.2 s on 760c887 and 118.5 s on 4218bca, before the sweep and the trims (a ratio of 0.33). Both runs wrote byte-identical GDS.
