* blocks_tran.inc: the last cell and the buffer at the top code, a 100 MHz sine stepped in amplitude
* A real second cell drives the third as in the chain, the buffer and 0.5 pF per side load it.
* The including deck brings in the kit header and the block netlists.

vdd vdd 0 dc {vdd}

* bias, the unused outputs into diodes as in their blocks
ibp vdd p_ibias 100u
rbp vdd p_ibias 1meg
xbp p_ibias p_ib_in p_ib_c1 p_ib_c2 p_ib_c3 p_ib_out p_ib_dac p_ib_oc p_iota p_vcm vdd 0 bias_gen
xdp_c1 p_ib_c1 p_ib_c1 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; the first cell's own diode
cwp_vcm p_vcm 0 10f

* top code
vb0 b0 0 dc {vdd}
vb1 b1 0 dc {vdd}
vb2 b2 0 dc {vdd}
vb3 b3 0 dc {vdd}
vb4 b4 0 dc {vdd}
xdac b0 b1 b2 b3 b4 p_vcm vctrl p_ib_dac vcmb vcmb hold hold mirror mirror vdd 0 gain_dac
cwctl vctrl 0 40f

* 14 segments of 30 ns, 10 mV to 303 mV differential peak at the second cell, steps of 1.3
bsp p_sp 0 v = v(p_vcm) + 0.5*pwl(time, 0n,10m, 30n,10m, 30n,13m, 60n,13m, 60n,16.9m, 90n,16.9m,
+ 90n,21.97m, 120n,21.97m, 120n,28.56m, 150n,28.56m, 150n,37.13m, 180n,37.13m, 180n,48.27m,
+ 210n,48.27m, 210n,62.75m, 240n,62.75m, 240n,81.57m, 270n,81.57m, 270n,106m, 300n,106m,
+ 300n,137.9m, 330n,137.9m, 330n,179.2m, 360n,179.2m, 360n,233m, 390n,233m, 390n,302.9m, 420n,302.9m)*sin(2*pi*100meg*time)
bsn p_sn 0 v = 2*v(p_vcm) - v(p_sp)
rsp p_sp p_s1p 100
rsn p_sn p_s1n 100
xc2 p_s1p p_s1n p_s2p p_s2n vctrl p_cm2 p_cm2 p_ib_c2 vdd 0 gain_cell
cp2p p_s2p 0 5f
cp2n p_s2n 0 5f
xc3 p_s2p p_s2n p_s3p p_s3n vctrl p_cm3 p_cm3 p_ib_c3 vdd 0 gain_cell
cp3p p_s3p 0 12f
cp3n p_s3n 0 12f
xout p_s3n p_s3p p_outp p_outn p_ib_out vdd 0 output_buffer
xcp p_outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcn p_outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* the offset loop's sense on the third cell, pulling from an input stage at rest
xoc p_s3n p_s3p p_s0p p_s0n p_ib_oc p_iota vdd 0 offset_loop
vrn p_src 0 dc 1.1
rrp p_src p_inp 100
rrn p_src p_inn 100
xin p_inp p_inn p_s0p p_s0n p_ib_in vdd 0 input_stage
cp0p p_s0p 0 8f
cp0n p_s0n 0 8f

.control
set wr_singlescale
set wr_vecnames
op
let rest_out = v(p_outp) - v(p_outn)
let rest_s3 = v(p_s3p) - v(p_s3n)
print rest_out rest_s3
tran 20p 420n
linearize v(p_sp) v(p_sn) v(p_outp) v(p_outn)
let vsrc = v(p_sp) - v(p_sn)
let vout = v(p_outp) - v(p_outn)
wrdata blocks_p1db vsrc vout
.endc
