* buffer: the drawn output buffer's own response behind the third cell, into the sampling capacitors, top code

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga

.param code=31 cc_scale=1

vsp sp 0 dc 1.1 ac 0.5
vsn sn 0 dc 1.1 ac -0.5

.control
ac dec 40 1meg 20g
* the buffer takes the third cell's outputs crossed
let buffer = db((v(outp) - v(outn)) / (v(xdut.s3n) - v(xdut.s3p)))
meas ac buffer_gain_db find buffer at=100meg
let edge = buffer_gain_db - 3
meas ac band when buffer=edge fall=1 from=100meg
meas ac peak max buffer from=100meg to=20g
let buffer_band_mhz = band / 1e6
let buffer_peaking_db = peak - buffer_gain_db
print buffer_gain_db buffer_band_mhz buffer_peaking_db
.endc
.end
