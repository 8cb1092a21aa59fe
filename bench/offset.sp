* offset: output offset and gain of one mismatch sample, offset loop closed, top code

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
.endc
.end
