* common_mode: gain and output level against the input common mode, top code

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga

.param code=31 cc_scale=1

vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
vcm cm 0 dc 1.1

.control
* nominal 1.1 V, then the low and high ends of the stated range
op
ac lin 1 100meg 100meg
alter vcm dc = 1.0
ac lin 1 100meg 100meg
alter vcm dc = 1.3
ac lin 1 100meg 100meg

setplot const
let out_cm_v = (op1.v(outp) + op1.v(outn)) / 2
let gain_nominal = db(abs(ac1.v(outp) - ac1.v(outn)))
let shift_low = abs(db(abs(ac2.v(outp) - ac2.v(outn))) - gain_nominal)
let shift_high = abs(db(abs(ac3.v(outp) - ac3.v(outn))) - gain_nominal)
let cm_shift_db = (shift_low + shift_high + abs(shift_low - shift_high)) / 2
print out_cm_v gain_nominal shift_low shift_high cm_shift_db
.endc
.end
