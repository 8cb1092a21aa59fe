* gain_dac: 5-bit resistor-string DAC for the gain cells' vctrl, from a threshold replica down to a servoed vlow

* Three loops are brought out open and closed by wiring in vga: vcmb to feedback (vcm buffer),
* hold to follow (code-0 servo) and mirror to sink (vlow driver).
* ccen: the top bit, buffered for the gain cells' Cc switches
.subckt gain_dac b0 b1 b2 b3 b4 vcm vctrl ccen ib vcmb feedback hold follow mirror sink vdd vss

* bias mirror, 25 uA reference
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 W=48 L=6 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 ; long, so the servo's two sinks match
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 W=72 L=6 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32 ; 37.5 uA
XMTS tails ib vss vss sky130_fd_pr__nfet_01v8 W=12 L=6 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 6 uA
XMTP pbias ib vss vss sky130_fd_pr__nfet_01v8 W=48 L=6 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 ; 25 uA into the fold source's diode
XMTC casc ib vss vss sky130_fd_pr__nfet_01v8 W=24 L=6 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 ; 12.5 uA into the cascode's diode
XMPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; 1:2.5 with the fold source, so the fold carries 62 uA
XMCB casc casc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; weak diode, sets the fold about 0.4 V below vdd

* vcm buffer, two stages
XM1 first vcm tail vss sky130_fd_pr__nfet_01v8 W=24 L=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; large pair and load, about 2 mV offset sigma
XM2 mirror_b feedback tail vss sky130_fd_pr__nfet_01v8 W=24 L=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XML1 mirror_b mirror_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; lvt leaves the pair 0.3 V at ss_cold
XML2 first mirror_b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMO vcmb first vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 ; carries the string and servo currents; narrow enough that its gate leaves the first stage 50 mV at ff_hot
XCC first zero sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 0.4 pF
XRZ zero vcmb vss sky130_fd_pr__res_high_po w=0.35 l=8.2 ; 9 kOhm puts the zero near the output pole, 60 degrees or more

* threshold replica
* Its gate is code 30's tap, one segment below the top of the string.
XMR vrep t20 vcmb vdd sky130_fd_pr__pfet_01v8_lvt W=640 L=0.35 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.1 ; 40 Rf devices wide, so the string current holds it just below the Rf threshold

* code-0 servo: replica Rf stack against the reference, equal sinks
* At vlow each Rf device conducts N P / S unit conductances, with N stack devices and P strings
* of S units, here 2 x 3 / 8 = 0.75. Below one unit vlow rises, which keeps the sink XMK
* saturated at ss_hot_rlow. Code 0 sits on a tap above vlow, so the ratio no longer sets the
* code-0 gain by itself.
XMS1 rep1 vlow vcmb vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=3 ad=3.093 as=3.093 pd=22.49 ps=22.49 ; each exactly one Rf device
XMS2 na vlow rep1 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=3 ad=3.093 as=3.093 pd=22.49 ps=22.49
XRFA1 vcmb refa1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFA2 refa1 refa2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFA3 refa2 refa3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFA4 refa3 refa4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFA5 refa4 refa5 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFA6 refa5 refa6 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFA7 refa6 refa7 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFA8 refa7 nb vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFB1 vcmb refb1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFB2 refb1 refb2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFB3 refb2 refb3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFB4 refb3 refb4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFB5 refb4 refb5 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFB6 refb5 refb6 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFB7 refb6 refb7 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFB8 refb7 nb vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFC1 vcmb refc1 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFC2 refc1 refc2 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFC3 refc2 refc3 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFC4 refc3 refc4 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFC5 refc4 refc5 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFC6 refc5 refc6 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFC7 refc6 refc7 vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XRFC8 refc7 nb vss sky130_fd_pr__res_high_po w=1.41 l=3.2
XMSA na ib vss vss sky130_fd_pr__nfet_01v8 W=40 L=6 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; 21 uA, a 56 mV drop at tt; 240 um2 each, long for matching
XMSB nb ib vss vss sky130_fd_pr__nfet_01v8 W=40 L=6 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* servo amplifier, two stages
XMA1 amp na tails vss sky130_fd_pr__nfet_01v8 W=160 L=5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 ; 800 um2 in weak inversion, 0.17 mV offset sigma
XMA2 load nb tails vss sky130_fd_pr__nfet_01v8 W=160 L=5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
XMLA1 amp load vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; long, low gm against the pair's
XMLA2 load load vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMH hold amp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; load's current density, no systematic offset
XMTH hold ib vss vss sky130_fd_pr__nfet_01v8 W=24 L=6 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 ; 12.5 uA, what XMH carries at the load's current density
* The hold capacitor closes the second stage as an integrator, so hold is a stiff node for the
* driver while the servo crosses over below 1 MHz.
XCH1 hold amp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 5.4 pF in all
XCH2 hold amp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCH3 hold amp sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vlow driver, a flipped voltage follower folded into a 1:10 mirror
XMIP fold pbias vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; 62 uA
XMF fold follow vlow vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; the follower, its source is vlow
XMC mirror casc fold vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; folds the follower's current into the mirror; short, to keep the fold node fast
XMD mirror mirror vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:10 with the sink
XMK vlow sink vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; sinks the string current and the charge of a step to code 0
* 5.4 pF takes the Rf gates' charge on a step to code 0 until the driver has sunk it. The third
* capacitor also holds the driver's phase margin at ff_cold_rhigh, where vlow sits highest.
XCD1 vlow vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2 vlow vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3 vlow vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* resistor string
* Two resistors in parallel per segment. Each resistor's ends add about 1.3 um to its length,
* so a single 0.5 um resistor was too coarse a step for the front replays.
* The taps were placed on the chain's gain against vctrl at every corner, for steps near 1 dB.
* Code 0's tap sets the range at ss_hot_rlow.
XRS0A t1 vlow vss sky130_fd_pr__res_high_po w=5.73 l=43.35
XRS0B t1 vlow vss sky130_fd_pr__res_high_po w=5.73 l=43.35
XRS1A t2 t1 vss sky130_fd_pr__res_high_po w=5.73 l=5.05
XRS1B t2 t1 vss sky130_fd_pr__res_high_po w=5.73 l=5.05
XRS2A t3 t2 vss sky130_fd_pr__res_high_po w=5.73 l=2.30
XRS2B t3 t2 vss sky130_fd_pr__res_high_po w=5.73 l=2.30
XRS3A t4 t3 vss sky130_fd_pr__res_high_po w=5.73 l=2.41
XRS3B t4 t3 vss sky130_fd_pr__res_high_po w=5.73 l=2.41
XRS4A t5 t4 vss sky130_fd_pr__res_high_po w=5.73 l=0.53
XRS4B t5 t4 vss sky130_fd_pr__res_high_po w=5.73 l=0.53
XRS5A t6 t5 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
XRS5B t6 t5 vss sky130_fd_pr__res_high_po w=5.73 l=1.27
XRS6A t7 t6 vss sky130_fd_pr__res_high_po w=5.73 l=1.33
XRS6B t7 t6 vss sky130_fd_pr__res_high_po w=5.73 l=1.33
XRS7A t8 t7 vss sky130_fd_pr__res_high_po w=5.73 l=0.73
XRS7B t8 t7 vss sky130_fd_pr__res_high_po w=5.73 l=0.73
XRS8A t9 t8 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRS8B t9 t8 vss sky130_fd_pr__res_high_po w=5.73 l=1.00
XRS9A t10 t9 vss sky130_fd_pr__res_high_po w=5.73 l=2.77
XRS9B t10 t9 vss sky130_fd_pr__res_high_po w=5.73 l=2.77
XRS10A t11 t10 vss sky130_fd_pr__res_high_po w=5.73 l=1.95
XRS10B t11 t10 vss sky130_fd_pr__res_high_po w=5.73 l=1.95
XRS11A t12 t11 vss sky130_fd_pr__res_high_po w=5.73 l=0.60
XRS11B t12 t11 vss sky130_fd_pr__res_high_po w=5.73 l=0.60
XRS12A t13 t12 vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRS12B t13 t12 vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRS13A t14 t13 vss sky130_fd_pr__res_high_po w=5.73 l=0.54
XRS13B t14 t13 vss sky130_fd_pr__res_high_po w=5.73 l=0.54
XRS14A t15 t14 vss sky130_fd_pr__res_high_po w=5.73 l=1.42
XRS14B t15 t14 vss sky130_fd_pr__res_high_po w=5.73 l=1.42
XRS15A t16 t15 vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRS15B t16 t15 vss sky130_fd_pr__res_high_po w=5.73 l=0.79
XRS16A t17 t16 vss sky130_fd_pr__res_high_po w=5.73 l=3.74
XRS16B t17 t16 vss sky130_fd_pr__res_high_po w=5.73 l=3.74
XRS17A t18 t17 vss sky130_fd_pr__res_high_po w=5.73 l=0.60
XRS17B t18 t17 vss sky130_fd_pr__res_high_po w=5.73 l=0.60
XRS18A t19 t18 vss sky130_fd_pr__res_high_po w=5.73 l=7.39
XRS18B t19 t18 vss sky130_fd_pr__res_high_po w=5.73 l=7.39
XRS19A t20 t19 vss sky130_fd_pr__res_high_po w=5.73 l=10.66
XRS19B t20 t19 vss sky130_fd_pr__res_high_po w=5.73 l=10.66
XRS20A vrep t20 vss sky130_fd_pr__res_high_po w=5.73 l=9.53
XRS20B vrep t20 vss sky130_fd_pr__res_high_po w=5.73 l=9.53

* complementary bits
XIN0N b0n b0 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN0P b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIT0N b0t b0n vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIT0P b0t b0n vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIN1N b1n b1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN1P b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIT1N b1t b1n vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIT1P b1t b1n vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIN2N b2n b2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2P b2n b2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIT2N b2t b2n vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIT2P b2t b2n vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIN3N b3n b3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN3P b3n b3 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIT3N b3t b3n vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIT3P b3t b3n vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIN4N b4n b4 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN4P b4n b4 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIT4N b4t b4n vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIT4P b4t b4n vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* the cells' Cc switches on a buffer of their own
* Their six gates and wiring, on b4 itself, made the pin carry 142 fF at ss_hot, through which
* the sequencer bench's kit buffer took over 1 ns to cross at ss_cold; with this buffer the
* pin carries 36 fF at ss_cold.
XCE1N ccn b4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, the pin's load
XCE1P ccn b4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS, for like edges, as in every bit inverter here
XCE2N ccen ccn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as the bits' true buffers, which drive the string's switches
XCE2P ccen ccn vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the NMOS, for like edges

* code 31 decode
* Codes 30 and 31 share the vrep leaf, and code 31 pulls vctrl to vdd instead.
XD0N top_n b0t and1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1N and1 b1t and2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2N and2 b2t and3 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3N and3 b3t and4 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4N and4 b4t vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD0P top_n b0t vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1P top_n b1t vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2P top_n b2t vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3P top_n b3t vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4P top_n b4t vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE1N upper_n b4t enable vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE2N enable top_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE1P upper_n b4t vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE2P upper_n top_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEIN upper upper_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEIP upper upper_n vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPU vctrl top_n vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds every Rf PMOS off at code 31

* tree level 1, bit b0, taps
* Every front step of the input stage is replayed here: the string steps back up at
* codes 23, 19, 15, 11 and 7, so a tap may feed several leaves. The replays sit half to three
* quarters of the way up the string, where the gain per volt varies least over the corners.
* Code 15 stays on a high tap, because the Rf devices compress most in mid range. Code 31
* pulls vctrl to vdd.
* Switches widen towards the root, which carries the Rf gates, so that vctrl settles to
* 1% within 10 ns of a step.
XL1_0N s1_0 b0n t1 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL1_0P s1_0 b0t t1 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH1_0N s1_0 b0t t2 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH1_0P s1_0 b0n t2 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XL1_1N s1_1 b0n t3 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL1_1P s1_1 b0t t3 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH1_1N s1_1 b0t t4 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH1_1P s1_1 b0n t4 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XL1_2N s1_2 b0n t6 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL1_2P s1_2 b0t t6 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH1_2N s1_2 b0t t7 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH1_2P s1_2 b0n t7 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XL1_3N s1_3 b0n t9 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL1_3P s1_3 b0t t9 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH1_3N s1_3 b0t t10 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH1_3P s1_3 b0n t10 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XL1_4N s1_4 b0n t6 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL1_4P s1_4 b0t t6 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH1_4N s1_4 b0t t9 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH1_4P s1_4 b0n t9 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XL1_5N s1_5 b0n t11 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL1_5P s1_5 b0t t11 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH1_5N s1_5 b0t t14 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH1_5P s1_5 b0n t14 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XL1_6N s1_6 b0n t7 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL1_6P s1_6 b0t t7 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH1_6N s1_6 b0t t10 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH1_6P s1_6 b0n t10 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XL1_7N s1_7 b0n t14 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL1_7P s1_7 b0t t14 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH1_7N s1_7 b0t t17 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH1_7P s1_7 b0n t17 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XL1_8N s1_8 b0n t10 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL1_8P s1_8 b0t t10 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH1_8N s1_8 b0t t11 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH1_8P s1_8 b0n t11 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XL1_9N s1_9 b0n t13 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL1_9P s1_9 b0t t13 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH1_9N s1_9 b0t t15 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH1_9P s1_9 b0n t15 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XL1_10N s1_10 b0n t8 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL1_10P s1_10 b0t t8 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH1_10N s1_10 b0t t10 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH1_10P s1_10 b0n t10 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XL1_11N s1_11 b0n t12 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL1_11P s1_11 b0t t12 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH1_11N s1_11 b0t t15 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH1_11P s1_11 b0n t15 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XL1_12N s1_12 b0n t8 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL1_12P s1_12 b0t t8 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH1_12N s1_12 b0t t10 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH1_12P s1_12 b0n t10 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XL1_13N s1_13 b0n t13 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL1_13P s1_13 b0t t13 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH1_13N s1_13 b0t t16 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH1_13P s1_13 b0n t16 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XL1_14N s1_14 b0n t18 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL1_14P s1_14 b0t t18 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH1_14N s1_14 b0t t19 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH1_14P s1_14 b0n t19 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XL1_15N s1_15 b0n t20 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL1_15P s1_15 b0t t20 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XH1_15N s1_15 b0t vrep vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XH1_15P s1_15 b0n vrep vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tree level 2, bit b1
XL2_0N s2_0 b1n s1_0 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL2_0P s2_0 b1t s1_0 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XH2_0N s2_0 b1t s1_1 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH2_0P s2_0 b1n s1_1 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XL2_1N s2_1 b1n s1_2 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL2_1P s2_1 b1t s1_2 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XH2_1N s2_1 b1t s1_3 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH2_1P s2_1 b1n s1_3 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XL2_2N s2_2 b1n s1_4 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL2_2P s2_2 b1t s1_4 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XH2_2N s2_2 b1t s1_5 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH2_2P s2_2 b1n s1_5 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XL2_3N s2_3 b1n s1_6 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL2_3P s2_3 b1t s1_6 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XH2_3N s2_3 b1t s1_7 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH2_3P s2_3 b1n s1_7 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XL2_4N s2_4 b1n s1_8 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL2_4P s2_4 b1t s1_8 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XH2_4N s2_4 b1t s1_9 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH2_4P s2_4 b1n s1_9 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XL2_5N s2_5 b1n s1_10 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL2_5P s2_5 b1t s1_10 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XH2_5N s2_5 b1t s1_11 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH2_5P s2_5 b1n s1_11 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XL2_6N s2_6 b1n s1_12 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL2_6P s2_6 b1t s1_12 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XH2_6N s2_6 b1t s1_13 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH2_6P s2_6 b1n s1_13 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XL2_7N s2_7 b1n s1_14 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL2_7P s2_7 b1t s1_14 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XH2_7N s2_7 b1t s1_15 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH2_7P s2_7 b1n s1_15 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* tree level 3, bit b2
XL3_0N s3_0 b2n s2_0 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XL3_0P s3_0 b2t s2_0 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XH3_0N s3_0 b2t s2_1 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XH3_0P s3_0 b2n s2_1 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XL3_1N s3_1 b2n s2_2 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XL3_1P s3_1 b2t s2_2 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XH3_1N s3_1 b2t s2_3 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XH3_1P s3_1 b2n s2_3 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XL3_2N s3_2 b2n s2_4 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XL3_2P s3_2 b2t s2_4 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XH3_2N s3_2 b2t s2_5 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XH3_2P s3_2 b2n s2_5 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XL3_3N s3_3 b2n s2_6 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XL3_3P s3_3 b2t s2_6 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XH3_3N s3_3 b2t s2_7 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XH3_3P s3_3 b2n s2_7 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* tree level 4, bit b3
XL4_0N s4_0 b3n s3_0 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XL4_0P s4_0 b3t s3_0 vdd sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
XH4_0N s4_0 b3t s3_1 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XH4_0P s4_0 b3n s3_1 vdd sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
XL4_1N s4_1 b3n s3_2 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XL4_1P s4_1 b3t s3_2 vdd sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
XH4_1N s4_1 b3t s3_3 vss sky130_fd_pr__nfet_01v8_lvt W=14 L=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XH4_1P s4_1 b3n s3_3 vdd sky130_fd_pr__pfet_01v8_lvt W=28 L=0.35 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74

* tree level 5, bit b4
* The upper root switch opens at code 31, so vdd never reaches the tree nodes.
XL5_0N vctrl b4n s4_0 vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=3 ad=3.867 as=3.867 pd=27.83 ps=27.83
XL5_0P vctrl b4t s4_0 vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
XH5_0N vctrl upper s4_1 vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=3 ad=3.867 as=3.867 pd=27.83 ps=27.83
XH5_0P vctrl upper_n s4_1 vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74

* wire loads
CWV vctrl vss 10f
CWB vcmb vss 5f
CWR vrep vss 5f
CWF first vss 2f
CWL vlow vss 10f
.ends gain_dac
