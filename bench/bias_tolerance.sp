* bias_tolerance: top-code gain at 100 MHz with the bench's bias current 20% low and high

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga

.param code=31 cc_scale=1

vsp sp 0 dc 1.1 ac 0.5
vsn sn 0 dc 1.1 ac -0.5

.control
* Each value goes out through a string variable and its plot is destroyed, so that an
* ac run that fails leaves no earlier gain behind to be read as its own.
ac lin 1 100meg 100meg
let gain = vdb(outp, outn)
set nominal = "$&gain"
destroy all

alter ibias dc = 80u
ac lin 1 100meg 100meg
let gain = vdb(outp, outn)
set low = "$&gain"
destroy all

alter ibias dc = 120u
ac lin 1 100meg 100meg
let gain = vdb(outp, outn)
set high = "$&gain"
destroy all

setplot const
let gain_100u_db = $nominal
let gain_80u_db = $low
let gain_120u_db = $high
let ibias_shift_db = max(abs(gain_80u_db - gain_100u_db), abs(gain_120u_db - gain_100u_db))
print gain_80u_db gain_100u_db gain_120u_db ibias_shift_db
.endc
.end
