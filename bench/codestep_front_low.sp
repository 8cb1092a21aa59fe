* codestep_front_low: gain of a 1 mV pulse 10 ns after a step across the front switch at code 7, with 20 mV of input offset

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga

.param code=31 cc_scale=1

vsp sp 0 dc 1.1
vsn sn 0 dc 1.1

.control
set targets = ( 7 )
.endc

.include codestep_front.inc
.end
