* blocks_tran.inc: the front and the back, each with a 100 MHz sine stepped in amplitude
* The front is the input stage, the first cell and the second cell as its load, and the
* back a first cell driven at vcm through 100 ohm, then the second and third cells, the
* buffer and 0.5 pF per side. The back is read from its first cell's output on, so that
* its second cell sees a real driver. The including deck brings in the kit header and the block netlists,
* and its control section sets the code and the first segment's amplitudes.

.param code=31 front_amp=1m back_amp=1m
.param bit0={floor(code)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

vdd vdd 0 dc {vdd}

* bias of the front
ibf vdd f_ibias 100u
rbf vdd f_ibias 1meg
xbf f_ibias f_ib_in f_ib_c1 f_ib_c2 f_ib_c3 f_ib_out f_ib_dac f_ib_oc f_iota f_vcm vdd 0 bias_gen
xdf_c3 f_ib_c3 f_ib_c3 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; the third cell's own diode
xdf_out f_ib_out f_ib_out 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the buffer's own diode
cwf_vcm f_vcm 0 10f

* bias of the back and its return
ibp vdd p_ibias 100u
rbp vdd p_ibias 1meg
xbp p_ibias p_ib_in p_ib_c1 p_ib_c2 p_ib_c3 p_ib_out p_ib_dac p_ib_oc p_iota p_vcm vdd 0 bias_gen
cwp_vcm p_vcm 0 10f

* gain code as DC levels, one DAC for every cell
vb0 b0 0 dc {vdd*bit0}
vb1 b1 0 dc {vdd*bit1}
vb2 b2 0 dc {vdd*bit2}
vb3 b3 0 dc {vdd*bit3}
vb4 b4 0 dc {vdd*bit4}
* The DAC's Cc switch gate p_ccen is left open: the cells here take the ideal b4 source.
xdac b0 b1 b2 b3 b4 p_vcm vctrl p_ccen p_ib_dac vcmb vcmb hold hold mirror mirror vdd 0 gain_dac
xdf_dac f_ib_dac f_ib_dac 0 0 sky130_fd_pr__nfet_01v8 W=48 L=6 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 ; the DAC's own diode
cwctl vctrl 0 40f

* eight segments of 25 ns, each 1.65 times the one before, in both sources

* front: 100 ohm source per side at 1.1 V, the offset loop's sense held at the cells' common mode
* and both auxiliary gates on its ref, as in blocks_ac
bfp f_sp 0 v = 1.1 + 0.5*{front_amp}*pwl(time, 0n,1, 25n,1, 25n,1.65, 50n,1.65, 50n,2.7225, 75n,2.7225, 75n,4.4921, 100n,4.4921,
+ 100n,7.412, 125n,7.412, 125n,12.23, 150n,12.23, 150n,20.179, 175n,20.179, 175n,33.296, 200n,33.296)*sin(2*pi*100meg*time)
bfn f_sn 0 v = 2.2 - v(f_sp)
rfp f_sp f_inp 100
rfn f_sn f_inn 100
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

* back, the third cell with its Rf gate on vdd
bsp p_sp 0 v = v(p_vcm) + 0.5*{back_amp}*pwl(time, 0n,1, 25n,1, 25n,1.65, 50n,1.65, 50n,2.7225, 75n,2.7225, 75n,4.4921, 100n,4.4921,
+ 100n,7.412, 125n,7.412, 125n,12.23, 150n,12.23, 150n,20.179, 175n,20.179, 175n,33.296, 200n,33.296)*sin(2*pi*100meg*time)
bsn p_sn 0 v = 2*v(p_vcm) - v(p_sp)
rsp p_sp p_inp 100
rsn p_sn p_inn 100
xc1 p_inp p_inn p_s1p p_s1n vctrl b4 p_cm1 p_cm1 p_ib_c1 vdd 0 gain_cell
cp1p p_s1p 0 5f
cp1n p_s1n 0 5f
xc2 p_s1p p_s1n p_s2p p_s2n vctrl b4 p_cm2 p_cm2 p_ib_c2 vdd 0 gain_cell
cp2p p_s2p 0 5f
cp2n p_s2n 0 5f
xc3 p_s2p p_s2n p_s3p p_s3n vdd b4 p_cm3 p_cm3 p_ib_c3 vdd 0 gain_cell
cp3p p_s3p 0 12f
cp3n p_s3n 0 12f
xout p_s3n p_s3p p_outp p_outn p_ib_out vdd 0 output_buffer
xcp p_outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcn p_outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* the back's offset loop senses its third cell and drives an input stage at rest
xoc p_s3n p_s3p p_int p_ref p_ib_oc p_iota vdd 0 offset_loop
vrn p_src 0 dc 1.1
rrp p_src p_rinp 100
rrn p_src p_rinn 100
xin p_rinp p_rinn p_s0p p_s0n b2 b3 b4 p_ref p_int p_ib_in vdd 0 input_stage
cp0p p_s0p 0 8f
cp0n p_s0n 0 8f
