* offset_loop: integrating offset cancellation, senses the third cell and pulls from the input loads

.subckt offset_loop senp senn corp corn ib iota vdd vss

* ib mirror, split correction tails
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA tailp ib vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; 100 uA per side, 200 uA in all
XMTB tailn ib vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* iota mirror
XMI iota iota vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; 5 uA from ibias
XMIT tail iota vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 uA pair
XMIR ref iota vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA, the current of one mirror side

* sense OTA
XRSP senp gatep vss sky130_fd_pr__res_high_po w=0.35 l=19 ; 20 kOhm hides the pair's 80 fF from the third cell
XRSN senn gaten vss sky130_fd_pr__res_high_po w=0.35 l=19
XM1 mir gatep tail vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; long pair, 0.25 V overdrive at 1 uA, about 2.2 mV offset sigma
XM2 int gaten tail vss sky130_fd_pr__nfet_01v8 W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP1 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; lvt keeps the pair saturated at ss_cold
XMP2 int mir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* correction reference
* A copy of the mirror diode at the same current, so the integrator rests
* where the mirror node sits and the OTA has no systematic offset.
XMR ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XCR ref vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; holds ref against corn kick through XMCB

* integrator
XCI1 int vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; 6.8 pF in all puts the loop's crossover near 0.7 MHz at tt
XCI2 int vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCI3 int vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCI4 int vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* correction pair
XMCA corp int tailp vss sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; lvt, since the gates sit only about 0.8 V up at ss_cold
XMCB corn ref tailn vss sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XRD1 tailp deg vss sky130_fd_pr__res_high_po w=1.41 l=2.6 ; 1.7 kOhm between the sources in all, sets k near 0.2
XRD2 deg tailn vss sky130_fd_pr__res_high_po w=1.41 l=2.6

* wire loads
CWM mir vss 2f
CWT tail vss 2f
.ends offset_loop
