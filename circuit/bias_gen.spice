* bias_gen: constant-gm beta multiplier, PMOS mirror outputs, vcm load replica

.subckt bias_gen ibias ib_in ib_c1 ib_c2 ib_c3 ib_out ib_dac ib_oc iota vcm vdd vss

* ibias diode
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
* M1 is two units and M2 sixteen units of W=4 L=1.5, drawn as one common-centroid array.
* The mirror runs M1 at 27/8 of M2's current, so the density ratio K is 27. The resistor,
* thirteen load units, carries 0.31 V at tt and at least 0.21 V at every corner, so a few
* millivolts of offset between M1 and M2 move the reference by about 1%.
* M2 sits in its own p-well (deep n-well) with its bulk on source2, because with the bulk
* at vss the body effect took 20 to 40 mV off the resistor at the slow corners.
* The current follows 1/(mu R^2), from 0.6 of tt at ss_cold to 1.9 at ff_hot.
XMN1A gate_n gate_n vss vss sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 84 uA
XMN1B gate_n gate_n vss vss sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2A drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 25 uA in all
XMN2B drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2C drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2D drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2E drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2F drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2G drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2H drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2I drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2J drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2K drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2L drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2M drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2N drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2O drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2P drain2 gate_n source2 source2 sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
XR11 r10 r11 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR12 r11 r12 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XR13 r12 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* M2's cascode
* Four lvt units hold drain2 0.16 to 0.36 V above source2 over the corners, which keeps
* M2 at least 100 mV into saturation. A fifth unit beside them carries the start-up sense
* current and sees the same gate and source.
XMC2A gate_p vcasc drain2 vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMC2B gate_p vcasc drain2 vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMC2C gate_p vcasc drain2 vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMC2D gate_p vcasc drain2 vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMCS sense vcasc drain2 vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* cascode bias
* A copy of half the mirror current through an lvt diode at sixteen times the cascode's
* density, on 34 load units, puts vcasc near 1.1 V at tt. The resistor tracks source2, and
* the diode's extra overdrive tracks M2's saturation voltage.
XMPC vcasc gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMCD vcasc vcasc vbot vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRC1 vbot rc1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC2 rc1 rc2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC3 rc2 rc3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC4 rc3 rc4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC5 rc4 rc5 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC6 rc5 rc6 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC7 rc6 rc7 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC8 rc7 rc8 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC9 rc8 rc9 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC10 rc9 rc10 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC11 rc10 rc11 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC12 rc11 rc12 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC13 rc12 rc13 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC14 rc13 rc14 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC15 rc14 rc15 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC16 rc15 rc16 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC17 rc16 rc17 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC18 rc17 rc18 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC19 rc18 rc19 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC20 rc19 rc20 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC21 rc20 rc21 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC22 rc21 rc22 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC23 rc22 rc23 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC24 rc23 rc24 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC25 rc24 rc25 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC26 rc25 rc26 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC27 rc26 rc27 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC28 rc27 rc28 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC29 rc28 rc29 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC30 rc29 rc30 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC31 rc30 rc31 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC32 rc31 rc32 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC33 rc32 rc33 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRC34 rc33 vss vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* PMOS mirror
XMP1 gate_n gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=135 L=1 nf=27 ad=20.3 as=20.3 pd=148.12 ps=148.12 ; 27/8
XMP2 gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* start-up
* The sense unit pulls 0.5 uA from ibias off `sense` once M2's branch conducts, so `alive`
* rises and the kick lets go. Sensing on gate_n would release it as soon as the kick
* itself lifts gate_n, with the cascode still starved and M2 dead.
XMPU sense pref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA
XMSP alive sense vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA alive ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPK kick pref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN kick alive vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSW gate_p kick start vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSS start ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 25 uA kick

* bias outputs, 25 uA each
* The mirror is wide and short (W=40 L=1) so that its gate sits high enough for the
* cascode at the slow, hot, low-supply crossing with low resistors, where the core runs
* at 42 uA.
XMO1 ib_in gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMO2 ib_c1 gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMO3 ib_c2 gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMO4 ib_c3 gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMO5 ib_out gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMO6 ib_dac gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMO7 ib_oc gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* vcm load replica
* One load unit at 0.45 mA drops what R1 (1.5 units at 0.3 mA) drops in the cells. Below
* it a scaled copy of a Gm1 half circuit, an lvt device 1.5 times a Gm1 device with a third
* of a unit in its source (two thirds of the cell's leg), puts the sink's drain where the
* cells' Gm1 tails sit, so the 18x ratio holds and the sink is saturated at ss_hot_rlow.
XMO8 vref gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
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
CWC vcasc vss 2f
.ends bias_gen
