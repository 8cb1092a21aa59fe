* servo: the code-0 servo's own error at the top code, for its row under mismatch

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga

.param code=31 cc_scale=1

vsp sp 0 dc 1.1
vsn sn 0 dc 1.1

.control
op

* resistance of the replica stack against the reference's, each from its own sink current
let current_a = @m.xdut.xcore.xctl.xdac.xmsa.msky130_fd_pr__nfet_01v8[id]
let current_b = @m.xdut.xcore.xctl.xdac.xmsb.msky130_fd_pr__nfet_01v8[id]
let drop_a = v(xdut.vcmb) - v(xdut.xcore.xctl.xdac.na)
let drop_b = v(xdut.vcmb) - v(xdut.xcore.xctl.xdac.nb)
let servo_error_pct = 100 * (drop_a * current_b / (drop_b * current_a) - 1)
print servo_error_pct
.endc
.end
