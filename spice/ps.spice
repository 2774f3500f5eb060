.subckt ps inp inn outp outn ctlp ctln kickp kickn vcc vss vbn
x1 inp inn d1p d1n ctlp ctln kickp kickn vcc vss vbn ps_cell
x2 d1p d1n d2p d2n ctlp ctln kickp kickn vcc vss vbn ps_cell
x3 d2p d2n d3p d3n ctlp ctln kickp kickn vcc vss vbn ps_cell
x4 d3p d3n d4p d4n ctlp ctln kickp kickn vcc vss vbn ps_cell
x5 d4p d4n d5p d5n ctlp ctln kickp kickn vcc vss vbn ps_cell
x6 d5p d5n d6p d6n ctlp ctln kickp kickn vcc vss vbn ps_cell
x7 d6p d6n d7p d7n ctlp ctln kickp kickn vcc vss vbn ps_cell
x8 d7p d7n d8p d8n ctlp ctln kickp kickn vcc vss vbn ps_cell
x9 d8p d8n d9p d9n ctlp ctln kickp kickn vcc vss vbn ps_cell
x10 d9p d9n outp outn ctlp ctln kickp kickn vcc vss vbn ps_cell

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
xw6p d6p vss cparasitic C=3f
xw6n d6n vss cparasitic C=3f
xw7p d7p vss cparasitic C=3f
xw7n d7n vss cparasitic C=3f
xw8p d8p vss cparasitic C=3f
xw8n d8n vss cparasitic C=3f
xw9p d9p vss cparasitic C=3f
xw9n d9n vss cparasitic C=3f
.ends ps
