# Sizing the drivers and multiplexers

The drivers and multiplexers of sable8t (inv_4, buf_2, ebufn_2, mux2_2 and mux4_1) take their drive from the kit's cell of the same function and their shape from the row. A transistor's width runs up the 3.36 um row, so one finger can be at most 0.89 um (NMOS) or 1.125 um (PMOS), and a gate that runs from the NMOS up to the PMOS holds at most 2.015 um of both together (see `doc/row.md`, "Transistor budget"). A stronger device is drawn as parallel fingers. Each finger is its own transistor in the settings and in the schematic, because the compactor's source check compares single-finger devices, and sign-off's LVS merges the parallel fingers before it compares sizes.

Every device has the least length, 0.13 um.

## inv_4

| Device | Gate | Drain | Source | W (um) | Fingers |
|---|---|---|---|---|---|
| MN0 to MN3 | A | Y | VSS | 0.74 | 4 |
| MP0 to MP3 | A | Y | VDD | 1.12 | 4 |

The cell has the kit's drive: four fingers of 0.74 um NMOS and 1.12 um PMOS, 2.96 and 4.48 um in all. A finger pair uses 1.86 um of the 2.015 um that a shared gate may hold, so no finger needs to be narrower than the kit's.

Five diffusion columns take turns between the rails and Y, with the four gates along y between them. The gates are joined by one poly bar between the NMOS and PMOS rows, and the A contact sits on a pad left of the first gate. A Metal1 bar between the rows joins the two Y columns, so the cell needs no Metal2. The least width is 2.55 um, which rounds up to six sites (2.88 um), the width of the kit's inv_4.

## buf_2

| Device | Gate | Drain | Source | W (um) | Fingers |
|---|---|---|---|---|---|
| MN0 | A | X_B | VSS | 0.50 | 1 |
| MP0 | A | X_B | VDD | 0.74 | 1 |
| MN1, MN2 | X_B | X | VSS | 0.74 | 2 |
| MP1, MP2 | X_B | X | VDD | 1.12 | 2 |

The output stage is the kit's: two fingers of 0.74 um NMOS and 1.12 um PMOS. The input inverter has 1.24 um of gate, two thirds of an inv_1, so the 3.72 um of output gate it drives is a fanout of 3, and the P to N ratio stays near 1.5 as in inv_1. A smaller input stage lowers the capacitance on A (2.32 fF against the kit buf_2's 2.62 fF at the typical corner) at the cost of a slower first stage. An input stage the size of an inv_1 would give a fanout of only 2 and load A with 3.1 fF.

The diffusion runs as four columns (X_B, a shared source, X, a shared source) with three gates along y. The Activ steps down to the input stage's narrower widths under the first gate. The output gates are joined by a poly bar under the X metal, and X_B climbs from its column over the A pad to a contact on the first output gate. The least width is 2.24 um, which rounds up to five sites (2.40 um).

## ebufn_2

| Device | Gate | Drain | Source | W (um) | Fingers |
|---|---|---|---|---|---|
| MN0 | A | A_B | VSS | 0.64 | 1 |
| MP0 | A | A_B | VDD | 1.00 | 1 |
| MN1 | TE_B | TE | VSS | 0.64 | 1 |
| MP1 | TE_B | TE | VDD | 1.00 | 1 |
| MN2, MN4 | A_B | N1, N2 | VSS | 0.74 | 2 |
| MN3, MN5 | TE | Z | N1, N2 | 0.74 | 2 |
| MP2, MP4 | A_B | P1, P2 | VDD | 1.12 | 2 |
| MP3, MP5 | TE_B | Z | P1, P2 | 1.12 | 2 |

The output stack has the kit's drive, two fingers of 0.74 um NMOS and 1.12 um PMOS in each series pair, 1.48 and 2.24 um in all. The A inverter makes A_B with the kit's input sizes and drives the four data gates of the stack, 3.72 um of gate, a fanout of 2.3. The enable inverter has the same size although it drives only the two NMOS enable gates. A strong inverter keeps TE close behind TE_B, so the NMOS half of the stack turns on and off close to the PMOS half, which TE_B drives directly.

The enable devices sit next to Z, and the data devices next to the rails. The two NMOS enable gates are then joined in poly under Z and the two PMOS enable gates over it, so TE has its contact on the right NMOS finger and TE_B on the right PMOS finger. Each column between the rows holds one gate contact, which fits in the 0.75 um left between 0.74 um and 1.12 um fingers. `einvn_1` stacks its TE and TE_B contacts in one column, which needs about 0.92 um between the rows, and its stack is narrower (0.70 and 1.00 um) for that reason. The enable devices next to Z also keep the off-state capacitance of Z low. A_B crosses Z in one Metal2 strap at y = 1.13 to 1.33 um, which the LEF gives as an obstruction over Metal2 tracks 2 to 6. The router reaches A and Z on their own tracks from above the strap. The least width is 4.22 um, which rounds up to nine sites (4.32 um), one site under the kit's ebufn_2.

## mux2_2

| Device | Gate | Drain | Source | W (um) | Fingers |
|---|---|---|---|---|---|
| MN0 | S | S_B | VSS | 0.55 | 1 |
| MP0 | S | S_B | VDD | 0.84 | 1 |
| MN1 | A0 | N1 | VSS | 0.64 | 1 |
| MN2 | S_B | X_B | N1 | 0.64 | 1 |
| MP1 | A0 | P1 | VDD | 0.96 | 1 |
| MP2 | S | X_B | P1 | 0.96 | 1 |
| MN3 | A1 | N2 | VSS | 0.64 | 1 |
| MN4 | S | X_B | N2 | 0.64 | 1 |
| MP3 | A1 | P2 | VDD | 0.96 | 1 |
| MP4 | S_B | X_B | P2 | 0.96 | 1 |
| MN5, MN6 | X_B | X | VSS | 0.74 | 2 |
| MP5, MP6 | X_B | X | VDD | 1.12 | 2 |

The output stage has the kit's drive, two fingers of 0.74 um NMOS and 1.12 um PMOS, 1.48 and 2.24 um in all. mux2_1 takes A0 and A1 on the diffusion of its transmission gates, so a driver of A0 charges node M and the gate of the first buffer inverter through them, 8.25 fF at the typical corner. mux2_2 buffers its data inputs instead. Each data input drives a clocked inverter onto X_B. This is an inverter followed by a transmission gate, with the node between them kept apart in the NMOS and in the PMOS, so that each half is a series pair. The data device sits next to the rail and the select device next to X_B. X_B is the inverted mux, so the output stage is a single inverter. The stacks have the sizes of mux2_1's transmission gates, 0.64 um and 0.96 um, and the select inverter keeps mux2_1's 0.55 um and 0.84 um. A0 then carries 2.55 fF at the typical corner, against 2.77 fF on the kit's mux2_2. Joining the middle nodes would need a Metal1 strap between the rows in each stack, and in the A0 stack the S_B strap runs across that column.

One diffusion runs the width of the cell, from the S_B column of the select inverter through a shared rail column, the A0 stack, the X_B column and the A1 stack to a second rail column and the two output fingers on either side of X. The two select devices of one clocked inverter take opposite selects, so the select gates are split between the rows. S_B runs in poly from the left NMOS select gate across the X_B column to the right PMOS select gate, and S crosses it in Metal1 from a pad on the left PMOS select gate to a pad on the right NMOS select gate. The right PMOS select gate stands left of its NMOS gate, so that the pad has room beside it. S reaches the left PMOS select gate by a poly strap over the PMOS of the A0 stack, and S_B comes from the select inverter in a Metal1 strap under the S and A0 pads. X_B climbs its column in Metal2 and runs over the NMOS to the pad of the output gates, at y = 0.665 to 0.955 um, which the LEF gives as an obstruction over Metal2 tracks 4 to 8. The router reaches A1 on track 7 from above it. The least width is 5.21 um, which rounds up to eleven sites (5.28 um), the width of the kit's mux2_2.

## mux4_1

| Device | Gate | Drain | Source | W (um) | Fingers |
|---|---|---|---|---|---|
| MN0, MN5 | S0, S1 | S0_B, S1_B | VSS | 0.55 | 1 |
| MP0, MP5 | S0, S1 | S0_B, S1_B | VDD | 0.84 | 1 |
| MN1, MN3 | S0_B | M0, M1 | A0, A2 | 0.55 | 1 |
| MP1, MP3 | S0 | M0, M1 | A0, A2 | 0.84 | 1 |
| MN2, MN4 | S0 | M0, M1 | A1, A3 | 0.55 | 1 |
| MP2, MP4 | S0_B | M0, M1 | A1, A3 | 0.84 | 1 |
| MN6 | S1_B | M | M0 | 0.55 | 1 |
| MP6 | S1 | M | M0 | 0.84 | 1 |
| MN7 | S1 | M | M1 | 0.55 | 1 |
| MP7 | S1_B | M | M1 | 0.84 | 1 |
| MN8 | M | X_B | VSS | 0.55 | 1 |
| MP8 | M | X_B | VDD | 0.84 | 1 |
| MN9 | X_B | X | VSS | 0.74 | 1 |
| MP9 | X_B | X | VDD | 0.96 | 1 |

The cell is a tree of transmission gates in the manner of mux2_1. S0 picks A0 or A1 onto M0 and A2 or A3 onto M1, S1 picks M0 or M1 onto M, and two inverters drive X from M. Each select has its own inverter. The pass gates are 0.55 um NMOS and 0.84 um PMOS, narrower than mux2_1's 0.64 and 0.96 um, because a data input charges the channels of the two pass gates on its path and the diffusion of the gates beside them. In a schematic simulation at the comparison point, the wider gates loaded A0 with 1.2 fF more and shortened its delay by about 3 ps. The first buffer inverter also loads M, and it has the same widths as the pass gates. The output inverter is mux2_1's, 0.74 um NMOS and 0.96 um PMOS. The kit's has a 1.12 um PMOS, but the M and X_B gate pads sit one above the other between the rows next to the output gate, and that leaves about 1.7 um for the NMOS and PMOS widths together. The compactor refuses 0.74 and 1.12 um there with a positive cycle.

The data inputs are not buffered. The Liberty capacitance of a data input, the mean over its arcs, is that of a selected input, about four times the kit's. A deselected input drives only the diffusion of its off pass gates, 1.7 to 2.1 fF in the sign-off's `arcs` check. The tree is, however, about 60 ps faster from a data input than the kit's mux4_1, which buffers each data input with a clocked inverter. A sable8t inv_1 driving 12 fF instead of 3 fF is about 28 ps slower at the comparison slew, so a path through an inv_1 and this cell is still shorter than the same path through the kit's cell. Inverters on the four data inputs would add eight devices and a stage of delay, and by the widths of the inverters drawn here they would take about 2 um, past the 21 sites of the area goal. The select inputs load less than the kit's. A0 and A1 load about 0.8 fF more than A2 and A3 because M0 crosses most of the cell in Metal2.

| Figure (typical corner, slew 0.0966 ns, load 0.0234 pF) | sable8t_mux4_1 | sg13g2_mux4_1 |
|---|---|---|
| A0, A1, A2, A3 capacitance (fF) | 12.02, 11.97, 11.21, 11.06 | 2.78, 2.76, 2.78, 2.84 |
| S0, S1 capacitance (fF) | 5.12, 4.08 | 8.25, 5.02 |
| A0 to X rise, fall (ps) | 218.2, 190.5 | 250.3, 271.5 |
| A3 to X rise, fall (ps) | 215.6, 182.8 | 254.6, 283.0 |
| S0 to X rise, fall, slowest side state (ps) | 257.5, 234.9 | 294.0, 315.2 |
| S1 to X rise, fall, slowest side state (ps) | 223.7, 195.5 | 206.9, 220.7 |
| Area (um2) | 30.643 | 38.102 |

From the left, the cell holds the A0 and A1 pass gates, the S0 inverter, the A2 and A3 pass gates, the S1 inverter, the M0 and M1 pass gates and the buffer. Each pair of pass gates is mux2_1's, with its data inputs crossing in Metal1 and its output taken up in Metal2. The first pair is mirrored, so that its S0 column faces the S0 inverter and A0 runs down the left side of the cell. The S0 inverter sits between the two pairs it drives. One poly strap under the band joins its gate to both S0 columns, and one Metal1 strap between the rows takes S0_B to both S0_B pads. M0 reaches the last pair in Metal2 above the PMOS row, M1 below the NMOS row, and M reaches the buffer between the rows. The least width is 9.075 um, which rounds up to 19 sites (9.12 um), two sites under the kit's mux4_1.

| Pin | Metal2 track | Metal1 row |
|---|---|---|
| A0 | 0 | 2 |
| A1 | 2 | 3 |
| S0 | 4 | 3 |
| A3 | 7 | 3 |
| A2 | 9 | 4 |
| S1 | 10 | 3 |
| X | 18 | 3 |

## Results

The table gives each cell against the kit's at the point that `doc/compare.md` uses (input slew 0.0966 ns, load 0.0234 pF), as the ratio sable8t / kit. The figures come from `make compare` on the Liberty committed with these cells, and `doc/compare.md` holds the full rows.

| Cell | Kit cell | Corner | Area | Delay | Slew | Input cap | Energy |
|---|---|---|---|---|---|---|---|
| `sable8t_inv_4` | `sg13g2_inv_4` | typical | 0.889 | 1.13 | 0.98 | 1.04 | 0.967 |
| `sable8t_inv_4` | `sg13g2_inv_4` | slow | 0.889 | 1.06 | 0.875 | 1.07 | 1.01 |
| `sable8t_buf_2` | `sg13g2_buf_2` | typical | 0.889 | 0.985 | 0.973 | 0.887 | 0.89 |
| `sable8t_buf_2` | `sg13g2_buf_2` | slow | 0.889 | 0.988 | 0.999 | 0.914 | 0.912 |
| `sable8t_ebufn_2` | `sg13g2_ebufn_2` | typical | 0.8 | 1.11 | 1.25 | 1.11 | 1.32 |
| `sable8t_ebufn_2` | `sg13g2_ebufn_2` | slow | 0.8 | 1.13 | 1.26 | 1.15 | 1.87 |
| `sable8t_mux2_2` | `sg13g2_mux2_2` | typical | 0.889 | 0.939 | 0.933 | 0.919 | 0.873 |
| `sable8t_mux2_2` | `sg13g2_mux2_2` | slow | 0.889 | 0.976 | 0.949 | 0.944 | 0.933 |
| `sable8t_mux4_1` | `sg13g2_mux4_1` | typical | 0.804 | 0.783 | 0.929 | 4.32 | 0.329 |
| `sable8t_mux4_1` | `sg13g2_mux4_1` | slow | 0.804 | 0.779 | 0.938 | 4.7 | 0.337 |

inv_4 and buf_2 are within 13 % of the kit in delay and slew. ebufn_2 has the kit's load slope, but its delay at this point is about 16 ps longer and its output slew about 20 ps slower at the typical corner. Its switching energy is 1.32 times the kit's at the typical corner and 1.87 times at the slow one. From the typical to the slow corner sable8t's figure falls from 23.8 to 19.3 fJ, a ratio of 0.81, which is (1.08 / 1.20)² and what every other cell of both libraries shows within 0.06 in `doc/compare.md`. The kit's ebufn_2 falls from 18.1 to 10.3 fJ, a ratio of 0.57, so the difference at the slow corner lies in the kit's figure. Its cause has not been looked into.

mux2_2 is a little faster than the kit's cell and loads its inputs a little less. mux4_1 is about 22 % faster from A0 and about 4.5 times the kit's load on a selected data input, as the mux4_1 section explains. Its energy is a third of the kit's. The Liberty energy counts only what the cell draws from its own supply (see `doc/characterisation.md`). The charge that a data input puts onto the nodes of the tree is drawn by the driver of that input, while the kit's cell buffers its data inputs from its own supply, so the two figures do not count the same charge.
