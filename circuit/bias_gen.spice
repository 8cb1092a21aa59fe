* bias_gen: constant-gm beta multiplier, PMOS mirror outputs, vcm load replica

.subckt bias_gen ibias ib_in ib_c1 ib_c2 ib_c3 ib_out ib_dac ib_oc iota vcm vdd vss

* ibias diode
* Its gate also holds the core cascode at about 1.05 V.
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* iota, 1/20 of ibias
* Five one-finger units in series make the 1/20 ratio against the four-finger diode.
XMI1 pref ibias si1 vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 si1 ibias si2 vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3 si2 ibias si3 vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI4 si3 ibias si4 vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI5 si4 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPI iota pref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.3 L=2 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; trims the series stack to 5 uA

* beta multiplier core
* Strong-inversion core: M1 is two units, M2 eight units of W=4 L=1.5, drawn as one
* common-centroid array, and the PMOS mirror runs M1 at 4x the 25 uA of M2, so the
* density ratio K is 16. The resistor, eleven load units in series, carries 0.27 V at tt
* and at least 0.2 V at every corner, so a few millivolts of offset between M1 and M2
* move the reference by about 1% instead of the 4 to 7% of the first cut's 76 mV.
* M2 sits in its own p-well (deep n-well) with its bulk on source2: with the bulk at vss
* the body effect took 20 to 40 mV off the resistor at the slow corners.
* Unlike the first cut's weak-inversion core, this one makes a current that follows 1/R
* more than gm: the gain cells and the input stage get their gain from resistor ratios
* and loop gain, and what they need from the bias is a load drop I*R that varies little
* (0.31 to 0.58 V over the corners for the cells' X nodes).
XMN1A gate_n gate_n vss vss sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 100 uA
XMN1B gate_n gate_n vss vss sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2A drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 25 uA in all
XMN2B drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2C drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2D drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2E drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2F drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2G drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2H drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 gate_p ibias drain2 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; holds drain2 near 0.3 V
XR1 source2 r1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR5 r4 r5 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR6 r5 r6 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR7 r6 r7 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR8 r7 r8 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR9 r8 r9 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR10 r9 r10 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR11 r10 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XMP1 gate_n gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; 4x
XMP2 gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* start-up
* ibias pulls on gate_p until the core conducts, then the sense device
* grounds kick and the switch is off with zero gate drive.
XMPK kick pref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA pull-up
XMSN kick gate_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSW gate_p kick start vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSS start ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 25 uA kick

* bias outputs, 25 uA each
XMO1 ib_in gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMO2 ib_c1 gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMO3 ib_c2 gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMO4 ib_c3 gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMO5 ib_out gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMO6 ib_dac gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMO7 ib_oc gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* vcm load replica
* One load unit at 0.45 mA drops what R1 (1.5 units at 0.3 mA) drops in the cells. Below
* it a scaled copy of a Gm1 half circuit, an lvt device 1.5 times a Gm1 device with a third
* of a unit in its source (two thirds of the cell's leg), puts the sink's drain where the
* cells' Gm1 tails sit, so the 18x ratio holds and the sink is saturated at ss_hot_rlow.
XMO8 vref gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMVD vref vref vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; the cells' reference diode
XMVG vcm vcm vsl vss sky130_fd_pr__nfet_01v8_lvt W=72 L=0.15 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06
XRVS1 vsl tail vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRVS2 vsl tail vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRVS3 vsl tail vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XMVS tail vref vss vss sky130_fd_pr__nfet_01v8 W=144 L=0.5 nf=18 ad=20.88 as=23.2 pd=149.2 ps=165.8 ; 0.45 mA, 18x
XRV vdd vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* wire loads
CWGP gate_p vss 10f
CWGN gate_n vss 5f
CWD2 drain2 vss 2f
CWK kick vss 2f
.ends bias_gen
