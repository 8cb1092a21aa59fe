* blocks_ac.inc: each block between its real neighbours, for the transfer, the noise and the DAC's
* level at each code, and the DAC's step from code 31 to 0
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

* bias of the back and the return
ibb vdd b_ibias 100u
rbb vdd b_ibias 1meg
xbb b_ibias r_ib_in b_ib_c1 b_ib_c2 b_ib_c3 b_ib_out b_ib_dac b_ib_oc b_iota b_vcm vdd 0 bias_gen
xdb_dac b_ib_dac b_ib_dac 0 0 sky130_fd_pr__nfet_01v8 W=48 L=6 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 ; the DAC's own diode
cwb_vcm b_vcm 0 10f

* gain code as DC levels, one DAC for every cell; in the transient every bit falls at 5 ns
vb0 b0 0 dc {vdd*bit0} pwl(0 {vdd} 5n {vdd} 5.1n 0)
vb1 b1 0 dc {vdd*bit1} pwl(0 {vdd} 5n {vdd} 5.1n 0)
vb2 b2 0 dc {vdd*bit2} pwl(0 {vdd} 5n {vdd} 5.1n 0)
vb3 b3 0 dc {vdd*bit3} pwl(0 {vdd} 5n {vdd} 5.1n 0)
vb4 b4 0 dc {vdd*bit4} pwl(0 {vdd} 5n {vdd} 5.1n 0)
xdac b0 b1 b2 b3 b4 f_vcm vctrl f_ib_dac vcmb vcmb hold hold mirror mirror vdd 0 gain_dac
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
xfc1 f_s0p f_s0n f_s1p f_s1n vctrl f_cm1 f_cm1 f_ib_c1 vdd 0 gain_cell
cf1p f_s1p 0 5f
cf1n f_s1n 0 5f
xfc2 f_s1p f_s1n f_s2p f_s2n vctrl f_cm2 f_cm2 f_ib_c2 vdd 0 gain_cell
cf2p f_s2p 0 5f
cf2n f_s2n 0 5f

* back: a first cell driven at the cells' common mode through 100 ohm, then the second
* and third cells (the third with its Rf gate on vdd), the buffer (third cell crossed) and
* the sampling capacitors
vbp b_sp b_vcm dc 0 ac 0.5
vbn b_sn b_vcm dc 0 ac -0.5
rbp b_sp b_inp 100 noisy=0
rbn b_sn b_inn 100 noisy=0
xbc1 b_inp b_inn b_s1p b_s1n vctrl b_cm1 b_cm1 b_ib_c1 vdd 0 gain_cell
cb1p b_s1p 0 5f
cb1n b_s1n 0 5f
xbc2 b_s1p b_s1n b_s2p b_s2n vctrl b_cm2 b_cm2 b_ib_c2 vdd 0 gain_cell
cb2p b_s2p 0 5f
cb2n b_s2n 0 5f
xbc3 b_s2p b_s2n b_s3p b_s3n vdd b_cm3 b_cm3 b_ib_c3 vdd 0 gain_cell
cb3p b_s3p 0 12f
cb3n b_s3n 0 12f
xbout b_s3n b_s3p b_outp b_outn b_ib_out vdd 0 output_buffer
xbcp b_outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xbcn b_outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* return: the offset loop senses the back's third cell crossed and drives the auxiliary
* pair of a copy of the front, an input stage with its source at rest and a first cell as load
xboc b_s3n b_s3p r_int r_ref b_ib_oc b_iota vdd 0 offset_loop
vrn r_src 0 dc 1.1
rrp r_src r_inp 100
rrn r_src r_inn 100
xrin r_inp r_inn r_s0p r_s0n b2 b3 b4 r_ref r_int r_ib_in vdd 0 input_stage
cr0p r_s0p 0 8f
cr0n r_s0n 0 8f
xrc1 r_s0p r_s0n r_s1p r_s1n vctrl r_cm1 r_cm1 r_ib_c1 vdd 0 gain_cell
cr1p r_s1p 0 5f
cr1n r_s1n 0 5f
