* power: supply power of the idle chain at the top code

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga

.param code=31 cc_scale=1

vsp sp 0 dc 1.1
vsn sn 0 dc 1.1

.control
tran 0.1n 60n
* The bench's bias source hangs on vdd, so its 100 uA is counted too.
let supply_mw = -v(vdd) * i(vdd) * 1000
meas tran power_mw avg supply_mw from=10n to=60n
.endc
.end
