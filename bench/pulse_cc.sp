* pulse_cc: a 2 ns pulse through the chain at the top code, on the cell schematic with Cc scaled

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga_schematic

.param code=31 cc_scale=1
.param cc_used={cc_scale}

* 1 mV differential pulse at 10 ns, 0.3 ns edges, 2 ns at half height
* It keeps the output under half its 1 dB amplitude at every corner, so the gain is small-signal.
vsp sp 0 pwl(0 1.1 10n 1.1 10.3n 1.1005 12n 1.1005 12.3n 1.1)
vsn sn 0 pwl(0 1.1 10n 1.1 10.3n 1.0995 12n 1.0995 12.3n 1.1)

.control
set wr_singlescale
set wr_vecnames
tran 5p 80n
* Cc of the first cell, to show in the log which scale ran
print @c.xdut.xc1.xcell.xcca.c1[capacitance]
linearize v(sp) v(sn) v(outp) v(outn)
let vsrc = v(sp) - v(sn)
let vout = v(outp) - v(outn)
wrdata pulse vsrc vout
.endc
.end
