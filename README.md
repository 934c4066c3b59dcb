# Nuxio

Nuxio is a library of thick-oxide row cells for IHP SG13G2, for the control side of a card interface that signals at either 1.2 V or 3.3 V. It holds level-up and level-down shifters, enable and isolation cells, and the core cells that OpenROAD needs to place and route a block of them. Every device that can see a 3.3 V net is an sg13_hv transistor.

Every cell is drawn by its own Python script over klayout.db from one rule table, which is transcribed from the kit's DRC deck. No PCell is used and no kit cell is copied.

## Cells

| cell | function | supplies | sites | area | state |
|---|---|---|---|---|---|
| INV_X1 | Y = !A | VDD33, VSS | 3 | 7.26 um2 | drawn, LEF, Liberty, Verilog, datasheet |
| LSUP_X1 | Y = A, from 1.2 V to 3.3 V | VDD12, VDD33, VSS | 19 | 45.96 um2 | drawn, LEF, Liberty (is_level_shifter), Verilog, datasheet; misses the typical delay and the area rows |
| LSDN_X1 | Y = A, from 3.3 V or 1.2 V signalling (SEL33 high or low) to 1.2 V | VDD12, VDD33, VSS | 40 | 96.77 um2 | drawn, LEF, Liberty of the 3.3 V mode (is_level_shifter), Verilog, datasheet; misses the area row |
| ISOLO_X1 | Y = A & !ISO, held low while ISO is high | VDD33, VSS | 8 | 19.35 um2 | drawn, LEF, Liberty (is_isolation_cell), Verilog, datasheet |
| TAP | well and substrate ties | VDD33, VSS | 2 | 4.84 um2 | drawn, LEF, Liberty, Verilog, datasheet |
| FILL1, FILL2, FILL4 | filler | VDD33, VSS | 1, 2, 4 | 2.42 to 9.68 um2 | drawn, LEF (CLASS CORE SPACER), Liberty, Verilog, datasheet |

The areas are the figures of `signoff run signoff/nuxio.toml` on commit cacf5e5, for LSUP_X1 on commit 1532619, for LSDN_X1 on commit 7debaa5 and for ISOLO_X1 on commit 295e5ff.

The other cells of the library (LSUP_X4, LSUPEN_X1, ISOHI_X1, INV_X4, BUF_X2, NAND2_X1, TIEHI, TIELO) are not drawn yet and stand in signoff/pending.

## Row template

| item | value |
|---|---|
| site | NxSite33, 0.48 um by 5.04 um, SYMMETRY Y |
| rails | VSS at y = 0 and VDD33 at y = 5.04 on Metal1, 0.44 um wide |
| tracks | Metal1 horizontal at y = 0.42 k, Metal2 vertical at x = 0.24 + 0.48 k |
| NWell | VDD33 band from y = 2.90 um to 0.35 um past the top edge and 0.44 um past both side edges, so abutted bands merge |
| ThickGateOx | every cell, 0.19 um past both side edges, so FILL1 alone meets TGO.f (0.86 um) |
| taps | cells are tapless; TAP holds an ntap1 under VDD33 and a ptap1 under VSS, at most 34.56 um apart |

Shapes keep these distances from the cell's edges, so any two cells abut cleanly side by side, across a flipped row and diagonally, and a row end stays clean:

| shape | distance | reason |
|---|---|---|
| P+ Activ in the NWell band | at least 0.18 um from a side edge | NW.c1 less the NWell overhang |
| pSD in the NWell band | on a side edge, or at least 0.31 um from it | pSD.c puts it on the edge for a P+ Activ at 0.18 um, and pSD.b holds across the abutment |
| pSD in the NWell band | at least 0.155 um below the top edge | half of pSD.b, so the row flipped above keeps pSD.b |
| N+ Activ in PWell | at least 0.105 um from a side edge | half of Act.b |
| N+ well tie | at least 0.18 um from a side edge | NW.e1 less the NWell overhang |
| pSD in PWell | at least 0.18 um from a side edge | pSD.d against a neighbour's N+ Activ |
| GatPoly | at least 0.09 um from a side edge | half of Gat.b |
| gate | at least 0.34 um from the top and bottom edges | TGO.c at a row end |
| tie Activ | at least 0.27 um from the top and bottom edges | TGO.a at a row end |

rules/sg13g2.toml gives each template distance with its derivation, and the drawing primitives refuse a shape that comes closer. The band pSD limit costs INV_X1 some PMOS width (0.96 um), because the PMOS gate must keep pSD.i1 (0.4 um) inside its pSD.

### VDD12 island

A cell that holds devices on VDD12 in a VDD12 NWell draws the island with the primitives of nuxio/draw.py. `Cell.island` draws the island of LSUP_X1, which holds a thin inverter. LSDN_X1 also holds sg13_hv PMOS on VDD12, so it builds its island from the parts that `Cell.island` is made of: `Cell.island_well` checks and draws the VDD12 NWell, of one box or several, and `Cell.thin_opening` checks and opens the ThickGateOx over the thin devices.

| item | value |
|---|---|
| island | a VDD12 NWell with its own ntap1 and the thin PMOS, its bottom 0.9 um above the VSS edge (half of NW.b1), so the island of the row flipped across VSS, which the abutment check takes as another net, keeps NW.b1 |
| thin NMOS | above the island, NW.d clear of it, on the thin PMOS's gate |
| oxide opening | TGO.b around the thin Activ and TGO.d around the thin gates, with at least TGO.f of ThickGateOx left below it at the VSS edge, so no opening meets another across the row boundary |
| VDD33 NWell | a strip along the top rail from 4.69 um, band-height stubs at both side edges that hold a neighbour's 0.44 um overhang, and the deeper parts that enclose each PMOS by NW.c1; every part keeps NW.b1 from the island, measured corner to corner as the kit's deck does |
| VDD12 pin | a vertical Metal2 pin from a Via1 on the island's tie to a Via2 and a Metal3 landing on track 6 |

The primitives refuse an island within NW.b1 of any VDD33 NWell they are given or of either row edge's limit above, a tie below Act.d, an opening that leaves less than TGO.f of oxide at either row edge, an opening nearer a side edge than TGO.f less the template's oxide overhang (0.67 um), and thick Activ within TGO.a of the opening.

The row's TAP ties the VDD33 NWell of every cell. signoff's extraction takes a tapless well's net from the bodies of the transistors in it, which works only where every body of that model lies on one supply. In LSDN_X1 the sg13_hv_pmos bodies lie on VDD33 and on VDD12, so its VDD33 well carries a VDD33 text on NWell.pin (31/2), drawn by `Cell.well_label`, which Magic reads as a label of that well.

## LEF abstracts

nuxio/lef.py writes each cell's LEF from its GDS and CDL. Every signal pin carries the antenna areas that its pin shapes reach in the drawn layout, through Metal1, Cont and GatPoly (and Via1 to Metal3 where a cell routes a signal higher). An input gets ANTENNAGATEAREA, the GatPoly over Activ it reaches, thin and thick gates alike under ANTENNAMODEL OXIDE1, because that is the only oxide model of the kit's tech LEF. An output gets ANTENNADIFFAREA, the Activ outside the gates it reaches. An input that reaches no gate or an output that reaches no diffusion fails the cell.

| cell | pin | LEF figure | from the schematic or the extracted devices |
|---|---|---|---|
| INV_X1 | A | ANTENNAGATEAREA 0.834 um2 | 1.0 x 0.45 + 0.96 x 0.40 |
| INV_X1 | Y | ANTENNADIFFAREA 0.6664 um2 | AD of both devices, 0.34 + 0.3264 |
| LSUP_X1 | A | ANTENNAGATEAREA 1.087 um2 | 0.6 x 0.13 + 0.3 x 0.13 + 1.8 x 0.45 + 0.4 x 0.40 |
| LSUP_X1 | Y | ANTENNADIFFAREA 0.374 um2 | 0.17 + 0.204 |
| ISOLO_X1 | A | ANTENNAGATEAREA 0.609 um2 | 0.5 x 0.45 + 0.96 x 0.40 |
| ISOLO_X1 | ISO | ANTENNAGATEAREA 1.218 um2 | 2 x (0.5 x 0.45 + 0.96 x 0.40) |
| ISOLO_X1 | Y | ANTENNADIFFAREA 0.5164 um2 | AD of MP3 and the diffusion that MN2 and MN3 share, 0.3264 + 0.19 |
| LSDN_X1 | A | ANTENNAGATEAREA 2.84 um2 | 0.8 x 0.40 + 0.8 x 0.45 + 0.8 x 0.45 + 6 x 0.75 x 0.40 |
| LSDN_X1 | SEL33 | ANTENNAGATEAREA 2.64 um2 | 0.3 x 0.40 + 0.8 x 0.45 + 0.8 x 0.45 + 6 x 0.75 x 0.40 |
| LSDN_X1 | Y | ANTENNADIFFAREA 0.6324 um2 | 0.3808 + 0.2516 |

The figures are those of the LEF writer on commit 9b3c26e, for LSDN_X1 on commit 7debaa5 and for ISOLO_X1 on commit 295e5ff. Only VDD33 and VSS, the rails on the cell's edges, have SHAPE ABUTMENT. The VDD12 pins of LSUP_X1 and LSDN_X1 lie inside the cells and have none.

## Characterisation

nuxio/characterize.py runs ngspice, one thread per run, on the netlist that `signoff extract` writes, with the kit's models of the corner. It writes views/lib/nuxio_typ.lib (mos_tt, 3.30 V, 25 C) and views/lib/nuxio_slow.lib (mos_ss, 3.00 V, 125 C), with one voltage_map for each of VDD33, VDD12 and VSS.

| item | value |
|---|---|
| input slew (20 to 80 %) | 0.02, 0.08, 0.25, 0.6, 1.5 ns, plus each midpoint where the table bends |
| load, X1 | 1, 4, 10, 25, 60 fF, plus each midpoint where the table bends (X4 cells four times these) |
| delay | input's 50 % to output's 50 %, each in its own domain |
| transition | 20 to 80 % of the output's domain |
| input ramp | a straight ramp |
| slowest side state | each delay is that of the side state that gives the longest delay |
| internal energy | energy from each supply pin, less its leakage over the window, and less C V^2 of the load on the rising output from the output's own supply |
| leakage | per input state and supply pin |

A midpoint is added to an axis where straight interpolation between its neighbours misses the simulated delay or transition by more than 2 % and 1 ps. Each output must settle within 2 % of its rail before the next input edge, or the run fails. nuxio/verilog.py writes each Verilog model with a specify block read from the typical Liberty at 0.25 ns and the plan's load.

An input with a `*.PINSTATE` entry in the CDL is held at that level in every arc, energy and capacitance run, and gets no arc of its own. Its capacitance comes from a run that ramps it alone at 0.25 ns with the plan's load, once for each state of the other inputs, and the greatest is kept. Leakage is still given for every input state. Each arc and its internal power carry the held state as `when`, and the arc also as `sdf_cond`, so a tool that simulates the arc again holds the input as well. The Verilog writer makes such an arc a conditional path.

LSDN_X1 is the one cell with such an input. Its Liberty describes the 3.3 V mode, with SEL33 held high and A related to VDD33. The 1.2 V mode is timed by the receiver bench and given in its datasheet. The Verilog model has no path delay while SEL33 is low.

Each table names a template of its own size (delay_9x9, energy_6x5), which holds the indices of the first table of that size, because ABC's Liberty reader aborts on a table whose indices are longer than its template's. The cells carry the attributes that a power-aware flow reads:

| attribute | where | value |
|---|---|---|
| input_signal_level | every input of the VDD12 domain | VDD12 |
| power_down_function | every output | every supply of the cell and its ground, such as "(!VDD12 + !VDD33 + VSS)" for LSUP_X1, which makes no promise with the core off |
| dont_use | level shifters, isolation cells, TAP and the fillers | true, so that ABC and the resizer never take LSUP_X1 for a buffer or ISOLO_X1 for a gate; a block instantiates them by name |
| is_level_shifter, level_shifter_type, level_shifter_data_pin | level shifters | LH for LSUP_X1 and HL for LSDN_X1, each with A as its data pin |
| is_isolation_cell, isolation_cell_enable_pin, isolation_cell_data_pin | every cell with a `*.PINENABLE` input | ISO of ISOLO_X1 is the enable pin and A the data pin |
| level_shifter_enable_pin | a level shifter with a `*.PINENABLE` input, such as LSUPEN_X1 | true on the enable pin, which is also the isolation enable pin |
| when, sdf_cond | every arc of a cell with a `*.PINSTATE` input | "SEL33" and "SEL33 == 1'b1" for A to Y of LSDN_X1 |

A run for some cells (`python3 -m nuxio.characterize --corner typ INV_X1`) replaces those cells in build/lib/nuxio_typ.lib and keeps every other cell of the file, which its header names. A library file that the characteriser cannot read, or one of another corner, stops the run and is left as it was.

TAP and the fillers have no logic. signoff judges them by the leakage bench (nuxio/leakage.py), which prints the worst-state leakage of every drawn cell. Their extracted netlists hold no device, so that figure is zero for them, and it says only that the cells add no path between the supplies.

## Level-up shifter

LSUP_X1 is the contention-reduced cross-coupled core of the plan: an sg13_lv inverter in the VDD12 island makes AN, sg13_hv pull-downs gated by A and AN, and in each pull-up branch a cross-coupled load in series with a PMOS gated by that side's input. Its sizes come from a study on the drawn and extracted cell, which is written up, with the schematic study and the reasons for 19 sites, in the note LSUP_X1 sizing (doc/lsup_sizing.md) (`make sizing` and `make sizing-drawn` run the two studies). Its layout script takes device widths (`python3 cells/LSUP_X1/layout.py OUT.gds --width MN1=1.6`), and the signoff configuration takes the folders of a study's layouts and schematics as [vars].

Two benches of our own judge it under `signoff run`, both driving A with sg13g2_inv_1 on VDD12 and loading Y with 10 fF:

| bench | command | figures | corners |
|---|---|---|---|
| lsup_x1_timing (flip bench) | `python3 -m nuxio.flip LSUP_X1` | delay_rise_ns, delay_fall_ns, delay_ns (the greater) | typ, slow, cold, skew |
| lsup_x1_energy | `python3 -m nuxio.energy LSUP_X1` | vdd33_fj, vdd12_fj, driver_fj and the kit's cells beside | typ |

The flip bench gives each edge a 20 ns window, because a weak core flips late or never. An output that does not cross 50 % within its window is printed as 20 ns, a lower bound, and said so on stderr, so the row fails without a crash.

## Level-down receiver

LSDN_X1 is drawn in 40 sites with its VDD12 island at the right end. The island holds the 1.2 V stage's series PMOS as one chain, [VDD12] SEL33·A [Z] A·SEL33 [VDD12] and so on for six pairs, with each SEL33 gate on the VDD12 side and the node inside each pair uncontacted. Beside the chain, in an oxide opening, stand the island's ntap1 and the thin output inverter, MP5 in the island and MN7 above it in PWell. MN6 stands right of the island. The core holds the NAND and the inverter as a row cell does, PMOS over an NMOS row that hangs NW.d1 below a neighbour's band, and the NMOS-only stage in a second NMOS row below. Only A, SEL33, Z and VDD12 cross to the island, so HB, H and N0 stay in the core.

| pin | shape | access points (x, y in um) |
|---|---|---|
| A | Metal1 | (5.52, 3.36), (5.52, 3.78) |
| SEL33 | Metal1 | (6.0, 2.94), (6.48, 2.94) |
| Y | Metal1 | (15.60, 1.68), (15.60, 2.10) |
| VDD12 | Metal2 on x = 8.4, Metal3 landing on track 6 | |

- The stack is 0.75 um wide, the widest the island holds. Its NWell runs from 0.9 um (half of NW.b1 above the VSS edge) to 2.89 um (NW.b1 below the band of the row flipped about VDD33), and the thick PMOS keeps NW.c1 inside it. The schematic's stack was sized at four pairs of 1.2 um. At 0.75 um four pairs gave 0.809 ns at cold in the 1.2 V mode on the extracted cell, against the 0.8 ns row, so the stack has six pairs (4.5 um in all), and MN6 went from 1.0 um to 0.8 um to keep the 1.2 V threshold near mid-rail.
- The area row (45 um2, 18 sites) is out of reach. The island is 11.6 um wide and keeps NW.b1 from the core's PMOS wells on one side and from the band stub at the side edge on the other, which takes 13.825 um from its left edge to the cell's right edge. The core needs 5.375 um beside it.
- Z passes under Y's Metal1 in poly. MP5's gate poly runs from a contact at the end of the Z lane to MN7's gate and on to a second contact, from which Metal1 reaches MN6's drain.
- H reaches MP2's drain through a poly jumper right of the NAND, under the SEL33, A and HB lanes.

`signoff run` on commit f2e207f gives LSDN_X1.wiring_fF = 15.19 fF, of which 3.42 fF lies on Z and 2.40 fF on HB in the extracted netlist.

## Clamp-low isolation cell

ISOLO_X1 is two NOR stages on VDD33, AN = !(A | ISO) and Y = !(AN | ISO), in which each pull-up pair is in series with a PMOS gated by ISO. ISO high holds Y low and cuts A's stack.

The four PMOS stand in one chain, AN | A, ISO | VDD33 | ISO, AN | Y, with the series nodes N0 and N1 uncontacted. The four NMOS stand in a chain of the same gate order, VSS | A | AN | ISO | VSS | ISO | Y | AN | VSS, so the A and ISO gates run straight up to their PMOS and only AN jogs. With their side margins the PMOS chain needs 3.52 um and the NMOS chain 3.83 um, so no cell of these devices is narrower than 8 sites. The PMOS keep the schematic's 0.96 um, which is the most the band holds, as in INV_X1.

| pin | Metal1 track | access points |
|---|---|---|
| A | 4 | 2, on columns 0 and 1 |
| ISO | 4 | 2, on columns 3 and 4 |
| Y | 3 to 10 | 9, on column 7 and on column 6 at track 3 |

## Schematics

Each cell's CDL is read by nuxio/cdl.py, for the LEF writer, the characteriser, the Verilog writer and the overstress check alike. It reads the header entries (`*.PININFO`, `*.PINDOMAIN`, `*.PINMAX`, `*.PINSTATE`, `*.PINENABLE`, `*.FUNCTION`) and the device lines of the subcircuit, with `+` lines joined to the line above. A device is an M line or an X line of sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos or sg13_hv_pmos, an X line of a kit resistor (rsil, rppd, rhigh) or capacitor (cap_cmim, cap_rfcmim), or an R or C line. The reader refuses a file, naming it and the line, for any of these:

- a transistor with other than four terminals before its model, or an unknown model
- a word among the parameters that is not NAME=VALUE, or a parameter given twice
- a transistor without w or l
- a size whose unit is not a SPICE scale (t, g, meg, k, m, u, n, p, f, a) or that is zero or below
- an m or ng that is not a whole number of 1 or more
- a device given twice, a control line inside the subcircuit, or a subcircuit without .ENDS

Note that a number must end in its scale. SPICE itself would read w=1.0q as 1.0 m and drop the letter, so such a size is refused rather than passed on. The overstress check reads the extracted netlist with the same device reader.

## Overstress check

nuxio/overstress.py proves, on a cell's CDL and on its extracted netlist, that every device touching a 3.3 V net at any terminal is sg13_hv. Each port's highest voltage is the `*.PINMAX` entry of the CDL, kept apart from its domain. Every other net gets its highest voltage by propagation to a fixed point: a PMOS channel or a resistor passes the higher side's voltage, an NMOS channel at most the lower of the other side's and its gate's. A net above the highest VDD12 of the corners (1.32 V) is a 3.3 V net. A port without a value, a net left without one, an unknown device and an unparsed line fail the check.

    python3 -m nuxio.overstress INV_X1 LSUP_X1

It runs in `make test` on every drawn cell, and in `signoff run` as the command of a planted fault.

## Planted faults

Each is a patch under tests/faults/ that `signoff run` applies to a copy of the project, with its build rebuilding only the cell that it touches. The two faults of LSUP_X1 are caught on commit 1532619, and those of LSDN_X1 and ISOLO_X1 on commit 7debaa5.

| fault | patch | caught by |
|---|---|---|
| lsup_half_width | MN1 at 0.9 um of 1.8 um, in the CDL and the layout script | the flip bench's row at slow, cold and skew (2.34, 5.58 and 6.43 ns against 1.2 ns) |
| lsup_lv_device | MN2, whose drain is X, drawn as sg13_lv_nmos in an oxide opening | the overstress check on the CDL and the extracted netlist |
| lsdn_lv_input | MN6, whose gate is A, drawn as sg13_lv_nmos in an oxide opening | the overstress check on the CDL and the extracted netlist ("MN6 sg13_lv_nmos gate A at 3.6 V") |
| isolo_swap | ISOLO_X1's A and ISO exchanged in the CDL and the layout's labels | the core-off row isolo_x1_held, with the output at VDD33 (1 of VDD33 against 0.1) at every corner |

## Set-up

The machine needs the tools of the kit's flow: KLayout with its Python module, Magic, Netgen, ngspice, OpenROAD, OpenSTA, Yosys with yosys-abc, Icarus Verilog, and the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk). On a fresh machine, two commands are needed.

Build the library (GDS, LEF, extracted netlists, Liberty at the typical and slow corners, and Verilog of every drawn cell):

    make

Run the tests (rule table, rule cases against the kit's deck, drawing primitives, placed cells in the kit's deck, CDL reader, LEF writer with OpenROAD's antenna check, characteriser, the Liberty in yosys-abc, Yosys and OpenSTA and the Verilog models in Icarus Verilog, the recipes of Using the views in OpenROAD and OpenSTA, benches, overstress check, sizing studies, datasheets). The bench and overstress tests read the extracted netlists and the block tests read the routed block, so `make test` builds the GDS, extracts it and runs `make block` first:

    make test

`make views` refreshes the committed LEF, Liberty and Verilog in views/ from a build, `make datasheets` writes doc/datasheets and doc/energy.md from the committed Liberty and fresh runs of the energy, flip and leakage benches (and of the receiver bench for LSDN_X1 and the core-off bench for ISOLO_X1), with the layout and delay pictures of nuxio/pictures.py in doc/datasheets/pictures, `make block` places and routes the central block (see Central block), `make rules` transcribes the rule table again, and `make review` runs the short studies of doc/design_review.rst on the extracted INV_X1.

## Energy bench

nuxio/energy.py measures the energy per transition that a cell draws from each of its supplies, and places the kit's sg13g2_inv_1 and sg13g2_LevelUp beside it at the same load. Each cell under test has its own source on every supply pin. Its input is driven by sg13g2_inv_1 on VDD12 or by INV_X1 on VDD33, after the input's domain in the CDL, and the driver's input is an ideal ramp of 100 ps. The load is 10 fF (40 fF on an X4 cell). An input with a `*.PINSTATE` entry is held at that level (SEL33 high for LSDN_X1), and any other input at the first levels that pass the switching input to the output, read from the cell's function in its CDL. One transient per cell holds a rising and a falling output, and each supply's power is integrated over a window of 5 ns around each edge.

`signoff run` calls it as a command bench, one entry per cell, with the cells in the entry's `cell` list extracted into one netlist. Outside signoff it runs on build/extracted (after `signoff extract signoff/nuxio.toml CELL INV_X1 sg13g2_inv_1`):

    python3 -m nuxio.energy INV_X1 --corner typ

| figure | meaning |
|---|---|
| vdd33_rise_fj, vdd33_fall_fj | energy from VDD33 on the rising and the falling output (fJ) |
| vdd33_fj | mean of the two |
| vdd12_rise_fj, vdd12_fall_fj, vdd12_fj | the same from VDD12, for a cell with a VDD12 pin |
| driver_fj | energy from the driver's supply, mean of both edges |
| delay_rise_ns, delay_fall_ns | input 50% to output 50%, each in its own domain |
| input_rise_ns, input_fall_ns | slew at the cell's input, 20 to 80 % of the input's domain, that the delays belong to |
| kit_inv_* | the same figures for sg13g2_inv_1 on VDD12, driven by sg13g2_inv_1 |
| kit_levelup_* | the same figures for sg13g2_LevelUp, driven by sg13g2_inv_1 |

The sg13g2_LevelUp figures come from the kit's schematic netlist of the I/O library, read from the kit at run time, so they hold no wiring capacitance. `signoff extract` cannot extract that cell, because it finds no schematic of it.

## Receiver bench

nuxio/receiver.py judges the level-down receiver LSDN_X1 in its two modes. SEL33 at VDD33 selects the 3.3 V mode and SEL33 at 0 V the 1.2 V mode. Both supplies stand at the corner's values, and Y is of the VDD12 domain in both modes.

| command | figures |
|---|---|
| `python3 -m nuxio.receiver threshold LSDN_X1` | threshold33_v, threshold33_ratio (of VDD33), threshold12_v, threshold12_ratio (of VDD12) |
| `python3 -m nuxio.receiver timing LSDN_X1` | delay33_rise_ns, delay33_fall_ns, delay33_ns (the greater), delay12_rise_ns, delay12_fall_ns, delay12_ns |

The threshold run sweeps A in DC in 1 mV steps, from 0 to VDD33 in the 3.3 V mode and from 0 to VDD12 in the 1.2 V mode, and takes the threshold where Y crosses VDD12/2, interpolated between steps. Y must start within 10 % of VDD12 from VSS and end within 10 % of VDD12 from VDD12, or the run fails with the mode named, because the output then does not follow A. An output that crosses VDD12/2 more than once fails too.

The timing runs use the energy bench's transient deck with 10 fF on Y, one run for each mode. In the 3.3 V mode A is driven by INV_X1 on VDD33, and in the 1.2 V mode by sg13g2_inv_1 on VDD12. Each delay runs from A's 50 % of its mode's supply to Y's 50 % of VDD12, and rise and fall are named by Y's edge. Each edge has a 5 ns window. An output that does not cross within its window is printed as 5 ns, a lower bound, and said so on stderr, so the row fails without a crash, as in the flip bench.

Outside signoff both commands take `--corner`, `--netlist` and `--out`, and read build/extracted by default. For the datasheet writer, `receiver.thresholds()` and `receiver.delays()` return the printed figures by name.

## Core-off bench

nuxio/coreoff.py holds a cell with VDD12 at 0 V and VDD33 at the corner's value, with its PINENABLE input asserted at its rail (VSS for 0, VDD33 for 1), and sweeps every other input over the levels it may see with the core off:

- inputs of the 3.3 V domain from 0 to 3.6 V, and inputs of the 1.2 V domain from 0 to 1.32 V, the greatest VDD33 and VDD12 of any corner
- the first input in 360 steps, and each further input in 31 levels, with one sweep of the first at each combination, so mid-rail is a point of every sweep

The held rail is read from the cell's function with the enable asserted, VSS for 0 and the output domain's supply for 1. A cell without a PINENABLE fails, and so does one with two.

    python3 -m nuxio.coreoff ISOLO_X1 --corner typ

| figure | meaning |
|---|---|
| held_error_ratio | greatest distance of an output from its held rail, as a share of VDD33 |
| held_error_v | the same distance in volts |
| held_at_a_v | voltage of input A at that point, one figure for each swept input |
| static_na | greatest current drawn from VDD33 (nA) |
| static_at_a_v | voltage of input A at that point, one figure for each swept input |

The static current reads in femtoamperes to picoamperes at most corners, so its [[bench]] entry lists static_na under as_printed, because signoff would otherwise take so small a figure in nA for a missing prefix.

### Figures

The figures of both benches at every corner, on the extracted cells, are given in doc/datasheets/LSDN_X1.md and doc/datasheets/ISOLO_X1.md (`make datasheets` on commit 7debaa5). The held output of ISOLO_X1 lies at a leakage floor (0.3 nV at typ), so the point that the bench names as its worst input carries no meaning there.

## Central block

block/central.v is the first block of the library, eight lanes built from the central cells. OpenROAD places and routes it on the committed views, and `signoff run` judges its merged GDS in DRC and LVS (the check routed) and its timing (the row block_slack). The plan's eight-lane control block (block/lanes.v) needs the cells that are not drawn yet, and stands in signoff/pending.

| port | width | domain | meaning |
|---|---|---|---|
| TXD | 8 | 1.2 V | transmit data from the core |
| SEL33 | 1 | 1.2 V | level select, high for 3.3 V signalling |
| ISO | 1 | 3.3 V | isolate, from the always-on 3.3 V domain |
| PAD_IN | 8 | pad level | received pad level |
| TXN | 8 | 3.3 V | TXD inverted and shifted, held low while ISO is high |
| RXD | 8 | 1.2 V | received data to the core |

Each lane shifts TXD[i] up with LSUP_X1, inverts it with INV_X1 and clamps it with ISOLO_X1, so TXN = !TXD & !ISO. PAD_IN[i] goes through LSDN_X1 to RXD[i]. SEL33 is shifted once by LSUP_X1, and two INV_X1 pairs carry it to the LSDN_X1 of lanes 0 to 3 and 4 to 7. The netlist holds 37 instances (9 LSUP_X1, 8 LSDN_X1, 8 ISOLO_X1, 12 INV_X1).

With VDD12 at 0 V, ISO still holds TXN low, but the LSUP_X1 outputs float and the block draws static current from VDD33 well above the 1000 nA of block_coreoff_current.

### Flow

`make block` runs block/flow.tcl in OpenROAD, with its settings written from the rule table by nuxio/block.py, and writes build/block:

1. a core of 120 sites by 10 rows (57.6 um by 50.4 um) in a die of 67.2 um by 60.48 um, with the template's tracks (Metal1 and Metal3 at y = 0.42 k, Metal2 and Metal4 at x = 0.24 + 0.48 k)
2. TAP by tapcell at half the rule table's tap pitch (17.28 um), because tapcell staggers the rows and sets the taps of one row two distances apart
3. the power grid: VDD33 and VSS on the Metal1 rails, VDD12 on a 0.2 um Metal3 rail along track 6 of every row, over the shifters' landings, and Metal4 straps of all three nets, 1.2 um wide at a pitch of 19.2 um, which are the block's supply pins. pdngen runs with -skip_trim, because its trim cuts the VDD12 rails back to the outermost VDD12 strap and leaves a shifter at a row end without VDD12
4. every netlist instance dont_touch, pins on Metal2 and Metal3, global placement at a target density of 0.6 and detailed placement. No step buffers a port or removes a buffer, and no step is timing-driven
5. global and detailed routing of the signals on Metal2 to Metal4, with the router's seed fixed
6. FILL4, FILL2 and FILL1 in every site left empty, with their rails joined to VDD33 and VSS
7. check_antennas, which reads the LEF's antenna areas, the routed database, DEF and netlist, and the parasitics from OpenRCX with the kit platform's rules

The flow stops with an error on any detailed-route violation, any site that no instance covers (block/checks.tcl counts them row by row, after check_placement), and any instance that check_power_grid finds off VDD33, VDD12 or VSS. The antenna count is printed, not judged. block/merge_gds.py then reads the routed DEF in KLayout with the kit's layer map and our cells' GDS over the LEF macros, and nuxio/blocknetlist.py holds the routed netlist to block/central.v, so that an instance dropped, added or reconnected by the flow stops `make block`. Taps, fillers and the supply ports aside, the two netlists must be equal.

tests/test_block.py runs patched copies of the flow: one FILL1 removed must stop it with one empty site, pdngen without -skip_trim and a shifter held at the start of a row must stop it in check_power_grid, and the same shifter with -skip_trim must pass. It also simulates block/central.v and the routed netlist in Icarus Verilog with the committed cell models (tests/cases/block/central_tb.v), over every TXD pattern with PAD_IN equal to it and to its complement, at both levels of ISO and SEL33 (2,048 vectors). A copy whose clamp tx_iso3 is fed before its inverter fails on the 1,024 vectors with ISO low.

In `make block` on commit 4f324a5, tapcell placed 18 TAP and filler placement 168 fillers (223 instances in all). The 37 cells take 1,422 um2 of the 2,903 um2 core (49 %). The detailed router ended with no violation, check_antennas found none, and OpenROAD's steps took about 4 s. The routed DEF is the same with 1, 2 and 8 threads. `signoff run` passed the check routed on commit cb0964a: the kit's DRC deck found nothing in the merged GDS, and LVS matched its 370 devices.

### Timing

nuxio/blocktiming.py times the routed block. `signoff run` calls it as the bench block_timing at typ and slow, the corners of the block_slack row. OpenSTA reads our Liberty and the kit's standard-cell Liberty of the same corner (sg13g2_stdcell_typ_1p20V_25C at typ, sg13g2_stdcell_slow_1p08V_125C at slow), the routed netlist and SPEF in build/block, and block/block.sdc. The SDC sets a virtual clock of 10 ns with 3 ns (30 %) for the paths outside the block at every input and output, drives TXD and SEL33 by sg13g2_inv_1 and ISO and PAD_IN by INV_X1, and loads every output with 10 fF. The bench prints the worst setup and hold slack and the least of the two (worst_slack_ns), which the row holds at 0 or more. After `make block` and `make extract build/extracted/sg13g2_inv_1.spice` it runs by hand as `python3 -m nuxio.blocktiming --corner typ`.

The run fails, with its reason, on:
- a missing netlist, SPEF, SDC, Liberty or tool, an OpenSTA error, or a line of OpenSTA's output that the bench does not read
- a Liberty file whose nominal voltage, temperature or VDD12 is not the corner's
- a net that the SPEF does not annotate, an endpoint that check_setup reports, or an input pin that no timing arc leaves
- a corner without Liberty of our cells

The supply ports of the routed netlist join no instance pin, so OpenSTA can neither annotate nor constrain them, and the bench leaves them out of those checks. No path from SEL33 is timed, because its fan-out ends on the SEL33 pins of LSDN_X1, which the Liberty holds at 1 with no arc. The bench names these pins, and the gap stands in signoff/pending.

The worst setup path is also run in ngspice. sg13g2_inv_1 on VDD12 drives the start port, and the cells come from their extracted netlists. Every net of the path carries its SPEF total as one capacitor, and the end port carries the SDC's 10 fF. The SDC leaves the driving cell's input transition at 0, so the deck ramps the driver's input in 10 ps. The delay runs from the driver's input at 50 % to the end port at 50 % on the edges that OpenSTA reports, and tests/test_blocktiming.py holds it within 5 % of OpenSTA's. The same path on the opposite edges lies 35 % off.

| corner | setup slack | hold slack | OpenSTA path delay | ngspice path delay |
|---|---|---|---|---|
| typ | 3.0011 ns | 6.2885 ns | 0.9989 ns | 1.0086 ns |
| slow | 2.3204 ns | 6.4526 ns | 1.6796 ns | 1.6972 ns |

The worst setup path runs from TXD[2] (falling) through tx_up2, tx_inv2 and tx_iso2 to TXN[2] at both corners, and the worst hold path from PAD_IN[7] through rx_dn7 to RXD[7]. The figures are those of the bench on commit c0ae309, with the block that `make block` routed with the VDD12 rail centred on track 6.

## Sign-off

The library is judged by the `signoff` command, which the project needs on the machine: `signoff run signoff/nuxio.toml` from the repository's root. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason. CI (.ci/run) installs what it uses, runs `make test`, rebuilds every cell, routes the central block with `make block`, runs `signoff run` whole and prints signoff/pending.

## Using the views

Our LEF holds the site and the macros but no layers, so a tool reads the kit's technology LEF beside it. The LEF files must be read in this order:

1. the kit's technology LEF, $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
2. views/lef/nuxio_site.lef
3. the cells' LEF in views/lef/

Every macro names the site NxSite33, so the site LEF must come before any cell. OpenROAD 26Q2 reads a cell before it with only a warning (ODB-0186), and the run then crashes after the floorplan.

The two recipes below run as written from the repository root, on a small netlist of our cells (tests/cases/recipes/shifted_inverters.v, two LSUP_X1 that each drive two INV_X1 in series). tests/test_recipes.py takes them from this file and runs them.

### Placement in OpenROAD

The block sets its own routing tracks to the row template, with Metal3 on the grid of Metal1 and Metal4 on the grid of Metal2. TAP is placed at a distance of half the template's tap pitch, because tapcell staggers the rows and sets the taps of one row twice the distance apart. At the full pitch tapcell leaves rows without a tap, and the kit's deck then reports LU.a and LU.b errors. Fillers take every site left empty by placement.

<!-- recipe: openroad -->

    # Views
    read_lef $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    read_lef views/lef/nuxio_site.lef
    foreach cell {INV_X1 LSUP_X1 LSDN_X1 ISOLO_X1 TAP FILL1 FILL2 FILL4} {
        read_lef views/lef/$cell.lef
    }
    read_liberty views/lib/nuxio_typ.lib
    read_verilog tests/cases/recipes/shifted_inverters.v
    link_design shifted_inverters

    # Floorplan and tracks
    initialize_floorplan -site NxSite33 -die_area {0 0 48 30.24} -core_area {4.8 5.04 43.2 25.2}
    make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
    make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
    make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
    make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
    tapcell -tapcell_master TAP -distance 17.28

    # Placement
    place_pins -hor_layers Metal3 -ver_layers Metal2
    global_placement
    detailed_placement
    filler_placement {FILL4 FILL2 FILL1}
    check_placement

Saved as place.tcl, it runs with `openroad -exit -no_init place.tcl`. PDK_ROOT must be set in the environment, because the kit's LEF is read through it. None of its steps takes a seed in the mode used here, and two runs give the same placement.

### Timing in OpenSTA

OpenSTA needs only the Liberty and the netlist. The script sets a virtual clock with input and output delays and reports the worst path:

<!-- recipe: sta -->

    read_liberty views/lib/nuxio_typ.lib
    read_verilog tests/cases/recipes/shifted_inverters.v
    link_design shifted_inverters

    create_clock -name vclk -period 10
    set_input_delay 3 -clock vclk [all_inputs]
    set_output_delay 3 -clock vclk [all_outputs]
    report_checks -path_delay max

Saved as timing.tcl, it runs with `sta -no_init -exit timing.tcl`.

## Layout of the repository

| path | contents |
|---|---|
| rules/ | rule table sg13g2.toml and its transcriber |
| nuxio/ | drawing primitives, rule table reader, LEF writer, characteriser, Liberty reader, Verilog and datasheet writers, datasheet pictures, energy, leakage, flip, receiver and core-off benches, overstress check, sizing studies |
| cells/CELL/ | schematic (CDL) and layout script of one cell |
| views/ | committed LEF, Liberty (nuxio_typ.lib, nuxio_slow.lib) and Verilog, equal to a fresh build |
| tests/ | unit tests; tests/cases/ holds the inputs we write, tests/faults/ the planted faults |
| block/ | the central block's netlist, SDC, OpenROAD flow with its checks, and GDS merge script |
| signoff/ | sign-off configuration, limits and the pending list |
| doc/ | design review table, CI stage times, datasheets and the energy report |
