* blocks_front.inc: the bias core, the DAC and the front (100 ohm source, input stage, first
* cell, second cell as load), with the code as DC levels
* The including deck brings in the kit header, the block netlists and its own control section.

.param code=31
.param bit0={floor(code)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

vdd vdd 0 dc {vdd}

* bias of the front, which also feeds the DAC and the return's first cell
ibf vdd f_ibias 100u
rbf vdd f_ibias 1meg
xbf f_ibias f_ib_in f_ib_c1 f_ib_c2 r_ib_c1 f_ib_out f_ib_dac f_ib_oc f_iota f_vcm vdd 0 bias_gen
xdf_out f_ib_out f_ib_out 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the buffer's own diode, so the core sees its real load

* gain code as DC levels, one DAC for every cell; in the transient every bit falls at 5 ns
vb0 b0 0 dc {vdd*bit0} pwl(0 {vdd} 5n {vdd} 5.1n 0)
vb1 b1 0 dc {vdd*bit1} pwl(0 {vdd} 5n {vdd} 5.1n 0)
vb2 b2 0 dc {vdd*bit2} pwl(0 {vdd} 5n {vdd} 5.1n 0)
vb3 b3 0 dc {vdd*bit3} pwl(0 {vdd} 5n {vdd} 5.1n 0)
vb4 b4 0 dc {vdd*bit4} pwl(0 {vdd} 5n {vdd} 5.1n 0)
* The DAC's Cc switch gate f_ccen is left open: the cells here take the ideal b4 source.
xdac b0 b1 b2 b3 b4 f_vcm vctrl f_ccen f_ib_dac vcmb vcmb hold hold mirror mirror vdd 0 gain_dac
cwctl vctrl 0 40f
cwf_vcm f_vcm 0 10f

* front: 100 ohm source, input stage, first cell, second cell as load
* One floating source, so that .noise refers to the differential input. The offset loop's
* sense is held at the cells' common mode, and both auxiliary gates sit on its ref, where the
* settled loop leaves them without mismatch. Open, the integrator would rest at the OTA's
* own balance instead and unbalance the auxiliary pair.
vfn f_sn 0 dc 1.1
vsig f_sp f_sn dc 0 ac 1
rfp f_sp f_inp 100 noisy=0
rfn f_sn f_inn 100 noisy=0
xfin f_inp f_inn f_s0p f_s0n b2 b3 b4 f_ref f_ref f_ib_in vdd 0 input_stage
xfoc f_vcm f_vcm f_int f_ref f_ib_oc f_iota vdd 0 offset_loop
cf0p f_s0p 0 8f
cf0n f_s0n 0 8f
xfc1 f_s0p f_s0n f_s1p f_s1n vctrl b4 f_cm1 f_cm1 f_ib_c1 vdd 0 gain_cell
cf1p f_s1p 0 5f
cf1n f_s1n 0 5f
xfc2 f_s1p f_s1n f_s2p f_s2n vctrl b4 f_cm2 f_cm2 f_ib_c2 vdd 0 gain_cell
cf2p f_s2p 0 5f
cf2n f_s2n 0 5f
