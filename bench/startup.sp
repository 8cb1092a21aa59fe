* startup: supply ramp from zero with the bias core and the integrator at their power-up state

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga

.param code=31 cc_scale=1 ramp=1 tramp=1u
.csparam stop=16u

.include startup_ramp.inc
.end
