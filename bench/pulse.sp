* pulse: a 2 ns pulse through the whole chain at the top code

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga

.param code=31 cc_scale=1

.include pulse_drive.inc
.end
