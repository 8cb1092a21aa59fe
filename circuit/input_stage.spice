* input_stage: resistively loaded NMOS pair

.subckt input_stage inp inn outp outn ib vdd vss

* tail, 96x the reference
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 W=192 L=0.5 nf=32 ad=27.84 as=29.58 pd=201.3 ps=213.9 ; 2.4 mA

* input pair
XM1A outn inp tail vss sky130_fd_pr__nfet_01v8_lvt W=60 L=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 ; lvt leaves the tail 0.3 V at a 1.1 V input, ss_cold
XM1B outp inn tail vss sky130_fd_pr__nfet_01v8_lvt W=60 L=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* loads, three units each
XRLA1 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRLA2 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRLA3 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRLB1 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRLB2 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRLB3 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* wire loads
CWA outn vss 6f
CWB outp vss 6f
CWT tail vss 4f
.ends input_stage
