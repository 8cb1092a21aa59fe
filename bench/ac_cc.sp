* ac_cc: small-signal gain of the chain at every code, on the cell schematic with Cc scaled

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga_schematic

.param code=31 cc_scale=1
.param cc_used={cc_scale}

* the cells whose X nodes the sweep reads, their outputs, and the Cc of the first, to show
* which scale ran
.control
set cell1 = xdut.xopen.xc1.xcell
set cell2 = xdut.xopen.xc2.xcell
set cell3 = xdut.xopen.xc3.xcell
set out1 = xdut.xopen.s1
set out2 = xdut.xopen.s2
set out3 = xdut.s3
print @c.xdut.xopen.xc1.xcell.xcca.c1[capacitance]
.endc

.include ac_sweep.inc
.end
