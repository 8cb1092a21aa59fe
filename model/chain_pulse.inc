* chain_pulse.inc: the whole chain at the top code, for the pulse of bench/pulse_drive.inc
* The including deck brings in the kit header, the cells, bench/drive.inc and the chain's subcircuits.

xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga
.param code=31
