* startup_slow: the startup bench with a 30 us supply ramp, as a slow regulator gives

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga

.param code=31 cc_scale=1 ramp=1 tramp=30u
.csparam stop=45u

.include startup_ramp.inc
.end
