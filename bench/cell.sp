* cell: the drawn gain cell's own response in the chain's second place, top code

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga

.param code=31 cc_scale=1

vsp sp 0 dc 1.1 ac 0.5
vsn sn 0 dc 1.1 ac -0.5

.control
ac dec 40 1meg 20g
* the second cell, from its input to its output, loaded by the third
let cell = db((v(xdut.s2p) - v(xdut.s2n)) / (v(xdut.s1p) - v(xdut.s1n)))
meas ac cell_gain_db find cell at=100meg
let edge = cell_gain_db - 3
meas ac band when cell=edge fall=1 from=100meg
meas ac peak max cell from=100meg to=20g
let cell_band_mhz = band / 1e6
let cell_peaking_db = peak - cell_gain_db
print cell_gain_db cell_band_mhz cell_peaking_db
.endc
.end
