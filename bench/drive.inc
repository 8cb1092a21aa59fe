* drive.inc: source, code drivers, bias current and sampling load around the vga
* A deck sets code, ramp and tramp after including this; the last .param wins.

.param code=31 ramp=0 tramp=1u
.param bit0={floor(code)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* supplies, ramped from zero only when ramp=1
vdd vdd 0 dc {vdd} pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
vddd vddd 0 dc {vdd} pwl(0 {vdd*(1-ramp)} {tramp} {vdd})

* bias current of the bench, 1 MOhm source resistance
ibias vdd ibias 100u
rbias vdd ibias 1meg

* gain code through kit buffers
vc0 c0 0 dc {vdd*bit0} pwl(0 {vdd*bit0*(1-ramp)} {tramp} {vdd*bit0})
vc1 c1 0 dc {vdd*bit1} pwl(0 {vdd*bit1*(1-ramp)} {tramp} {vdd*bit1})
vc2 c2 0 dc {vdd*bit2} pwl(0 {vdd*bit2*(1-ramp)} {tramp} {vdd*bit2})
vc3 c3 0 dc {vdd*bit3} pwl(0 {vdd*bit3*(1-ramp)} {tramp} {vdd*bit3})
vc4 c4 0 dc {vdd*bit4} pwl(0 {vdd*bit4*(1-ramp)} {tramp} {vdd*bit4})
xbuf0 c0 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
xbuf1 c1 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
xbuf2 c2 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
xbuf3 c3 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2
xbuf4 c4 0 0 vddd vddd b4 sky130_fd_sc_hd__buf_2

* transimpedance stage model, noiseless so that .noise gives the amplifier alone
rsp sp inp 100 noisy=0
rsn sn inn 100 noisy=0


* sampling capacitors, 0.5 pF per side
xcsp outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsn outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
