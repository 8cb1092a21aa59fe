* input_stage: resistively loaded NMOS pair with switched degeneration and the offset loop's auxiliary pair

.subckt input_stage inp inn outp outn b2 b3 b4 auxp auxn ib vdd vss

* split tails, 48x the reference per side
* Each load carries 1.6 mA whatever the code or the correction, 1.2 mA from the input half and
* 0.4 mA from the auxiliary half, so cell 1's input common mode does not move.
* The tails are short (L=0.25 at the same W/L) because their drains sit on sa and sb, where
* every femtofarad bypasses the degeneration and lifts the low codes' gain above a few hundred MHz.
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA sa ib vss vss sky130_fd_pr__nfet_01v8 W=96 L=0.25 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54 ; 1.2 mA
XMTB sb ib vss vss sky130_fd_pr__nfet_01v8 W=96 L=0.25 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
XMTXA xa ib vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.25 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 0.4 mA
XMTXB xb ib vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.25 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* input pair
* W=90 at 1.2 mA keeps gm near 15 mS at ss_hot for the noise row (4.7 nV/rtHz there); lvt leaves
* the split tails room at a 1.0 V input common mode at ss_hot_rlow.
XM1A outn inp sa vss sky130_fd_pr__nfet_01v8_lvt W=90 L=0.15 nf=15 ad=13.92 as=13.92 pd=100.64 ps=100.64
XM1B outp inn sb vss sky130_fd_pr__nfet_01v8_lvt W=90 L=0.15 nf=15 ad=13.92 as=13.92 pd=100.64 ps=100.64

* auxiliary pair at the input pair's current density
* Driven by the offset loop (auxn is the integrator). Its source ladder is twelve times the main
* one in every state, so the correction it holds scales with the front's gain.
XMXA outn auxp xa vss sky130_fd_pr__nfet_01v8_lvt W=30 L=0.15 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
XMXB outp auxn xb vss sky130_fd_pr__nfet_01v8_lvt W=30 L=0.15 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74

* loads, four units each
XRLA1 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRLA2 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRLA3 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRLA4 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRLB1 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRLB2 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRLB3 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRLB4 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* degeneration ladder
* Switch k shorts the ladder at rung k, so the outermost closed switch sets the degeneration and
* each opened switch takes about 4.3 dB. No DC current flows in the ladder, so switching moves no
* bias point. The rung lengths were trimmed on the chain at tt for steps of 4.28, 4.29, 4.25,
* 4.54 and 3.45 dB; three and two parallel units in the first rungs keep their length above the
* kit's minimum. Switch widths fall with the rung's resistance (SM0 at 12 ohm is a sixth of rung 1,
* 78 ohm across both sides, at tt). Keep the switches small: their junctions and strips, with the
* tails', bypass the ladder above a few hundred MHz and lift the low codes' peaking. SM0 was tried
* at half its width, which cut that peaking but took 0.5 dB off the step at code 24 and let the
* step fall below zero under mismatch.
XRM1A0 sa Ma1 vss sky130_fd_pr__res_high_po w=5.73 l=0.78
XRM1B0 sb Mb1 vss sky130_fd_pr__res_high_po w=5.73 l=0.78
XRM1A1 sa Ma1 vss sky130_fd_pr__res_high_po w=5.73 l=0.78
XRM1B1 sb Mb1 vss sky130_fd_pr__res_high_po w=5.73 l=0.78
XRM1A2 sa Ma1 vss sky130_fd_pr__res_high_po w=5.73 l=0.78
XRM1B2 sb Mb1 vss sky130_fd_pr__res_high_po w=5.73 l=0.78
XRM2A0 Ma1 Ma2 vss sky130_fd_pr__res_high_po w=5.73 l=1.11
XRM2B0 Mb1 Mb2 vss sky130_fd_pr__res_high_po w=5.73 l=1.11
XRM2A1 Ma1 Ma2 vss sky130_fd_pr__res_high_po w=5.73 l=1.11
XRM2B1 Mb1 Mb2 vss sky130_fd_pr__res_high_po w=5.73 l=1.11
XRM3A0 Ma2 Ma3 vss sky130_fd_pr__res_high_po w=5.73 l=0.8
XRM3B0 Mb2 Mb3 vss sky130_fd_pr__res_high_po w=5.73 l=0.8
XRM4A0 Ma3 Ma4 vss sky130_fd_pr__res_high_po w=5.73 l=2.95
XRM4B0 Mb3 Mb4 vss sky130_fd_pr__res_high_po w=5.73 l=2.95
XRM5A0 Ma4 Mc vss sky130_fd_pr__res_high_po w=5.73 l=5.43
XRM5B0 Mb4 Mc vss sky130_fd_pr__res_high_po w=5.73 l=5.43
XSM0 sa sw0 sb vss sky130_fd_pr__nfet_01v8_lvt W=80 L=0.15 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
XSM1 Ma1 sw1 Mb1 vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XSM2 Ma2 sw2 Mb2 vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
XSM3 Ma3 sw3 Mb3 vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XSM4 Ma4 sw4 Mb4 vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* auxiliary ladder, a fixed part and twelve times the main rungs
XRXFA0 xa Xfa vss sky130_fd_pr__res_high_po w=5.73 l=5.64
XRXFB0 xb Xfb vss sky130_fd_pr__res_high_po w=5.73 l=5.64
XRX1A0 Xfa Xa1 vss sky130_fd_pr__res_high_po w=5.73 l=7.03
XRX1B0 Xfb Xb1 vss sky130_fd_pr__res_high_po w=5.73 l=7.03
XRX2A0 Xa1 Xa2 vss sky130_fd_pr__res_high_po w=1.41 l=2.34
XRX2B0 Xb1 Xb2 vss sky130_fd_pr__res_high_po w=1.41 l=2.34
XRX3A0 Xa2 Xa3 vss sky130_fd_pr__res_high_po w=1.41 l=5.01
XRX3B0 Xb2 Xb3 vss sky130_fd_pr__res_high_po w=1.41 l=5.01
XRX4A0 Xa3 Xa4 vss sky130_fd_pr__res_high_po w=1.41 l=11.34
XRX4B0 Xb3 Xb4 vss sky130_fd_pr__res_high_po w=1.41 l=11.34
XRX5A0 Xa4 Xc vss sky130_fd_pr__res_high_po w=1.41 l=18.64
XRX5B0 Xb4 Xc vss sky130_fd_pr__res_high_po w=1.41 l=18.64
XSX0 Xfa sw0 Xfb vss sky130_fd_pr__nfet_01v8_lvt W=6.67 L=0.15 nf=1 ad=1.934 as=1.934 pd=13.92 ps=13.92
XSX1 Xa1 sw1 Xb1 vss sky130_fd_pr__nfet_01v8_lvt W=3.33 L=0.15 nf=1 ad=0.966 as=0.966 pd=7.24 ps=7.24
XSX2 Xa2 sw2 Xb2 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSX3 Xa3 sw3 Xb3 vss sky130_fd_pr__nfet_01v8_lvt W=1.33 L=0.15 nf=1 ad=0.386 as=0.386 pd=3.24 ps=3.24
XSX4 Xa4 sw4 Xb4 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output pole of the low codes
* Below code 8 (sw4 open) the switch joins two MIM capacitors across the outputs. The drawn
* capacitance on sa, sb and the ladder's nodes makes a zero with the ladder near 1 GHz at these
* codes, and the pole that the capacitors add at the outputs cancels most of it. The switch
* sits between the bottom plates, so an open switch leaves only the plates' own capacitance in
* series on outn and outp. The 11 um MIMs held the chain's low-code peaking to 0.85 dB at tt with
* SM0 at full width (10 um gave 0.70 dB with SM0 at half width, which the step at code 24 did not
* allow); the switch is minimum size, and its width was not swept.
XCPA outn cpa sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCPB outp cpb sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XSP cpa sw4n cpb vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch decode
* sw0 closed from code 24, sw1 from 20, sw2 from 16, sw3 from 12, sw4 from 8
XI4N b4n b4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4P b4n b4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG0N0 sw0n b4 g00 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG0N1 g00 b3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG0P0 sw0n b4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG0P1 sw0n b3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD0N sw0 sw0n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD0P sw0 sw0n vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG1AN0 low23 b3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1AN1 low23 b2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1AP0 low23 b3 g1a0 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG1AP1 g1a0 b2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG1N0 sw1 b4n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1N1 sw1 low23 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1P0 sw1 b4n g10 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG1P1 g10 low23 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2N sw2 b4n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2P sw2 b4n vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG3AN0 high23n b3 g3a0 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3AN1 g3a0 b2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3AP0 high23n b3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3AP1 high23n b2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3N0 sw3 b4n g30 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3N1 g30 high23n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3P0 sw3 b4n vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG3P1 sw3 high23n vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG4N0 sw4n b4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4N1 sw4n b3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4P0 sw4n b4 g40 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG4P1 g40 b3 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD4N sw4 sw4n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4P sw4 sw4n vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58


* dummy fingers ending the matched islands, off devices with the drain on the end strip's net
XDP0 sa vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDP1 sa vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDP2 sa vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDP3 sa vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDP4 sa vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDP5 outn vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDP6 sb vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDP7 sb vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDP8 sb vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDP9 sb vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDP10 sb vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDP11 outp vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDX0 xa vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDX1 xa vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDX2 xa vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDX3 outn vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDX4 xb vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDX5 xb vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDX6 xb vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDX7 outp vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDT0 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDT1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDT2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDT3 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDB0 vss vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDB1 ib vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends input_stage
