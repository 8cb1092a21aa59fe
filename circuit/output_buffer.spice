* output_buffer: NMOS source followers into the sampling capacitors

.subckt output_buffer inp inn outp outn ib vdd vss

* sinks, 60x the reference
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a wider diode lowers the sinks' saturation voltage
XMTA outp ib vss vss sky130_fd_pr__nfet_01v8 W=240 L=0.5 nf=40 ad=34.8 as=36.54 pd=251.6 ps=264.2 ; 1.5 mA
XMTB outn ib vss vss sky130_fd_pr__nfet_01v8 W=240 L=0.5 nf=40 ad=34.8 as=36.54 pd=251.6 ps=264.2

* followers
XMFA vdd inp outp vss sky130_fd_pr__nfet_01v8_lvt W=120 L=0.25 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4 ; lvt and W=120 keep the output 0.36 V up at ff, 125 C, 1.62 V, and L=0.25 for offset
XMFB vdd inn outn vss sky130_fd_pr__nfet_01v8_lvt W=120 L=0.25 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4

* wire loads
CWA outp vss 10f
CWB outn vss 10f
.ends output_buffer
