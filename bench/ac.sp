* ac: small-signal gain of the whole chain at every code

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga

.param code=31 cc_scale=1

* the cells whose X nodes the sweep reads, and their outputs
.control
set cell1 = xdut.xc1
set cell2 = xdut.xc2
set cell3 = xdut.xc3
set out1 = xdut.s1
set out2 = xdut.s2
set out3 = xdut.s3
.endc

.include ac_sweep.inc
.end
