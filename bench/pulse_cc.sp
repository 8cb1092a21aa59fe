* pulse_cc: a 2 ns pulse through the chain at the top code, on the cell schematic with Cc scaled

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga_schematic

.param code=31 cc_scale=1
.param cc_used={cc_scale}

* Cc of the first cell, to show in the log which scale ran
.control
print @c.xdut.xopen.xc1.xcell.xcca.c1[capacitance]
.endc

.include pulse_drive.inc
.end
