* blocks_ac.inc: the back and the return beside blocks_front.inc, for each block's transfer,
* noise and DAC level at each code
* The including deck brings in the kit header, the block netlists, blocks_front.inc and its
* own control section.

* bias of the back and the return
ibb vdd b_ibias 100u
rbb vdd b_ibias 1meg
xbb b_ibias r_ib_in b_ib_c1 b_ib_c2 b_ib_c3 b_ib_out b_ib_dac b_ib_oc b_iota b_vcm vdd 0 bias_gen
xdb_dac b_ib_dac b_ib_dac 0 0 sky130_fd_pr__nfet_01v8 W=48 L=6 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 ; the DAC's own diode
cwb_vcm b_vcm 0 10f

* back: a first cell driven at the cells' common mode through 100 ohm, then the second
* and third cells (the third with its Rf gate on vdd), the buffer (third cell crossed) and
* the sampling capacitors
vbp b_sp b_vcm dc 0 ac 0.5
vbn b_sn b_vcm dc 0 ac -0.5
rbp b_sp b_inp 100 noisy=0
rbn b_sn b_inn 100 noisy=0
xbc1 b_inp b_inn b_s1p b_s1n vctrl b4 b_cm1 b_cm1 b_ib_c1 vdd 0 gain_cell
cb1p b_s1p 0 5f
cb1n b_s1n 0 5f
xbc2 b_s1p b_s1n b_s2p b_s2n vctrl b4 b_cm2 b_cm2 b_ib_c2 vdd 0 gain_cell
cb2p b_s2p 0 5f
cb2n b_s2n 0 5f
xbc3 b_s2p b_s2n b_s3p b_s3n vdd b4 b_cm3 b_cm3 b_ib_c3 vdd 0 gain_cell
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
xrc1 r_s0p r_s0n r_s1p r_s1n vctrl b4 r_cm1 r_cm1 r_ib_c1 vdd 0 gain_cell
cr1p r_s1p 0 5f
cr1n r_s1n 0 5f
