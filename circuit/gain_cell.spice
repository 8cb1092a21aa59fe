* gain_cell: Cherry-Hooper cell, degenerated Gm1, triode PMOS feedback with a MIM across Rf, follower-buffered neutralization, DDA CMFB

.subckt gain_cell inp inn outp outn vctrl ccen cmo cmi ib vdd vss cc_scale=1 widening=0

* bias mirror, 25 uA reference
* Every tail and sink is a multiple of the W=8 diode at L=0.5, 8 um per 25 uA.
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; a wide diode keeps every tail's saturation voltage low at ss_hot_rlow
XMT1 t1 ib vss vss sky130_fd_pr__nfet_01v8 W=192 L=0.5 nf=24 ad=27.84 as=30.16 pd=199 ps=215.5 ; Gm1 tail, 0.6 mA, 24x
XMT2 t2 ib vss vss sky130_fd_pr__nfet_01v8 W=640 L=0.5 nf=80 ad=92.8 as=95.12 pd=663.2 ps=679.8 ; Gm2 tail, 2 mA, 80x
XMTFA fa ib vss vss sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; follower sink, 75 uA
XMTFB fb ib vss vss sky130_fd_pr__nfet_01v8 W=24 L=0.5 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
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
* The MIM (7.6 fF) and about 11 fF of drawn coupling between the output and X put the cell's
* dominant pole at 1/(2 pi Rf Cf) at the top code. The MIM was 11.5 fF before the cell was
* drawn and 9.2 fF in its first drawing; the redrawn cell and the switched Cc left the low
* codes room to peak, and 1.8 um took the chain's band at ss_hot from 599 to 618 MHz while
* the worst peaking rose from 0.89 to 1.01 dB (ss_cold).
XRFA1 outn rfa1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFA2 rfa1 rfa2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFA3 rfa2 xa vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFB1 outp rfb1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFB2 rfb1 rfb2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFB3 rfb2 xb vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XMFA xa vctrl outn vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=3 ad=3.093 as=3.093 pd=22.49 ps=22.49 ; equal to each servo replica device; wider holds vlow higher at ss_hot_rlow, narrower peaks less at the low codes
XMFB xb vctrl outp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=3 ad=3.093 as=3.093 pd=22.49 ps=22.49
XCFA outn xa sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XCFB outp xb sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8

* neutralization followers and Cc
* Cc cancels most of the cell's input capacitance at the top code, not only the Miller part
* of Cgd that Cc = Cgd(1+|Ad|)/(|Av Asf|-1) gives (10.7 fF, Cgd of a Gm1 device, at tt): the
* bootstrapped Cgs and the wiring dominate the input. At 39.6 fF (tt), 3.7 times Cgd, the
* chain's top-code band is 19 to 23% above its band with Cc removed, on the schematic.
* Below code 16 ccen (the code's top bit) switches Cc out. There the first two cells' gain is
* too low for their followers to cancel anything (|Av Asf| < 1), and the third cell's Cc,
* which does cancel, took the load off the second cell, whose wide loop then peaked the low
* codes by 0.46 dB more at tt.
* One side of each MIM is scaled with the kit's widening taken out, so that cc_scale scales
* the capacitance exactly: C = Ca (w+dw)(l+dw). The scaled rows pass cc_scale and the widening
* (sw_cap_mim_dw in um) through the wrapper gain_cell_schematic; the defaults draw 4.3 um.
XMSA vdd outn fa vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; lvt, so its sink keeps 150 mV of margin at ss_hot_rlow
XMSB vdd outp fb vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMEA ca ccen fa vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; W=4 and W=16 both bought less band at ss_cold, by their resistance and by their junctions on fa
XMEB cb ccen fb vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCCA ca inp sky130_fd_pr__cap_mim_m3_1 w={(4.3+widening)*cc_scale-widening} l=4.3
XCCB cb inn sky130_fd_pr__cap_mim_m3_1 w={(4.3+widening)*cc_scale-widening} l=4.3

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

* end-of-diffusion dummies
* Every matched island ends in a dummy finger on its own diffusion, so that its outer fingers
* see the same diffusion beyond them as its inner ones. Each dummy is an off device on that
* diffusion, its drain on the end strip's net and its gate and outer strip on the rail, and is
* listed here so that LVS matches the layout; each takes its island's finger width and length.
* Dummies with both strips on the end net were
* dropped: the extraction gave each such dummy its node's whole diffusion on top of the other
* devices' shares (22 um2 more on outn).
XDT1 ib vss vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
XDT2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
XDTFA fa vss vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
XDTDA ta vss vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
XDT3 vss vss vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
XDT4 vss vss vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
XDTDB tb vss vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
XDTFB fb vss vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
XDSA1 vdd vss vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29
XDSA2 fa vss vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29
XDSB1 vdd vss vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29
XDSB2 fb vss vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.29 ps=3.29
XDEA1 fa vss vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XDEA2 fa vss vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XDEB1 fb vss vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XDEB2 fb vss vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XDDA1 d1 vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XDDA2 d1 vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XDDB1 d1 vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XDDB2 d1 vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29
XD1A1 s1a vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.29 ps=6.29
XD1A2 s1a vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.29 ps=6.29
XD1B1 s1b vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.29 ps=6.29
XD1B2 s1b vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.29 ps=6.29
XD21 t2 vss vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
XD22 t2 vss vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.29 ps=8.29
XDL1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
XDL2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
XDL3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
XDL4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
XDFA1 xa vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5.335 L=0.35 nf=1 ad=0.7736 as=0.7736 pd=5.625 ps=5.625
XDFA2 outn vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5.335 L=0.35 nf=1 ad=0.7736 as=0.7736 pd=5.625 ps=5.625
XDFB1 outp vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5.335 L=0.35 nf=1 ad=0.7736 as=0.7736 pd=5.625 ps=5.625
XDFB2 xb vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5.335 L=0.35 nf=1 ad=0.7736 as=0.7736 pd=5.625 ps=5.625
XDP1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.29 ps=12.29
XDP2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.29 ps=12.29

.ends gain_cell
