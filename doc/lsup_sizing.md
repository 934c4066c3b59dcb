# LSUP_X1 sizing

LSUP_X1 is the contention-reduced cross-coupled core, drawn in 19 sites (9.12 um by 5.04 um, 45.96 um2). An sg13_lv inverter in a VDD12 island makes AN, the sg13_hv pull-downs MN1 (gate A) and MN2 (gate AN) pull XB and X down, and each pull-up branch holds a cross-coupled load in series with a PMOS gated by its own side's input, so the load that fights a pull-down during a flip sees only VDD33 less VDD12 on its gate. The output inverter reads XB.

| device | role | W (um) | L (um) |
|---|---|---|---|
| MN0 | input inverter NMOS (sg13_lv, above the VDD12 island) | 0.6 | 0.13 |
| MP0 | input inverter PMOS (sg13_lv, in the VDD12 island) | 0.3 | 0.13 |
| MN1 | pull-down of XB, gate A | 1.8 | 0.45 |
| MN2 | pull-down of X, gate AN | 1.9 | 0.45 |
| MP2, MP1 | XB branch: MP2 (gate A) at VDD33 in series with the load MP1 (gate X) | 0.4 | 0.4 |
| MP3, MP4 | X branch: the load MP3 (gate XB) at VDD33 in series with MP4 (gate AN) | 0.3 | 0.4 |
| MN5, MP5 | output inverter | 0.5, 0.6 | 0.45, 0.4 |

The extracted cell, driven by sg13g2_inv_1 on VDD12 into 10 fF, gives these figures (the study on the drawn cell below, commit 1532619):

| figure | typ | slow | cold | skew | limit |
|---|---|---|---|---|---|
| delay, rise / fall (ns) | 0.381 / 0.610 | 0.824 / 1.074 | 0.801 / 0.817 | 0.718 / 0.643 | 0.5 at typ, 1.2 at slow, cold and skew |
| MN1 at half width, greater delay (ns) | | 2.339 | 5.580 | 6.425 | above 1.2 at one corner or more |
| VDD33 energy per transition (fJ) | 164.2 | | | | 200 (goal 120) |
| VDD12 energy of the cell per transition (fJ) | 4.4 | | | | 15 |
| driver energy per transition (fJ) | 6.9 | | | | |

- The slow, cold and skew row holds with 10 % to spare, and the half-width fault fails it at all three corners.
- The typical row is missed by 0.11 ns on the falling output. That edge runs through four stages (AN, X, XB, Y), and XB rises through MP2 and MP1 in series.
- The VDD33 energy meets its limit and misses the 120 fJ goal. The 10 fF load's own C V^2/2 is 54 fJ of it. The kit's sg13g2_LevelUp takes 390.9 fJ in the same bench, from its schematic netlist (the energy report).
- The cell's VDD12 energy and the driver's add up to 11.3 fJ, so the VDD12 row holds whether the driver is counted or not.

## Why this core in 19 sites

The VDD12 island sets the footprint. It must keep NW.b1 (1.8 um) from every VDD33 NWell: the strip along the top rail, the band-height stubs at both side edges, the neighbours' 0.44 um overhang, and the deep parts of the strip that enclose each PMOS by NW.c1 (0.62 um). It must also keep NW.b1 from the island of an LSUP_X1 in the row flipped across VSS, which the abutment check takes as another net, so its bottom sits at 0.9 um. A thin PMOS of 0.3 um then tops the island at 1.82 um, and every PMOS of the core must stand 1.06 um or more to the side of the island, since a 0.3 um PMOS against the 0.155 um band pSD margin brings its well down to 3.565 um.

- The plain core needs three PMOS in the top row and fits 16 sites (38.7 um2). We drew it so on commit f1ad5a6, with 1.25 um pull-downs and 0.3 um by 0.4 um loads, which is all that 16 sites hold. It does not flip in time. The flip bench of commit 9971021 on its extracted netlist gave 0.904 ns at typ, 3.483 ns at slow, 12.918 ns at cold, and no flip within 20 ns at skew, and the energy bench on commit f1ad5a6 gave 271.3 fJ from VDD33 at typ. The schematic study below finds the same: with pull-downs that the row can hold, the plain core keeps at most 12 % margin, at 167.5 fJ.
- The contention-reduced core needs five PMOS in the top row. With the output PMOS and the XB branch on one side of the island and the X branch on the other, it takes 19 sites.

To reproduce the plain core's figures, check out commit f1ad5a6, run `make gds` and `signoff extract signoff/nuxio.toml LSUP_X1`, then run `python3 -m nuxio.flip LSUP_X1 --corner CORNER --netlist LSUP_X1.spice sg13g2_inv_1.spice` from commit 9971021 or later on that netlist.

## Schematic study

nuxio/sizing.py swept 144 points of the contention-reduced core and 36 of the plain core on the schematic netlist, over pull-down width, load width and length, series width, the lv inverter and the output inverter. Each point ran the energy bench at typ, the flip bench at typ, slow, cold and skew, and the flip bench with MN1 and then MN2 at half width at slow, cold and skew. The tables are in "LSUP_X1 sizing on the schematic netlist" (`python3 -m nuxio.sizing`, commit df929f1).

- No point keeps 25 % margin on the typical row. The study's own choice, R131, keeps 20 %, with 1.9 um pull-downs, 0.5 um loads and series devices, an lv inverter of 0.55 um and 1.1 um on two fingers, and an output inverter of 1.0 um and 0.5 um. It flips in 0.39 ns at typ and takes 153.4 fJ.
- Two fingers on the lv inverter shorten the worst typical edge from 0.43 ns to 0.39 ns (R128 against R131), because AN rises sooner.
- These netlists hold no wiring. The drawn cell's XB and X run the width of the cell, and its extracted netlist adds 6.9 fF of wiring, so each edge is slower there.

The schematic study's choice does not fit the drawn cell. A thin PMOS of 1.1 um needs either an island 0.25 um taller, which moves every PMOS further out, or three more 0.3 um fingers, each 0.51 um wider. Loads of 0.5 um bring the strip down to 3.365 um, so the X branch would move 0.48 um further from the island. Both cost sites, and the cell is already past the 40 um2 row.

## Study on the drawn cell

nuxio/drawn_sizing.py draws LSUP_X1 by its own layout script at each point of a fixed grid (MN1 at 1.6, 1.8 and 2.0 um, MN2 at 1.5 and 1.9 um, the XB branch at 0.3, 0.4 and 0.5 um, MN5 at 0.5 and 0.8 um, MN0 at 0.3 and 0.6 um, 72 points), extracts it with `signoff extract`, and runs the energy bench at typ, the flip bench at the four corners, and the flip bench with MN1 drawn at half width at slow, cold and skew. The table is in "LSUP_X1 sizing on the drawn cell" (`python3 -m nuxio.drawn_sizing --workers 4`, commit 1532619).

The rule of the choice is the least VDD33 energy among the points whose worst flip at slow, cold and skew stays 10 % below 1.2 ns, and whose half-width fault fails that row. The margin keeps the verdict from turning on a small change of the drawing, such as a moved pin. The chosen point is the committed cell.

- The 16 points that meet the rule take 164 fJ to 195 fJ. The committed cell is the least of them.
- A narrower XB branch saves energy and slows the falling output. At 0.3 um, with MN0 at 0.6 um and MN5 at 0.5 um, the cell draws 160 fJ to 162 fJ, but its worst flip at slow, cold and skew comes within 0.3 % of the limit or past it.
- No point meets the typical row. The fastest takes 0.528 ns, with MN1 at 1.6 um, the XB branch at 0.5 um and MN5 at 0.8 um, and it misses the slow, cold and skew row.
- The half-width fault is caught at all three corners by every point of the grid.
