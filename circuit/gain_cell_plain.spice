* gain_cell_plain: the gain cell with plain neutralization, for comparison only

* Every device but the neutralization is gain_cell's, size for size. It is a copy rather
* than an instance because its Cc lands on X, which the drawn cell does not bring out.

.subckt gain_cell_plain inp inn outp outn vctrl cmo cmi ib vdd vss

* bias mirror, 25 uA reference
* Every tail and sink is a multiple of the W=8 diode at L=0.5, 8 um per 25 uA.
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; a wide diode keeps every tail's saturation voltage low at ss_hot_rlow
XMT1 t1 ib vss vss sky130_fd_pr__nfet_01v8 W=192 L=0.5 nf=24 ad=27.84 as=30.16 pd=199 ps=215.5 ; Gm1 tail, 0.6 mA, 24x
XMT2 t2 ib vss vss sky130_fd_pr__nfet_01v8 W=640 L=0.5 nf=80 ad=92.8 as=95.12 pd=663.2 ps=679.8 ; Gm2 tail, 2 mA, 80x
XMTDA ta ib vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; DDA tail, 25 uA per pair
XMTDB tb ib vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Gm1 pair into X, degenerated
* Half a unit in each source leg to a common tail: the pair steers fully only at about
* 0.3 V of differential input, and its gm falls to 1/(1/gm + 0.5 unit), so the cell gain
* leans on resistor ratios. The tail's noise stays common mode, which split tails with
* a resistor between them would not: their two tails' noise is differential and made
* cell 1 half the chain's noise. The legs cost 0.14 V of tail headroom, which the lvt pair
* gives back.
XM1A xa inp s1a vss sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XM1B xb inn s1b vss sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XRSA1 s1a t1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2 ; two units in parallel per leg
XRSA2 s1a t1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRSB1 s1b t1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRSB2 s1b t1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
* R1 is 1.5 units, two strings of three; 0.3 mA drops 0.45 units-mA, as the vcm replica
XR1A1 vdd r1a1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR1A2 r1a1 r1a2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR1A3 r1a2 xa vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR1A4 vdd r1a3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR1A5 r1a3 r1a4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR1A6 r1a4 xa vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR1B1 vdd r1b1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR1B2 r1b1 r1b2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR1B3 r1b2 xb vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR1B4 vdd r1b3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR1B5 r1b3 r1b4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR1B6 r1b4 xb vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* Gm2 pair, physical output of the inp half is outn
* Wide and at L=0.25 for loop gain (gm2 against the output's conductances) and a low Vgs,
* which keeps the 2 mA tail saturated at ss_hot_rlow.
XM2A outn xa t2 vss sky130_fd_pr__nfet_01v8 W=96 L=0.25 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
XM2B outp xb t2 vss sky130_fd_pr__nfet_01v8 W=96 L=0.25 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
XR2A vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.2 ; R2 is one unit; the PMOS sources carry the rest of the Gm2 current
XR2B vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* feedback: Rf0 of three units parallel to the triode PMOS, and a MIM across each
* The same 9.2 fF MIM as gain_cell's, so the two cells differ in their neutralization alone.
XRFA1 outn rfa1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFA2 rfa1 rfa2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFA3 rfa2 xa vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFB1 outp rfb1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFB2 rfb1 rfb2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFB3 rfb2 xb vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XMFA xa vctrl outn vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=3 ad=3.093 as=3.093 pd=22.49 ps=22.49 ; equal to each servo replica device; wider holds vlow higher at ss_hot_rlow, narrower peaks less at the low codes
XMFB xb vctrl outp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=3 ad=3.093 as=3.093 pd=22.49 ps=22.49
XCFA outn xa sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XCFB outp xb sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* plain neutralization, Cc from each input gate to the opposite X
* Cc = Cgd of a Gm1 device, 10.7 fF, the same MIM as gain_cell's. It was to be sized at tt
* and the top code for the mended chain's peaking, but neither chain peaks above 100 MHz
* there with any Cc from 0.25 to 133 fF, so Cgd stands. Design notes, "Plain-neutralization
* comparison", gives the code-0 figures.
* One side is scaled with the kit's widening taken out, as in gain_cell.
XCCA inp xb sky130_fd_pr__cap_mim_m3_1 w={(2.17+sw_cap_mim_dw*1e6)*cc_scale-sw_cap_mim_dw*1e6} l=2.17
XCCB inn xa sky130_fd_pr__cap_mim_m3_1 w={(2.17+sw_cap_mim_dw*1e6)*cc_scale-sw_cap_mim_dw*1e6} l=2.17

* DDA CMFB, X common mode as reference
* Its output cmo reaches the PMOS gates cmi outside the cell, where the stability bench opens the loop.
XMDA1 d1 outp ta vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58 ; L=1 for DDA gain, so the CMFB loop gain stays above one at code 0; two fingers as drawn
XMDA2 cmo xa ta vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58
XMDB1 d1 outn tb vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58
XMDB2 cmo xb tb vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58
XMDL1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; lvt keeps the DDA pairs saturated
XMDL2 cmo d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* PMOS sources: about 0.7 mA each at tt, so that R2 can be one unit and the Gm2 tail 2 mA;
* L=0.5 for output resistance, which sets the loop gain of the feedback stage.
XMPA outn cmi vdd vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=0.5 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
XMPB outp cmi vdd vdd sky130_fd_pr__pfet_01v8_lvt W=96 L=0.5 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

.ends gain_cell_plain
