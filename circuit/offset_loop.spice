* offset_loop: integrating offset cancellation, senses the third cell and pulls from the input loads

.subckt offset_loop senp senn corp corn ib iota vdd vss

* ib mirror, split correction tails
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; the tails' current density
XMTA tailp ib vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 ; 100 uA per side, wide for 50 mV of margin at ss_cold
XMTB tailn ib vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

* iota mirror
XMI iota iota vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; 5 uA from ibias
XMIT tail iota vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; 4 uA pair
XMIR ref iota vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 uA, the current of one mirror side

* sense OTA
* The mirror and the pair are kept small, so that the mirror pole (near 15 MHz)
* and the pair's own lag stay far above the crossover. Larger devices lag the
* loop by 20 to 30 degrees near 2 MHz and lift the passband there by up to 0.9 dB.
XRSP senp gatep vss sky130_fd_pr__res_high_po w=0.35 l=19 ; 20 kOhm hides the pair's 40 fF from the third cell
XRSN senn gaten vss sky130_fd_pr__res_high_po w=0.35 l=19
XM1 mir gatep tail vss sky130_fd_pr__nfet_01v8 W=1.5 L=5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; strong inversion at 2 uA, 1.7 mV offset sigma
XM2 int gaten tail vss sky130_fd_pr__nfet_01v8 W=1.5 L=5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP1 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; lvt keeps the pair saturated at ss_cold, 3.8 mV offset sigma at the input
XMP2 int mir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* correction reference
* A copy of the mirror diode at the same current, so the integrator rests
* where the mirror node sits and the OTA has no systematic offset.
XMR ref ref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XCR ref vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; 1.7 pF holds ref against corn kick and against XMCB's pull towards vss at 100 MHz

* integrator
* Both correction gates are held to vdd alone, by the diode and the
* capacitors, so a ripple on vdd moves them together and reaches the input
* loads as common mode only. A gate held to vss instead turns the ripple into
* a differential correction current. At power-up the integrator starts at vdd.
XCI1 int vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; 13.6 pF in all puts the crossover near 0.65 MHz at tt
XCI2 int vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCI3 int vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCI4 int vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCI5 int vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCI6 int vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCI7 int vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCI8 int vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* correction pair
XMCA corp int tailp vss sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; lvt, since the gates sit only about 0.72 V up at ss_cold
XMCB corn ref tailn vss sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XRD1 tailp deg vss sky130_fd_pr__res_high_po w=1.41 l=2.6 ; 1.7 kOhm between the sources in all, sets k near 0.2
XRD2 deg tailn vss sky130_fd_pr__res_high_po w=1.41 l=2.6

* wire loads
CWM mir vss 2f
CWT tail vss 2f
.ends offset_loop
