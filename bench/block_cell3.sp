* block_cell3: the third gain cell between its real neighbours, 100 MHz sine stepped in amplitude
* A real gain cell (xc2) drives the third (xc3) as in the chain, the output buffer and
* 0.5 pF per side load it, all at the top code, biased by bias_gen. Each segment prints the
* gain of cell 2, cell 3 and the buffer, and the current swing of every pair of cell 3
* (and of cell 2): the largest excursion of each device's drain current from its rest value,
* as a share of that rest value. A share of 1 means a device went off.
* bench/block_measure.py reduces the table that it writes.

.include ../circuit/vga.spice

* bias and supply as in drive.inc
vdd vdd 0 dc {vdd}
ibias vdd ibias 100u
rbias vdd ibias 1meg
xbias ibias ib_in ib_c1 ib_c2 ib_c3 ib_out ib_dac ib_oc iota vcm vdd 0 bias_gen
* the outputs that feed no block here, into a mirror diode each as in their blocks
xmdin ib_in ib_in 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdc1 ib_c1 ib_c1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmddac ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdoc ib_oc ib_oc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdio iota iota 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* top code: vctrl at the supply
vctl vctrl 0 dc {vdd}

* cell 2 driven at the replica's common mode, then cell 3, then the buffer into the sampling load
* 15 segments of 40 ns, 2 mV to 133 mV differential peak at cell 2's input, steps of 1.35
.param fsig=100meg
bsp in2p 0 v = v(vcm) + 0.5*pwl(time, 0,2m, 40n,2m, 40n,2.7m, 80n,2.7m, 80n,3.645m, 120n,3.645m, 120n,4.921m,
+ 160n,4.921m, 160n,6.643m, 200n,6.643m, 200n,8.968m, 240n,8.968m, 240n,12.11m, 280n,12.11m, 280n,16.34m,
+ 320n,16.34m, 320n,22.06m, 360n,22.06m, 360n,29.78m, 400n,29.78m, 400n,40.2m, 440n,40.2m, 440n,54.27m,
+ 480n,54.27m, 480n,73.27m, 520n,73.27m, 520n,98.91m, 560n,98.91m, 560n,133.5m, 600n,133.5m)*sin(2*pi*fsig*time)
bsn in2n 0 v = 2*v(vcm) - v(in2p)
rs2p in2p s1p 100
rs2n in2n s1n 100
xc2 s1p s1n s2p s2n vctrl vdd cm2 cm2 ib_c2 vdd 0 gain_cell_schematic
xc3 s2p s2n s3p s3n vctrl vdd cm3 cm3 ib_c3 vdd 0 gain_cell_schematic
xout s3n s3p outp outn ib_out vdd 0 output_buffer
xcsp outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsn outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
* wire loads of the chain
CWS2P s2p 0 5f
CWS2N s2n 0 5f
CWS3P s3p 0 12f
CWS3N s3n 0 12f

.control
set wr_singlescale
set wr_vecnames
save v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(outp) v(outn) v(vcm)
foreach cell xc2 xc3
  save @m.{$cell}.xcell.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] @m.{$cell}.xcell.xm1b.msky130_fd_pr__nfet_01v8_lvt[id]
  save @m.{$cell}.xcell.xm2a.msky130_fd_pr__nfet_01v8[id] @m.{$cell}.xcell.xm2b.msky130_fd_pr__nfet_01v8[id]
  save @m.{$cell}.xcell.xmsa.msky130_fd_pr__nfet_01v8_lvt[id] @m.{$cell}.xcell.xmsb.msky130_fd_pr__nfet_01v8_lvt[id]
  save @m.{$cell}.xcell.xmpa.msky130_fd_pr__pfet_01v8_lvt[id] @m.{$cell}.xcell.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
end
op
print v(vcm) v(s2p) v(s3p) v(outp)
foreach cell xc2 xc3
  print @m.{$cell}.xcell.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] @m.{$cell}.xcell.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.{$cell}.xcell.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds]
  print @m.{$cell}.xcell.xm2a.msky130_fd_pr__nfet_01v8[id] @m.{$cell}.xcell.xm2a.msky130_fd_pr__nfet_01v8[vdsat] @m.{$cell}.xcell.xm2a.msky130_fd_pr__nfet_01v8[vds]
  print @m.{$cell}.xcell.xmsa.msky130_fd_pr__nfet_01v8_lvt[id] @m.{$cell}.xcell.xmsa.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.{$cell}.xcell.xmsa.msky130_fd_pr__nfet_01v8_lvt[vds]
  print @m.{$cell}.xcell.xmpa.msky130_fd_pr__pfet_01v8_lvt[id] @m.{$cell}.xcell.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.{$cell}.xcell.xmpa.msky130_fd_pr__pfet_01v8_lvt[vds]
end
tran 20p 600n
linearize
let t = time
let i_in = v(s1p) - v(s1n)
let i_c3 = v(s2p) - v(s2n)
let i_bf = v(s3n) - v(s3p)
let o_bf = v(outp) - v(outn)
let c2_m1 = @m.xc2.xcell.xm1a.msky130_fd_pr__nfet_01v8_lvt[id]
let c2_m1b = @m.xc2.xcell.xm1b.msky130_fd_pr__nfet_01v8_lvt[id]
let c2_m2 = @m.xc2.xcell.xm2a.msky130_fd_pr__nfet_01v8[id]
let c2_m2b = @m.xc2.xcell.xm2b.msky130_fd_pr__nfet_01v8[id]
let c2_fol = @m.xc2.xcell.xmsa.msky130_fd_pr__nfet_01v8_lvt[id]
let c2_folb = @m.xc2.xcell.xmsb.msky130_fd_pr__nfet_01v8_lvt[id]
let c2_pmos = @m.xc2.xcell.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
let c2_pmosb = @m.xc2.xcell.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
let c3_m1 = @m.xc3.xcell.xm1a.msky130_fd_pr__nfet_01v8_lvt[id]
let c3_m1b = @m.xc3.xcell.xm1b.msky130_fd_pr__nfet_01v8_lvt[id]
let c3_m2 = @m.xc3.xcell.xm2a.msky130_fd_pr__nfet_01v8[id]
let c3_m2b = @m.xc3.xcell.xm2b.msky130_fd_pr__nfet_01v8[id]
let c3_fol = @m.xc3.xcell.xmsa.msky130_fd_pr__nfet_01v8_lvt[id]
let c3_folb = @m.xc3.xcell.xmsb.msky130_fd_pr__nfet_01v8_lvt[id]
let c3_pmos = @m.xc3.xcell.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
let c3_pmosb = @m.xc3.xcell.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata block_cell3 i_in i_c3 i_bf o_bf c2_m1 c2_m1b c2_m2 c2_m2b c2_fol c2_folb c2_pmos c2_pmosb c3_m1 c3_m1b c3_m2 c3_m2b c3_fol c3_folb c3_pmos c3_pmosb
.endc
.end
