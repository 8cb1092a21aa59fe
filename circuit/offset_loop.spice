* offset_loop: integrating offset cancellation, senses the third cell and drives the input stage's auxiliary pair

.subckt offset_loop senp senn int ref ib iota vdd vss

* iota mirror
XMI iota iota vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; 5 uA from ibias
XMIT tail iota vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; 4 uA pair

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
* The auxiliary pair needs its gates near the input's common mode, so ref sits a fixed drop
* below vdd rather than on a PMOS diode, and int rests beside it with room to swing either
* way. The drop is taken from iota, which follows the bench's ibias: a constant-gm current
* in the resistor gave 0.55 V at ss_cold but 1.0 V at ff_hot, and int then ran out of room.
XMIR ref iota vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; 4 uA
XRR vdd ref vss sky130_fd_pr__res_high_po w=0.35 l=128 ; 125 kOhm, 0.5 V, one narrow strip where the 1 kOhm unit would take 125 in series
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; terminates the bias output, unused

* integrator and reference capacitors
* Both correction gates see the same capacitance to vdd, and each is fed from vdd (the OTA's
* PMOS, the resistor), so a ripple on vdd moves them together and a wake-up kick moves them
* alike. At power-up the integrator starts at vdd.
XCI1 int vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; 13.6 pF in all
XCI2 int vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCI3 int vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCI4 int vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCI5 int vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCI6 int vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCI7 int vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCI8 int vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCR1 ref vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCR2 ref vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCR3 ref vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCR4 ref vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCR5 ref vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCR6 ref vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCR7 ref vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCR8 ref vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* wire loads
CWM mir vss 2f
CWT tail vss 2f
.ends offset_loop
