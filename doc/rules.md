# Rule table

The compactor takes every design rule from `rules/sg13g2.rules`. Each line names two edges and a kit rule. The reader (`retarget/rules.py`) looks the value up by the rule's name in the kit's DRC data, so the table itself holds no numbers. Rule `M1.b` is read from key `M1_b`. The kit keys its Metal2 rules as `Mn_*`, so the table names them `Mn.a`, `Mn.b` and so on. A few rules of the kit's maximal deck, such as the Metal2 end cap `M2.c1`, have no key in the DRC data. The reader then takes the value from the row of the same name in the kit's extra rule table (`libs.tech/klayout/tech/drc/docs/extra_rules.md`), and a key in the DRC data always comes first. Lengths are converted once to integer nanometres and must lie on the 5 nm grid, and area rules stay in square micrometres.

The reader stops with the file's line number on an unknown layer or class, an unknown qualifier or a line that pairs an inside edge with an outside edge. It stops with the rule's name when neither the kit's data nor its rule table holds the rule, when the value is not a number (a `-` in the rule table, for example), or when a length is off the grid.

## Edges and kinds of rule

The notation is the one of "TECHMIG: A Layout Tool for Technology Migration" (section 1.2.1.2, The design rules). An edge is a layer or class name together with a side. `Metal1` is an inside edge, seen from the material, and `-Metal1` is an outside edge, seen from the space beside it. A line reads `EDGE EDGE RULE`, optionally followed by a qualifier, and the reader decides the kind of rule from the two signs and the qualifier.

| Line | Kind | Meaning | Generator |
|---|---|---|---|
| `-A -B RULE` | space | Outside edges of A and B that face each other stay at least RULE apart. A notch of one polygon counts. | `constraints/spacing.py` (thesis 2.3) |
| `A A RULE` | width | Opposite edges of one A polygon that enclose material are at least RULE apart. | `constraints/width.py` (thesis 2.2.1) |
| `A A RULE =` | exact | The same edge pairs are exactly RULE apart. Contacts and vias use it. | `constraints/width.py` |
| `A A RULE area` | area | The polygon reaches the area RULE, turned into a length as described below. | `constraints/width.py` |
| `A B RULE` | enclosure or extension | Where an A polygon overlaps a B polygon, each edge of B has an A edge on the same side at least RULE beyond it. A gate end cap (`GatPoly Activ Gat.c`) is written the same way. | `constraints/overlap.py` (thesis 2.4) |
| `A B RULE ends` | end cap | An enclosure that applies only on the axis along which the metal runs through the cut. | `constraints/overlap.py` |
| `-A -A RULE wide` | wide-metal space | The larger space of a layer next to wide metal. Its width condition and run length are the kit's `RULE_w` and `RULE_cr`. See "Wide metal" below. | `constraints/spacing.py`, `constraints/states.py`, `retarget/wide.py` |

The reader itself knows five kinds, `space`, `width`, `area`, `enclose` and `wide`. An exact width is a width with the `=` qualifier, an end cap is an enclosure with `ends`, and an extension is an enclosure of the same kind. A line that pairs an inside edge with an outside edge is rejected, and so is a `wide` line that names two layers or inside edges.

A space rule between two names applies in both orders, so `-pSD -nactiv pSD.j` also holds when the N+ Activ lies to the left of or below the pSD. When several lines match one pair of edges, the largest value holds. An enclosure is found where the two polygons overlap when its axis is first compacted, and is kept through the later passes.

## Classes

The thesis writes a conditional rule by adding an attribute to the edge name, for example wide and narrow metal. The table does the same with classes. A class line reads `class NAME LAYER TERMS`. A polygon on LAYER belongs to NAME when it meets every term. The term `and OTHER` means that it shares area with a polygon of OTHER, and `not OTHER` that it shares area with none. Touching edges do not count. Classes are resolved in file order, so a class can name an earlier one, and every polygon also belongs to its own layer's name. An Activ that lies partly in pSD or partly in NWell stops the run, so every Activ is wholly N+ or P+ and wholly inside or outside NWell.

| Class | Definition | Meaning | Used by |
|---|---|---|---|
| `nactiv` | Activ not pSD, not NWell | N+ Activ in the substrate (NMOS) | NW.d, pSD.j |
| `pactiv` | Activ and pSD, and NWell | P+ Activ in NWell (PMOS) | NW.c, pSD.i |
| `ntie` | Activ not pSD, and NWell | N+ Activ in NWell (NWell tie) | NW.e, pSD.d1, side margin |
| `ptie` | Activ and pSD, not NWell | P+ Activ in the substrate (substrate tie) | NW.f, pSD.c1 |
| `acont` | Cont and Activ | contact on Activ | Cnt.f |
| `gcont` | Cont and GatPoly | contact on GatPoly | Cnt.e |
| `ncont` | Cont and nactiv | contact on NMOS Activ | Cnt.g1 |
| `ntcont` | Cont and ntie | contact on an NWell tie | Cnt.g1 |
| `pcont` | Cont and pactiv | contact on PMOS Activ | Cnt.g2 |
| `band` | pSD and NWell | the PMOS pSD band of the row template | no rule line. The cell reader requires every pSD that spans the cell to be in this class. |
| `tiepsd` | pSD not NWell | pSD over a substrate tie | side margin and the tie pSD top limit of the row template |

## Approximated rules

Some kit rules depend on a shape the compactor does not build, such as the gate region, or on a condition it does not measure. The compactor applies them in a simpler form, as listed here. Sign-off's `drc` check runs the kit's DRC on every built cell, so the exact rules are still checked there.

| Rule | Kit rule | What the compactor applies |
|---|---|---|
| pSD.i | pSD enclosure of a PFET gate, 0.30 um | 0.30 um of pSD around the whole P+ Activ in NWell, not only around the gate. This is stricter than the kit and also covers pSD.c (0.18 um). |
| pSD.j | pSD space to an NFET gate, 0.30 um | 0.30 um from pSD to the whole N+ Activ in the substrate, not only to the gate. This is stricter than the kit and also covers pSD.d (0.18 um). |
| M1.e, M2.e | 0.22 um (Metal1) or 0.24 um (Metal2) between lines when one of them is wider than 0.3 um (0.39 um) and they run side by side for more than 1.0 um | Every edge of a wide rectangle keeps the larger space from each edge of its layer that faces it, unless a state holds one of the two edges to 1.0 um or less. Every other rectangle is held under the width condition or under the run on both axes. See "Wide metal" below. |
| M1.c1, V1.c1, M2.c1 | 0.05 um Metal1 end cap over a contact or a Via1, 0.05 um Metal2 end cap over a Via1 | The end cap applies across the ends of the wire as the source draws it. The cell reader measures the metal through the cut's centre along x and along y and takes the longer extent as the axis along which the metal runs. The end cap applies on that axis only, or on both axes when the two extents are equal. The other sides get M1.c (0), V1.c (0.01 um) or M2.c (0.005 um). |
| Act.d, Gat.e, M1.d, M2.d, pSD.k | minimum area | The area becomes a minimum length on the axis of the current pass. The length is the area divided by the polygon's extent across that axis as it stands at that pass, rounded up to the 5 nm grid. For a polygon that is not a rectangle, the arc holds the run of its thickest slab across the axis, and the other slabs count at their width rule, so the run makes up only the rest of the area. Such a polygon gets no area arc when it already has at least twice the rule's area. |

Compaction alternates x and y passes, and the last pass is a y pass, so the length set in the last x pass rests on the heights of the pass before. After the last pass the compactor builds both graphs again on the final layout and checks every arc, so an area length that no longer holds stops the run. The area arc of a polygon that is not a rectangle counts every slab at its least run, so it never overstates the area, and the final check measures the true area of every polygon.

## Wide metal

The kit's deck finds the wide part of a metal layer by sizing it down and up by half the width condition, so a shape is wide where a square more than 0.3 um (Metal1) or 0.39 um (Metal2) across fits inside it. It then asks for the larger space between that wide part and any other metal of the layer where the two run side by side for more than 1.0 um. In the kit's main deck these are the only width- or run-dependent spacing rules for the layers the compactor draws, apart from M1.f and M2.f, which cannot apply. The extra deck adds Cnt.b1 and V1.b1, which depend on the size of a contact array (see below), and the metal slit rules, which start at shapes several micrometres wide on both axes and so cannot apply in the row either.

Each maximal rectangle of a Metal1 or Metal2 polygon is held in one of three states, narrow, short or wide, which the compactor guide describes under "Wide-metal states". A rail's inner edge (y = 0.22 um or 3.14 um) counts as wide.

The wide-metal space is applied to a pair whose run can pass 1.0 um, and also across the diagonal, which is stricter than the kit. After the last pass the compactor measures the rule exactly as the deck does, with KLayout, on the cell alone, beside a copy of itself and beside its mirror image. The deck runs this check shielded, so it misses two wide shapes that face each other, because each wide part is shielded by its own metal edge. The compactor checks unshielded, which catches that pair too. A breach stops the run with exit status 1 and leaves no GDS.

## Kit rules and where they are held

The table covers the kit's front-end rules and the Metal1, Via1 and Metal2 rules. Descriptions and values follow the kit's DRC rule tables. NW.c, NW.d, NW.e and Act.c are not in those tables, so their descriptions come from the kit's KLayout DRC deck. A rule marked "kit's DRC" is not enforced by the compactor and is left to the kit's DRC in sign-off.

### NWell

| Rule | Value (um) | Kit rule | Compactor |
|---|---|---|---|
| NW.a | 0.62 | NWell width | `NWell NWell NW.a`. The template fixes the NWell, and a one-site cell's NWell is 0.96 um wide. |
| NW.b | 0.62 | NWell space or notch | `-NWell -NWell NW.b` |
| NW.b1 | 1.8 | PWell width between NWells of different nets | kit's DRC. Every NWell edge is fixed to the template, so each cell has only the template's NWell, on VDD and shared along the row. NWells of different nets do not meet inside the library. |
| NW.c | 0.31 | NWell enclosure of P+ Activ | `NWell pactiv NW.c` |
| NW.d | 0.31 | NWell space to N+ Activ outside it | `-NWell -nactiv NW.d` |
| NW.e | 0.24 | NWell enclosure of an NWell tie | `NWell ntie NW.e` |
| NW.f | 0.24 | NWell space to a substrate tie | `-NWell -ptie NW.f` |

### Activ

| Rule | Value (um) | Kit rule | Compactor |
|---|---|---|---|
| Act.a | 0.15 | Activ width | `Activ Activ Act.a` |
| Act.b | 0.21 | Activ space or notch | `-Activ -Activ Act.b` |
| Act.c | 0.23 | Activ extension beyond the gate (drain and source) | `Activ GatPoly Act.c`, as an extension of Activ past the poly edges that lie in it |
| Act.d | 0.122 um2 | Activ area | `Activ Activ Act.d area`, approximated as above |
| Act.e | 0.15 um2 | area enclosed by Activ | A merged polygon with a hole stops the run, and Act.b keeps notches open, so no Activ ring forms. |

### GatPoly

| Rule | Value (um) | Kit rule | Compactor |
|---|---|---|---|
| Gat.a, Gat.a1, Gat.a2 | 0.13 | GatPoly width, and the 1.2 V channel length | `GatPoly GatPoly Gat.a`. The transistor table sets each gate length exactly. |
| Gat.b | 0.18 | GatPoly space or notch | `-GatPoly -GatPoly Gat.b` |
| Gat.c | 0.18 | GatPoly end cap over Activ | `GatPoly Activ Gat.c` |
| Gat.d | 0.07 | GatPoly space to Activ | `-GatPoly -Activ Gat.d` |
| Gat.e | 0.09 um2 | GatPoly area | `GatPoly GatPoly Gat.e area`, approximated as above |
| Gat.f | | no bent GatPoly over Activ | kit's DRC. The compactor keeps the source's topology, so a gate drawn straight across its Activ stays straight. |

### pSD

| Rule | Value (um) | Kit rule | Compactor |
|---|---|---|---|
| pSD.a | 0.31 | pSD width | `pSD pSD pSD.a` |
| pSD.b | 0.31 | pSD space or notch | `-pSD -pSD pSD.b` inside a cell. Across the row's edges the template holds it (see `doc/row.md`). |
| pSD.c | 0.18 | pSD enclosure of P+ Activ in NWell | held by the stricter pSD.i line |
| pSD.c1 | 0.03 | pSD enclosure of P+ Activ in the substrate | `pSD ptie pSD.c1` |
| pSD.d | 0.18 | pSD space to N+ Activ in the substrate | held by the stricter pSD.j line |
| pSD.d1 | 0.03 | pSD space to N+ Activ in NWell | `-pSD -ntie pSD.d1` |
| pSD.e, pSD.f, pSD.g | | abutted ties | kit's DRC. The library draws no abutted tie, and the tap's two ties are separate Activ shapes. |
| pSD.i | 0.30 | pSD enclosure of a PFET gate | `pSD pactiv pSD.i`, approximated on the whole P+ Activ |
| pSD.j | 0.30 | pSD space to an NFET gate | `-pSD -nactiv pSD.j`, approximated on the whole N+ Activ |
| pSD.k | 0.25 um2 | pSD area | `pSD pSD pSD.k area`, approximated as above |
| pSD.l | 0.25 um2 | area enclosed by pSD | held as for Act.e |

### Cont

| Rule | Value (um) | Kit rule | Compactor |
|---|---|---|---|
| Cnt.a | 0.16 | Cont width, minimum and maximum | `Cont Cont Cnt.a =` |
| Cnt.b | 0.18 | Cont space | `-Cont -Cont Cnt.b` |
| Cnt.b1 | 0.20 | Cont space in an array of more than 4 by 4 | kit's DRC. The table has no array rule. |
| Cnt.c | 0.07 | Activ enclosure of Cont | `Activ Cont Cnt.c` |
| Cnt.d | 0.07 | GatPoly enclosure of Cont | `GatPoly Cont Cnt.d` |
| Cnt.e | 0.14 | contact on GatPoly, space to Activ | `-Activ -gcont Cnt.e` |
| Cnt.f | 0.11 | contact on Activ, space to GatPoly | `-GatPoly -acont Cnt.f` |
| Cnt.g | | Cont inside Activ or GatPoly | held when the source draws each contact inside Activ or GatPoly, because Cnt.c and Cnt.d keep it there |
| Cnt.g1 | 0.09 | pSD space to a contact on N+ Activ | `-pSD -ncont Cnt.g1` and `-pSD -ntcont Cnt.g1` |
| Cnt.g2 | 0.09 | pSD overlap of a contact on P+ Activ | `pSD pcont Cnt.g2`. On a substrate tie, pSD.c1 and Cnt.c together give 0.10 um. |
| Cnt.h | | Cont covered by Metal1 | held by `Metal1 Cont M1.c` when the source covers each contact |
| Cnt.j | | no contact on GatPoly over Activ | Cnt.e keeps a gate contact 0.14 um from every Activ, so a gate contact drawn beside the Activ stays there. |

### Metal1

| Rule | Value (um) | Kit rule | Compactor |
|---|---|---|---|
| M1.a | 0.16 | Metal1 width | `Metal1 Metal1 M1.a`. The template fixes the rails at 0.44 um. |
| M1.b | 0.18 | Metal1 space or notch | `-Metal1 -Metal1 M1.b` |
| M1.c | 0 | Metal1 enclosure of Cont | `Metal1 Cont M1.c` |
| M1.c1 | 0.05 | Metal1 end cap over Cont | `Metal1 Cont M1.c1 ends`, approximated as above |
| M1.d | 0.09 um2 | Metal1 area | `Metal1 Metal1 M1.d area`, approximated as above |
| M1.e | 0.22 | space next to Metal1 wider than 0.3 um over a run longer than 1.0 um | `-Metal1 -Metal1 M1.e wide`, approximated as above and checked exactly on the final layout |
| M1.f | 0.6 | space next to Metal1 wider than 10 um over a run longer than 10 um | cannot apply. A shape must be wider than 10 um across both axes, and the row is 3.36 um high. `tests/test_template.py` checks the row height against `M1_f_w`. |
| M1.g, M1.i | 0.20, 0.22 | 45-degree Metal1 | kit's DRC. The compactor rejects inclined edges. |
| M1.j, M1.k | 35 %, 60 % | Metal1 density | kit's DRC, a chip-level rule |
| Pin.e | 0 | Metal1 enclosure of Metal1 pin | held by the GDS writer, which draws each pin shape as a copy of its Metal1 shape |

### Via1

| Rule | Value (um) | Kit rule | Compactor |
|---|---|---|---|
| V1.a | 0.19 | Via1 width, minimum and maximum | `Via1 Via1 V1.a =` |
| V1.b | 0.22 | Via1 space | `-Via1 -Via1 V1.b` |
| V1.b1 | 0.29 | Via1 space in an array of more than 3 by 3 | kit's DRC. The table has no array rule. |
| V1.c | 0.01 | Metal1 enclosure of Via1 | `Metal1 Via1 V1.c` |
| V1.c1 | 0.05 | Metal1 end cap over Via1 | `Metal1 Via1 V1.c1 ends`, approximated as above |

### Metal2

| Rule | Value (um) | Kit rule | Compactor |
|---|---|---|---|
| M2.a | 0.20 | Metal2 width | `Metal2 Metal2 Mn.a` |
| M2.b | 0.21 | Metal2 space or notch | `-Metal2 -Metal2 Mn.b` |
| M2.c | 0.005 | Metal2 enclosure of Via1 | `Metal2 Via1 Mn.c` |
| M2.c1 | 0.05 | Metal2 end cap over Via1 | `Metal2 Via1 M2.c1 ends`, approximated as above. The value comes from the kit's rule table, because the kit's DRC data has no key for it. |
| M2.d | 0.144 um2 | Metal2 area | `Metal2 Metal2 Mn.d area`, approximated as above |
| M2.e | 0.24 | space next to Metal2 wider than 0.39 um over a run longer than 1.0 um | `-Metal2 -Metal2 Mn.e wide`, approximated as above and checked exactly on the final layout |
| M2.f | 0.6 | space next to Metal2 wider than 10 um over a run longer than 10 um | cannot apply, for the same reason as M1.f |
| M2.g, M2.i | 0.24 | 45-degree Metal2 | kit's DRC. The compactor rejects inclined edges. |
| M2.j, M2.k | 35 %, 60 % | Metal2 density | kit's DRC, a chip-level rule |

### Other groups

| Rules | Compactor |
|---|---|
| Density (AFil.g to AFil.g3, GFil.g, M1.j, M1.k, M2.j, M2.k and the filler coverage rules) | kit's DRC. Density is a property of the chip, and sign-off runs these rules only on cells marked for them. |
| Antenna (Ant.*) | not checked on a single cell, because the ratios depend on routing outside it. Sign-off's `drc` does not run them. The LEF gives each signal pin's gate and diffusion area (ANTENNAGATEAREA, ANTENNADIFFAREA) for the router. |
| Latch-up (LU.a, LU.b, LU.c, LU.c1, LU.d, LU.d1) | kit's DRC. The cells have no taps of their own, and the flow places `sable8t_tap` (see `doc/row.md`). |
| Thick oxide (TGO.*, NW.c1, NW.d1, NW.e1, NW.f1, Gat.a3, Gat.a4, Gat.b1, pSD.i1, pSD.j1) | kit's DRC. The library draws no ThickGateOx. |
| Layers the library does not draw (nBuLay, PWell:block, nSD:block, SalBlock, EXTBlock, ContBar, fillers, poly resistors) | kit's DRC |
| 45-degree rules (Gat.g, M1.g, M1.i, M2.g, M2.i) | The compactor rejects inclined edges in the source. |
| Off-grid rules (OffGrid.*) | held. Every position is a whole number of 5 nm steps, because the source is on the lambda grid and every rule and template length is on the 5 nm grid. |

## Sheet resistances

The wire-length stage (see the compactor guide, "Wire length") weights each wire by the sheet resistance of its layer. `retarget/tech.py` reads the metals from the typical corner of Magic's extraction tech, the first `variants (),(lvs)` block of `libs.tech/magic/ihp-sg13g2-extract.tech`, and salicided GatPoly and Activ from the RPSQ of their conductors in the kit's ITF file, `libs.tech/parasitics/itf/sg13g2_typ.itf`.

| Layer | Sheet resistance (mohm/sq) | Read from | Agrees with |
|---|---|---|---|
| GatPoly | 7000 | ITF | Rsil, salicided n+ gate poly, in the SG13G2 Process Specification (section 2.7), and `rsh_rsil` of the typical corner in the kit's resistor models |
| Activ | 1000 | ITF | no second kit file |
| Metal1 | 110 | Magic | the ITF, and RSMET1 in the Process Specification (section 2.13) |
| Metal2 | 88 | Magic | the ITF, and RSMET2 in the Process Specification (section 2.13) |

Salicided Activ is a gap in the kit's data. The Process Specification gives only unsalicided nSD and pSD Activ (67 and 79 ohm/sq), so the ITF's 1 ohm/sq is the only figure for salicided Activ, and no second file confirms it. A missing file, a layer without a value, two values for one layer, or a value that is not a positive whole number of mohm/sq (such as `9O` or `7,0`) stops the run with exit status 1. `tests/test_tech.py` and `tests/test_wirelength.py` compare the values with the other kit files and feed the readers missing and garbled files.
