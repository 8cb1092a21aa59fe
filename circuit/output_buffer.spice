* output_buffer: NMOS source followers into the sampling capacitors

.subckt output_buffer inp inn outp outn ib vdd vss

* sinks, 60x the reference
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a wider diode lowers the sinks' saturation voltage
XMTA outp ib vss vss sky130_fd_pr__nfet_01v8 W=240 L=0.5 nf=40 ad=34.8 as=36.54 pd=251.6 ps=264.2 ; 1.5 mA
XMTB outn ib vss vss sky130_fd_pr__nfet_01v8 W=240 L=0.5 nf=40 ad=34.8 as=36.54 pd=251.6 ps=264.2

* noise filter
* Each follower is the amplifier of a unity-gain Sallen-Key low-pass, with its own gate
* capacitance as the grounded capacitor. It cuts the noise that the chain passes above
* 1 GHz at the fast, hot crossings while it costs the band at ss_hot only about 16 MHz.
* The resistors are l=2.8 rather than the 3.2 unit, because the drawn gate's own wiring
* (about 17 fF) adds to that capacitor and took the buffer's edge at ss_hot from 959 to 798 MHz.
* At l=2.2 the chain's output noise reached 122.6 uV at ff_hot and 1.62 V, and 2.5 gave 121.0.
XR1A inp mida vss sky130_fd_pr__res_high_po w=1.41 l=2.8
XR2A mida gatea vss sky130_fd_pr__res_high_po w=1.41 l=2.8
XC1A mida outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 90 fF puts the pole pair near 1 GHz with Q 0.7 to 0.9, and 0.12 pF peaked the chain at ss_cold by 1.37 dB
XR1B inn midb vss sky130_fd_pr__res_high_po w=1.41 l=2.8
XR2B midb gateb vss sky130_fd_pr__res_high_po w=1.41 l=2.8
XC1B midb outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* followers
XMFA vdd gatea outp vss sky130_fd_pr__nfet_01v8_lvt W=120 L=0.25 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4 ; lvt and W=120 keep the output 0.36 V up at ff, 125 C, 1.62 V, and L=0.25 for offset
XMFB vdd gateb outn vss sky130_fd_pr__nfet_01v8_lvt W=120 L=0.25 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4

* dummy fingers
* Each island of the layout ends in a dummy finger on its own diffusion, gate on vss, its
* drain and source on the end strip's net.
XMDF1 vdd vss vdd vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDF2 vdd vss vdd vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDT1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDT2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDT3 vss vss vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDT4 vss vss vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDT5 vss vss vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDT6 vss vss vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDB1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDB2 ib vss ib vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends output_buffer
