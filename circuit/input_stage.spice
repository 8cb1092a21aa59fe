* input_stage: resistively loaded NMOS pair with a switched source degeneration and the offset loop's auxiliary pair

.subckt input_stage inp inn outp outn b2 b3 b4 auxp auxn ib vdd vss

* tails, 64x the reference per side: 48x to the main half, 16x to the auxiliary half
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTA sa ib vss vss sky130_fd_pr__nfet_01v8 W=192 L=0.5 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54 ; 1.2 mA
XMTB sb ib vss vss sky130_fd_pr__nfet_01v8 W=192 L=0.5 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54
XMTXA xa ib vss vss sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 ; 0.4 mA
XMTXB xb ib vss vss sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* input pair
XM1A outn inp sa vss sky130_fd_pr__nfet_01v8_lvt W=90 L=0.15 nf=15 ad=13.92 as=13.92 pd=100.64 ps=100.64
XM1B outp inn sb vss sky130_fd_pr__nfet_01v8_lvt W=90 L=0.15 nf=15 ad=13.92 as=13.92 pd=100.64 ps=100.64

* auxiliary pair at the input pair's current density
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

* M ladder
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
XRM4A0 Ma3 Mc vss sky130_fd_pr__res_high_po w=5.73 l=2.95
XRM4B0 Mb3 Mc vss sky130_fd_pr__res_high_po w=5.73 l=2.95
XSM0 sa sw0 sb vss sky130_fd_pr__nfet_01v8_lvt W=80 L=0.15 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
XSM1 Ma1 sw1 Mb1 vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XSM2 Ma2 sw2 Mb2 vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
XSM3 Ma3 sw3 Mb3 vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* X ladder
XRXFA0 xa Xfa vss sky130_fd_pr__res_high_po w=5.73 l=5.64
XRXFB0 xb Xfb vss sky130_fd_pr__res_high_po w=5.73 l=5.64
XRX1A0 Xfa Xa1 vss sky130_fd_pr__res_high_po w=5.73 l=7.03
XRX1B0 Xfb Xb1 vss sky130_fd_pr__res_high_po w=5.73 l=7.03
XRX2A0 Xa1 Xa2 vss sky130_fd_pr__res_high_po w=1.41 l=2.34
XRX2B0 Xb1 Xb2 vss sky130_fd_pr__res_high_po w=1.41 l=2.34
XRX3A0 Xa2 Xa3 vss sky130_fd_pr__res_high_po w=1.41 l=5.01
XRX3B0 Xb2 Xb3 vss sky130_fd_pr__res_high_po w=1.41 l=5.01
XRX4A0 Xa3 Xc vss sky130_fd_pr__res_high_po w=1.41 l=11.34
XRX4B0 Xb3 Xc vss sky130_fd_pr__res_high_po w=1.41 l=11.34
XSX0 Xfa sw0 Xfb vss sky130_fd_pr__nfet_01v8_lvt W=6.67 L=0.15 nf=1 ad=1.934 as=1.934 pd=13.92 ps=13.92
XSX1 Xa1 sw1 Xb1 vss sky130_fd_pr__nfet_01v8_lvt W=3.33 L=0.15 nf=1 ad=0.966 as=0.966 pd=7.24 ps=7.24
XSX2 Xa2 sw2 Xb2 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSX3 Xa3 sw3 Xb3 vss sky130_fd_pr__nfet_01v8_lvt W=1.33 L=0.15 nf=1 ad=0.386 as=0.386 pd=3.24 ps=3.24

* switch decode
XG0N0 sw0n b4 g00 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG0N1 g00 b3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG0P0 sw0n b4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG0P1 sw0n b3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD0N sw0 sw0n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD0P sw0 sw0n vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG1N b4n b4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1P b4n b4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1N sw1 b4n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1P sw1 b4n vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG2N0 sw2n b4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2N1 sw2n b3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2P0 sw2n b4 g20 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG2P1 g20 b3 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2N sw2 sw2n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2P sw2 sw2n vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG3N0 sw3n b4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3N1 sw3n b3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3N2 sw3n b2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3P0 sw3n b4 g30 vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XG3P1 g30 b3 g31 vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XG3P2 g31 b2 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD3N sw3 sw3n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3P sw3 sw3n vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
CWA outn vss 6f
CWB outp vss 6f
CWSA sa vss 4f
CWSB sb vss 4f
.ends input_stage
