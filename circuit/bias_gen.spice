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
* The gm device is one 7 um finger at L=0.15 like the Gm1 pair, so its gm/I
* follows the gain cells over corners. Its branch runs 5.5x the 25 uA unit.
XMN1 gate_n gate_n vss vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 140 uA
XMN2 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 25 uA
XMC2 gate_p ibias drain2 vss sky130_fd_pr__nfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; holds drain2 near 0.3 V
XR1 source2 r1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR3 r2 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XMP1 gate_n gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=55 L=2 nf=11 ad=8.7 as=8.7 pd=63.48 ps=63.48 ; 5.5x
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
XMO8 vref gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMVD vref vref vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* A diode-connected copy of half a Gm1 device puts the sink drain near
* 0.55 V, where the cell tails sit, so the 18x ratio holds.
XMVG vcm vcm tail vss sky130_fd_pr__nfet_01v8 W=14 L=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XMVS tail vref vss vss sky130_fd_pr__nfet_01v8 W=36 L=0.5 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32 ; 0.45 mA, 18x
XRV vdd vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* wire loads
CWGP gate_p vss 10f
CWGN gate_n vss 5f
CWD2 drain2 vss 2f
CWK kick vss 2f
.ends bias_gen
