* startup_ramp.inc: the source and the supply ramped from zero over tramp, and the run to stop
* The including deck sets tramp and stop (.csparam) and brings in the chain and drive.inc.

vsp sp 0 dc 1.1 pwl(0 0 {tramp} 1.1)
vsn sn 0 dc 1.1 pwl(0 0 {tramp} 1.1)

.control
set wr_singlescale
set wr_vecnames

* operating point that the transient must reach
op
let outp = v(outp)
let outn = v(outn)
let cm1 = (v(xdut.s1p) + v(xdut.s1n)) / 2
let cm2 = (v(xdut.s2p) + v(xdut.s2n)) / 2
let cm3 = (v(xdut.s3p) + v(xdut.s3n)) / 2
let int = v(xdut.xcore.int)
let gate = v(xdut.xcore.xctl.xbias.gate_p)
wrdata startup_op outp outn cm1 cm2 cm3 int gate

* power-up from zero
tran 5n $&stop uic
linearize v(outp) v(outn) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n) v(xdut.s3p) v(xdut.s3n) v(xdut.xcore.int) v(xdut.xcore.xctl.xbias.gate_p)
let outp = v(outp)
let outn = v(outn)
let cm1 = (v(xdut.s1p) + v(xdut.s1n)) / 2
let cm2 = (v(xdut.s2p) + v(xdut.s2n)) / 2
let cm3 = (v(xdut.s3p) + v(xdut.s3n)) / 2
let int = v(xdut.xcore.int)
let gate = v(xdut.xcore.xctl.xbias.gate_p)
wrdata startup outp outn cm1 cm2 cm3 int gate
.endc
