* offset: output offset, top gain and range of one mismatch sample, offset loop closed

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga

.param code=31 cc_scale=1

vsp sp 0 dc 1.1 ac 0.5
vsn sn 0 dc 1.1 ac -0.5

.control
op
let vos_mv = abs(v(outp) - v(outn)) * 1000
print vos_mv
ac lin 1 100meg 100meg
let gain_db = vdb(outp, outn)
print gain_db
setplot const
let top_db = ac1.gain_db

* code 0, for the range under mismatch
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
op
ac lin 1 100meg 100meg
let gain_code0_db = vdb(outp, outn)
let range_db = top_db - gain_code0_db
print gain_code0_db range_db
.endc
.end
