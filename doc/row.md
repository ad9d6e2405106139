# Row template

Every sable8t cell sits in a row 3.36 um high, which is 8 Metal1 tracks at the kit's tech LEF pitch of 0.42 um. The row template `rows/sable8t.toml` fixes what all cells share: the rails, the NWell, the PMOS pSD band, the pin grid, the distance every other shape keeps from the cell's sides, and the tap policy. The compactor turns these numbers into user constraints in the sense of "TECHMIG: A Layout Tool for Technology Migration" (section 2.6). Rails, NWell and band get fixed edges. Every other polygon edge keeps its class's margin from the cell side it faces, on all four sides. Each pin's Via1 landing box is fixed on its track crossing, and the pin's Metal1 must cover it. The height is held at 3.36 um, and the width found by the x pass is rounded up to whole sites and then held.

| Item | Value | Template key |
|---|---|---|
| Row height | 3.36 um = 8 x 0.42 um | `height_nm` |
| Site | `sable8t_site`, 0.48 by 3.36 um, symmetry Y (`platform/sable8t_site.lef`) | `site`, `site_width_nm` |
| Source grid | lambda = 0.1 um | `lambda_nm` |
| Rails | Metal1, 0.44 um wide, centred on y = 0 (VSS) and y = 3.36 um (VDD), side to side | `[rails]` |
| NWell | y = 1.47 to 3.60 um, 0.24 um past both sides | `[nwell]` |
| PMOS pSD band | y = 1.47 to 3.205 um, 0.20 um past both sides | `[band]` |
| Metal2 tracks | x = 0.24 + 0.48 k um, the site centres | `metal2_offset_nm`, `metal2_pitch_nm` |
| Metal1 pin tracks | y = 0.42 k um for k = 2 to 6 only (0.84 to 2.52 um) | `metal1_pitch_nm`, `metal1_tracks` |
| Via1 landing box | 0.21 um across x by 0.29 um along y, from V1.a, V1.c and V1.c1 | `landing_rules` |
| Side margins | per class, in the table below | `[margins]` |
| Taps | cells are tapless, `sable8t_tap` holds both ties, tie pSD top at most 1.16 um | `[tap]` |
| Cell width | a whole number of sites | set by the compactor |

## Wells and the pSD band

The NWell bottom at 1.47 um is the top of the NMOS Activ plus NW.d (0.31 um). An NMOS Activ, and with it every NMOS gate, can therefore reach up to y = 1.16 um. The rule line `-NWell -nactiv NW.d` holds every N+ Activ in the substrate to that limit. The NWell ends 0.24 um above the top edge, so mirrored rows share one NWell. Its side overhang of 0.24 um makes a one-site cell's NWell 0.96 um wide, which meets NW.a (0.62 um) in a cell standing alone.

The band starts with the NWell at 1.47 um, which keeps an NMOS Activ at 1.16 um 0.31 um away from it (pSD.j asks 0.30 um). The band stops at 3.205 um, half of pSD.b (0.155 um) short of the top edge, so the bands of two mirrored rows are exactly pSD.b (0.31 um) apart. The tap has no band. A band that crossed the top edge would leave pSD notches between a tap row and the band of the mirrored row next to it. An earlier template that let the band cross the top edge failed sign-off's `abutment` check on pSD.b between two taps in adjacent rows. The band's side overhang is 0.20 um.

## Transistor budget

A transistor's width runs up the row, so the row height limits a device of one finger. The compactor stops with exit status 2 and a positive cycle when a device is set wider than the table below allows.

An NMOS Activ must stay NW.d (0.31 um) below the NWell. Below the channel the gate poly must pass the Activ by its Gat.c end cap (0.18 um), and the poly keeps the GatPoly margin (0.09 um) from the bottom side. The Activ margin (0.105 um) and pSD.j from the band are weaker limits. The top end cap reaches 1.34 um, but no rule relates GatPoly to NWell or to the band, so it sets no limit.

A PMOS Activ must lie NW.c (0.31 um) inside the NWell bottom and pSD.i (0.30 um) inside the band top. Its end caps set no limit. The bottom cap ends at 1.60 um inside the NWell, and the top cap ends at 3.085 um, 0.185 um below the GatPoly margin.

| Limit | NMOS (um) | PMOS (um) |
|---|---|---|
| Activ bottom | 0.09 + 0.18 = 0.27 (GatPoly margin, Gat.c) | 1.47 + 0.31 = 1.78 (NWell, NW.c) |
| Activ top | 1.47 - 0.31 = 1.16 (NWell, NW.d) | 3.205 - 0.30 = 2.905 (band, pSD.i) |
| Widest single finger | 0.89 | 1.125 |

When one gate runs from the NMOS up to the PMOS, as in an inverter, it has no end caps between the two devices, and the widths add to at most 0.89 + 1.125 = 2.015 um. Wider devices need more fingers. The budget test, `tests/test_budget.py`, derives both limits from the kit's rules and the template, and builds each device at its limit and 5 nm past it.

A gate can also run along x, so that the width runs across the cell. The source and drain contacts then sit below and above the gate, and the cell width holds only the Activ and the two poly end caps. A gate along y needs at least 1.02 um for its two contacts, which rounds up to three sites, so two sites (0.96 um) need every gate along x. The poly passes the Activ by Gat.c (0.18 um) at both ends and keeps the GatPoly margin (0.09 um) from both sides, so the width is at most 0.96 - 2 x 0.27 = 0.42 um. A poly riser that joins two such gates runs beside both Activs, 0.07 um (Gat.d) away and 0.13 um wide, which leaves 0.40 um. The tie cells are drawn in this way, with a 0.40 um driver and a 0.30 um diode-connected device, the least width that holds a contact. At 0.405 um the driver no longer fits, and the cell grows to three sites.

## Pin tracks

The Metal2 tracks run over the site centres at x = 0.24 + 0.48 k um, and the Metal1 tracks lie at y = 0.42 k um. The files `platform/sable8t_site.lef` and `platform/make_tracks.tcl` give the router the same grid. A pin names one Metal2 track and one Metal1 track, and its Metal1 must hold a Via1 landing box centred on their crossing. The box is V1.a (0.19 um) plus V1.c (0.01 um) on the two sides across, and plus V1.c1 (0.05 um) on the two ends, so 0.21 um across x by 0.29 um along y.

Only Metal1 tracks k = 2 to 6 can hold a pin. On k = 1 the box spans y = 0.275 to 0.565 um, 0.055 um above the VSS rail's inner edge at 0.22 um. That breaks M1.b (0.18 um) and the M1.e space (0.22 um) that the compactor keeps between the 0.44 um rail and every Metal1 edge facing it. Track k = 7 meets the VDD rail in the same way. On k = 2 the box starts at 0.695 um, 0.475 um clear of the rail. The settings reader rejects a pin on any Metal1 track outside `metal1_tracks`.

## Side margins

Every polygon keeps a margin from each cell side, the largest among its classes. Two cells that abut in any flip then keep the kit's spacing across the side they share. Shapes of one layer meet across a side at twice the margin, so the margin of a drawn layer is half its spacing rule. The fixed edges of rails, NWell and band take no margin. Mirrored rows meet across the top and bottom edges, so the same margins apply there.

| Class | Margin (um) | Reason |
|---|---|---|
| Activ | 0.105 | half of Act.b (0.21) |
| GatPoly | 0.09 | half of Gat.b (0.18) |
| Cont | 0.09 | half of Cnt.b (0.18) |
| Metal1 | 0.09 | half of M1.b (0.18) |
| Via1 | 0.11 | half of V1.b (0.22) |
| Metal2 | 0.105 | half of M2.b (0.21) |
| `tiepsd` (pSD over a substrate tie) | 0.20 | pSD.j (0.30) less the Activ margin (0.105) asks 0.195. The template holds 0.20, which also exceeds half of pSD.b (0.155). |
| `ntie` (NWell tie) | 0.23 | the band's side overhang (0.20) plus pSD.d1 (0.03), because a neighbour's band reaches 0.20 um into the cell |
| wide metal (`[[wide]]` in the settings) | 0.13 on Metal1, 0.135 on Metal2 | M1.e (0.22) less the Metal1 margin (0.09), or M2.e (0.24) less the Metal2 margin (0.105), so a narrow neighbour across the side keeps the wide-metal space. The compactor works it out from the rule table, not from the template. |

Rules between two different layers hold across a side by the sum of two margins, or of a margin and an overhang. These are the sums that matter:

| Pair across a side | Sum (um) | Rule (um) |
|---|---|---|
| GatPoly and Activ | 0.09 + 0.105 = 0.195 | Gat.d 0.07 |
| contact on Activ and GatPoly | 0.09 + 0.09 = 0.18 | Cnt.f 0.11 |
| contact on GatPoly and Activ | 0.09 + 0.105 = 0.195 | Cnt.e 0.14 |
| tie pSD and tie pSD | 0.20 + 0.20 = 0.40 | pSD.b 0.31 |
| tie pSD and N+ Activ | 0.20 + 0.105 = 0.305 | pSD.j 0.30 |
| tie pSD and a contact on N+ Activ | 0.20 + 0.09 = 0.29 | Cnt.g1 0.09 |
| neighbour's band and NWell tie | 0.23 - 0.20 = 0.03 | pSD.d1 0.03 |
| NWell overhang and P+ Activ | 0.24 + 0.105 = 0.345 | NW.c 0.31 |
| band overhang and P+ Activ | 0.20 + 0.105 = 0.305 | pSD.i 0.30 |
| NWell overhang and NWell tie | 0.24 + 0.23 = 0.47 | NW.e 0.24 |

For a cell one site wide the NWell is 0.48 + 2 x 0.24 = 0.96 um wide (NW.a 0.62) and the band 0.48 + 2 x 0.20 = 0.88 um wide (pSD.a 0.31). The template test, `tests/test_template.py`, checks every sum in the table above, the one-site NWell numbers, the band's distance from the top edge and the tie pSD limit. `tests/test_row.py` checks the reader, the landing box and the rejection of pins on tracks 1 and 7.

## Taps

Cells have no taps of their own. The tap cell `sable8t_tap` holds an NWell tie and a substrate tie, and the flow places it often enough to meet LU.a and LU.b (20 um). The template names these two rules for the flow, and the compactor does not read them.

The substrate tie's pSD must stay at or below y = 1.16 um, pSD.b (0.31 um) below the band of the cell next to the tap, which starts at 1.47 um. The compactor holds every `tiepsd` top edge to that limit. Because the tap has no band, the bands of its two neighbours each end 0.20 um inside it, and a cell without a band must be at least 0.71 um wide to keep those ends pSD.b apart. The tap is two sites (0.96 um) wide. Its NWell tie with one contact alone needs 0.23 + 0.30 + 0.23 = 0.76 um, which is more than one site.

## Reading the template

The reader `retarget/row.py` stops when a section is missing, when a height, width, rail, margin, NWell or band number is not a whole number of 5 nm, or when the height is not a whole number of Metal1 pitches. It gives the Via1 landing box from the kit's values of the three landing rules.
