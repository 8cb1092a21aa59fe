* codestep_front_mid: gain of a 1 mV pulse 10 ns after a step across the front switches at codes 15 and 11, with 20 mV of input offset

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga

.param code=31 cc_scale=1

vsp sp 0 dc 1.1
vsn sn 0 dc 1.1

.control
set targets = ( 15 11 )
.endc

.include codestep_front.inc
.end
