.subckt delay_line x0p x0n x1p x1n x2p x2n x3p x3n x4p x4n x5p x5n x6p x6n ib1 ib2 ib3 ib4 ib5 ib6 full vcc vdd gnd

* CELLS
* Cells 1 and 2 feed the main tap and stay on in short-reach mode.
xcell1 x0p x0n x1p x1n ib1 vdd vcc vdd gnd delay_cell
xcell2 x1p x1n x2p x2n ib2 vdd vcc vdd gnd delay_cell
xcell3 x2p x2n x3p x3n ib3 full vcc vdd gnd delay_cell
xcell4 x3p x3n x4p x4n ib4 full vcc vdd gnd delay_cell
xcell5 x4p x4n x5p x5n ib5 full vcc vdd gnd delay_cell
xcell6 x5p x5n x6p x6n ib6 full vcc vdd gnd delay_cell
xcload6 x6p x6n cap_cmim w=2.31u l=2.31u           ; 8 fF, stands in for the input of a next cell so that cell 6 matches the others

* TAP WIRES
* Each x net runs one 40 um tap pitch from its cell to the next cell, about 0.25 fF/um with neighbours.
xc0p x0p gnd cparasitic c=10f
xc0n x0n gnd cparasitic c=10f
xc1p x1p gnd cparasitic c=10f
xc1n x1n gnd cparasitic c=10f
xc2p x2p gnd cparasitic c=10f
xc2n x2n gnd cparasitic c=10f
xc3p x3p gnd cparasitic c=10f
xc3n x3n gnd cparasitic c=10f
xc4p x4p gnd cparasitic c=10f
xc4n x4n gnd cparasitic c=10f
xc5p x5p gnd cparasitic c=10f
xc5n x5n gnd cparasitic c=10f
xc6p x6p gnd cparasitic c=10f
xc6n x6n gnd cparasitic c=10f
.ends delay_line
