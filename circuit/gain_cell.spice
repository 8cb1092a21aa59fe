* gain_cell: Cherry-Hooper cell, triode PMOS feedback, follower-buffered neutralization, DDA CMFB

.subckt gain_cell inp inn outp outn vctrl cmo cmi ib vdd vss

* bias mirror, 25 uA reference
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a wider diode lowers every tail's saturation voltage
XMT1 t1 ib vss vss sky130_fd_pr__nfet_01v8 W=144 L=0.5 nf=24 ad=20.88 as=22.62 pd=151 ps=163.5 ; 0.9 mA, 36x
XMT2 t2 ib vss vss sky130_fd_pr__nfet_01v8 W=280 L=0.5 nf=40 ad=40.6 as=42.63 pd=291.6 ps=306.2 ; 1.75 mA sets the output 1 dB point
XMTFA fa ib vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; 75 uA follower sink
XMTFB fb ib vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMTDA ta ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 25 uA per DDA pair
XMTDB tb ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gm1 pair into X
XM1A xa inp t1 vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; 19 uA/um, the bias core's density, so gm tracks 1/R
XM1B xb inn t1 vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XR1A vdd xa vss sky130_fd_pr__res_high_po w=1.41 l=3.2 ; one unit at 0.45 mA, as the vcm replica
XR1B vdd xb vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* Gm2 pair, physical output of the inp half is outn
XM2A outn xa t2 vss sky130_fd_pr__nfet_01v8 W=44 L=0.15 nf=8 ad=6.38 as=7.975 pd=46.32 ps=57.9 ; 20 uA/um, as Gm1
XM2B outp xb t2 vss sky130_fd_pr__nfet_01v8 W=44 L=0.15 nf=8 ad=6.38 as=7.975 pd=46.32 ps=57.9
XR2A1 vdd ra1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2 ; R2 is three strings of two units, 680 Ohm
XR2A2 ra1 outn vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR2A3 vdd ra2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR2A4 ra2 outn vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR2A5 vdd ra3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR2A6 ra3 outn vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR2B1 vdd rb1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR2B2 rb1 outp vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR2B3 vdd rb2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR2B4 rb2 outp vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR2B5 vdd rb3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR2B6 rb3 outp vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* feedback Rf0 parallel to the triode PMOS
XRFA outn xa vss sky130_fd_pr__res_high_po w=1.41 l=3.2 ; Rf0 of one unit sets the top gain
XRFB outp xb vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XMFA xa vctrl outn vdd sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 ; wide enough that the servo holds vlow 0.2 V above vss at the slow, hot, low-resistance crossing
XMFB xb vctrl outp vdd sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* neutralization followers and Cc
XMSA vdd outn fa vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; small, so the follower adds little load to the output
XMSB vdd outp fb vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCCA fa inp sky130_fd_pr__cap_mim_m3_1 w={2.3*sqrt(cc_scale)} l={2.3*sqrt(cc_scale)} ; 12 fF, peaking under 1.5 dB at the slow corners
XCCB fb inn sky130_fd_pr__cap_mim_m3_1 w={2.3*sqrt(cc_scale)} l={2.3*sqrt(cc_scale)}

* DDA CMFB, X common mode as reference
* Its output cmo reaches the PMOS gates cmi outside the cell, where the stability bench opens the loop.
XMDA1 d1 outp ta vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; L=1 for DDA gain, so the CMFB loop gain stays above one at code 0
XMDA2 cmo xa ta vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDB1 d1 outn tb vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDB2 cmo xb tb vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDL1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; lvt keeps the DDA pairs saturated, sized near the sources' current density
XMDL2 cmo d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMPA outn cmi vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 ; 0.2 mA, wide for a small Vdsat under the output's upward swing
XMPB outp cmi vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* wire loads
CWXA xa vss 3f
CWXB xb vss 3f
CWOA outn vss 6f
CWOB outp vss 6f
.ends gain_cell
