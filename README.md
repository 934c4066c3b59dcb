# Nuxio

Nuxio is a library of thick-oxide row cells for IHP SG13G2, for the control side of a card interface that signals at either 1.2 V or 3.3 V. It holds level-up and level-down shifters, enable and isolation cells, and the core cells that OpenROAD needs to place and route a block of them. Every device that can see a 3.3 V net is an sg13_hv transistor.

Every cell is drawn by its own Python script over klayout.db from one rule table, which is transcribed from the kit's DRC deck. No PCell is used and no kit cell is copied.

## Cells

| cell | function | supplies | state |
|---|---|---|---|
| INV_X1 | Y = !A | VDD33, VSS | drawn, LEF |
| TAP | well and substrate ties | VDD33, VSS | drawn, LEF |

The other cells of the library (LSUP_X1, LSUP_X4, LSDN_X1, LSUPEN_X1, ISOLO_X1, ISOHI_X1, INV_X4, BUF_X2, NAND2_X1, TIEHI, TIELO, FILL1, FILL2, FILL4) are not drawn yet and stand in signoff/pending.

## Row template

| item | value |
|---|---|
| site | NxSite33, 0.48 um by 5.04 um, SYMMETRY Y |
| rails | VSS at y = 0 and VDD33 at y = 5.04 on Metal1, 0.44 um wide |
| tracks | Metal1 horizontal at y = 0.42 k, Metal2 vertical at x = 0.24 + 0.48 k |
| NWell | VDD33 band from y = 2.90 um to 0.35 um past the top edge, across every cell |
| ThickGateOx | every cell, edge to edge |
| taps | cells are tapless; TAP holds an ntap1 under VDD33 and a ptap1 under VSS, at most 34.56 um apart |

Every P+ Activ keeps NW.c1 (0.62 um) from the side edges of its cell, so a cell stays clean at the end of a row.

## Set-up

The machine needs the tools of the kit's flow: KLayout with its Python module, Magic, Netgen, ngspice, OpenROAD, and the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk). On a fresh machine, two commands are needed.

Build the library (GDS and LEF of every drawn cell):

    make

Run the tests (rule table, rule cases against the kit's deck, LEF writer):

    make test

`make views` refreshes the committed LEF in views/lef from a build, `make rules` transcribes the rule table again, and `make review` runs the short studies of doc/design_review.rst on the extracted INV_X1.

## Sign-off

The library is judged by the `signoff` command, which the project needs on the machine: `signoff run signoff/nuxio.toml` from the repository's root. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason. CI (.ci/run) installs what it uses, runs `make test`, rebuilds every cell, runs `signoff run` whole and prints signoff/pending.

## Layout of the repository

| path | contents |
|---|---|
| rules/ | rule table sg13g2.toml and its transcriber |
| nuxio/ | drawing primitives, rule table reader, LEF writer |
| cells/CELL/ | schematic (CDL) and layout script of one cell |
| views/lef/ | committed LEF, equal to a fresh build |
| tests/ | unit tests; tests/cases/ holds the inputs we write |
| signoff/ | sign-off configuration, limits and the pending list |
| doc/ | design review table and CI stage times |
