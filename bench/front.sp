* front: the drawn input stage's own response between the source and cell 1, top code

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga

.param code=31 cc_scale=1

vsp sp 0 dc 1.1 ac 0.5
vsn sn 0 dc 1.1 ac -0.5

.control
ac dec 40 1meg 30g
* from the source ahead of the 100 ohm resistors to the stage's outputs, loaded by cell 1
let front = db((v(xdut.s0p) - v(xdut.s0n)) / (v(sp) - v(sn)))
meas ac front_gain_db find front at=100meg
let edge = front_gain_db - 3
meas ac band when front=edge fall=1 from=100meg
meas ac peak max front from=100meg to=30g
let front_band_mhz = band / 1e6
let front_peaking_db = peak - front_gain_db
print front_gain_db front_band_mhz front_peaking_db

* code 0, every switch open: the whole ladder between the sources
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
ac dec 40 1meg 30g
let low = db((v(xdut.s0p) - v(xdut.s0n)) / (v(sp) - v(sn)))
meas ac low_gain_db find low at=100meg
meas ac low_ghz find low at=1g
let front_gain_code0_db = low_gain_db
let front_rise_code0_db = low_ghz - low_gain_db
print front_gain_code0_db front_rise_code0_db
.endc
.end
