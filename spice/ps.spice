.subckt ps inp inn outp outn ctlp ctln kickp kickn vcc vss vbn
x1 inp inn d1p d1n ctlp ctln kickp kickn vcc vss vbn ps_cell
x2 d1p d1n d2p d2n ctlp ctln kickp kickn vcc vss vbn ps_cell
x3 d2p d2n d3p d3n ctlp ctln kickp kickn vcc vss vbn ps_cell
x4 d3p d3n d4p d4n ctlp ctln kickp kickn vcc vss vbn ps_cell
x5 d4p d4n d5p d5n ctlp ctln kickp kickn vcc vss vbn ps_cell
x6 d5p d5n outp outn ctlp ctln kickp kickn vcc vss vbn ps_cell

* WIRES BETWEEN CELLS
* about 30 um of Metal3 from one cell to the next
xw1p d1p vss cparasitic C=3f
xw1n d1n vss cparasitic C=3f
xw2p d2p vss cparasitic C=3f
xw2n d2n vss cparasitic C=3f
xw3p d3p vss cparasitic C=3f
xw3n d3n vss cparasitic C=3f
xw4p d4p vss cparasitic C=3f
xw4n d4n vss cparasitic C=3f
xw5p d5p vss cparasitic C=3f
xw5n d5n vss cparasitic C=3f
.ends ps
