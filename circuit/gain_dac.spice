* gain_dac: 5-bit resistor-string DAC for the gain cells' vctrl, string top follows the Rf PMOS threshold

.subckt gain_dac b0 b1 b2 b3 b4 vcm vctrl ib vdd vss

* bias mirror
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 37.5 uA, slews the output gate fast enough for a step to code 30

* vcm buffer, two stages
XM1 first vcm tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds vcmb within 3 mV of vcm at tt
XM2 mirror vcmb tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt leaves the pair 0.3 V at ss_cold
XML2 first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO vcmb first vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 ; wide, stays saturated with 0.2 V across it

* Miller compensation
XCC first zero sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 0.13 pF, 56 to 66 degrees of phase margin with the string load
XRZ zero vcmb vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* threshold replica
XMR vrep vrep vcmb vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=0.35 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 ; 150 uA string current, 0.37 uA/um sits just below threshold

* resistor string
* Segments are tapered so that every code moves the chain gain by the same dB step at tt.
XRS0 t1 vss vss sky130_fd_pr__res_high_po w=5.73 l=4.44
XRS1 t2 t1 vss sky130_fd_pr__res_high_po w=5.73 l=4.11
XRS2 t3 t2 vss sky130_fd_pr__res_high_po w=5.73 l=3.84
XRS3 t4 t3 vss sky130_fd_pr__res_high_po w=5.73 l=3.62
XRS4 t5 t4 vss sky130_fd_pr__res_high_po w=5.73 l=3.43
XRS5 t6 t5 vss sky130_fd_pr__res_high_po w=5.73 l=3.26
XRS6 t7 t6 vss sky130_fd_pr__res_high_po w=5.73 l=3.12
XRS7 t8 t7 vss sky130_fd_pr__res_high_po w=5.73 l=3.00
XRS8 t9 t8 vss sky130_fd_pr__res_high_po w=5.73 l=2.89
XRS9 t10 t9 vss sky130_fd_pr__res_high_po w=5.73 l=2.79
XRS10 t11 t10 vss sky130_fd_pr__res_high_po w=5.73 l=2.71
XRS11 t12 t11 vss sky130_fd_pr__res_high_po w=5.73 l=2.63
XRS12 t13 t12 vss sky130_fd_pr__res_high_po w=5.73 l=2.56
XRS13 t14 t13 vss sky130_fd_pr__res_high_po w=5.73 l=2.49
XRS14 t15 t14 vss sky130_fd_pr__res_high_po w=5.73 l=2.44
XRS15 t16 t15 vss sky130_fd_pr__res_high_po w=5.73 l=2.39
XRS16 t17 t16 vss sky130_fd_pr__res_high_po w=5.73 l=2.34
XRS17 t18 t17 vss sky130_fd_pr__res_high_po w=5.73 l=2.30
XRS18 t19 t18 vss sky130_fd_pr__res_high_po w=5.73 l=2.27
XRS19 t20 t19 vss sky130_fd_pr__res_high_po w=5.73 l=2.24
XRS20 t21 t20 vss sky130_fd_pr__res_high_po w=5.73 l=2.22
XRS21 t22 t21 vss sky130_fd_pr__res_high_po w=5.73 l=2.21
XRS22 t23 t22 vss sky130_fd_pr__res_high_po w=5.73 l=2.22
XRS23 t24 t23 vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRS24 t25 t24 vss sky130_fd_pr__res_high_po w=5.73 l=2.31
XRS25 t26 t25 vss sky130_fd_pr__res_high_po w=5.73 l=2.42
XRS26 t27 t26 vss sky130_fd_pr__res_high_po w=5.73 l=2.62
XRS27 t28 t27 vss sky130_fd_pr__res_high_po w=5.73 l=2.98
XRS28 t29 t28 vss sky130_fd_pr__res_high_po w=5.73 l=3.76
XRS29 vrep t29 vss sky130_fd_pr__res_high_po w=5.73 l=5.93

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
XL1_0N s1_0 b0n vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL1_0P s1_0 b0t vss vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH1_0N s1_0 b0t t1 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH1_0P s1_0 b0n t1 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL1_1N s1_1 b0n t2 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL1_1P s1_1 b0t t2 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH1_1N s1_1 b0t t3 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH1_1P s1_1 b0n t3 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL1_2N s1_2 b0n t4 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL1_2P s1_2 b0t t4 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH1_2N s1_2 b0t t5 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH1_2P s1_2 b0n t5 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL1_3N s1_3 b0n t6 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL1_3P s1_3 b0t t6 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH1_3N s1_3 b0t t7 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH1_3P s1_3 b0n t7 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL1_4N s1_4 b0n t8 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL1_4P s1_4 b0t t8 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH1_4N s1_4 b0t t9 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH1_4P s1_4 b0n t9 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL1_5N s1_5 b0n t10 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL1_5P s1_5 b0t t10 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH1_5N s1_5 b0t t11 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH1_5P s1_5 b0n t11 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL1_6N s1_6 b0n t12 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL1_6P s1_6 b0t t12 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH1_6N s1_6 b0t t13 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH1_6P s1_6 b0n t13 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL1_7N s1_7 b0n t14 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL1_7P s1_7 b0t t14 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH1_7N s1_7 b0t t15 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH1_7P s1_7 b0n t15 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL1_8N s1_8 b0n t16 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL1_8P s1_8 b0t t16 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH1_8N s1_8 b0t t17 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH1_8P s1_8 b0n t17 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL1_9N s1_9 b0n t18 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL1_9P s1_9 b0t t18 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH1_9N s1_9 b0t t19 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH1_9P s1_9 b0n t19 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL1_10N s1_10 b0n t20 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL1_10P s1_10 b0t t20 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH1_10N s1_10 b0t t21 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH1_10P s1_10 b0n t21 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL1_11N s1_11 b0n t22 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL1_11P s1_11 b0t t22 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH1_11N s1_11 b0t t23 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH1_11P s1_11 b0n t23 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL1_12N s1_12 b0n t24 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL1_12P s1_12 b0t t24 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH1_12N s1_12 b0t t25 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH1_12P s1_12 b0n t25 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL1_13N s1_13 b0n t26 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL1_13P s1_13 b0t t26 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH1_13N s1_13 b0t t27 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH1_13P s1_13 b0n t27 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL1_14N s1_14 b0n t28 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL1_14P s1_14 b0t t28 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH1_14N s1_14 b0t t29 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XH1_14P s1_14 b0n t29 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* tree level 2, bit b1
XL2_0N s2_0 b1n s1_0 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2_0P s2_0 b1t s1_0 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XH2_0N s2_0 b1t s1_1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH2_0P s2_0 b1n s1_1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL2_1N s2_1 b1n s1_2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2_1P s2_1 b1t s1_2 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XH2_1N s2_1 b1t s1_3 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH2_1P s2_1 b1n s1_3 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL2_2N s2_2 b1n s1_4 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2_2P s2_2 b1t s1_4 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XH2_2N s2_2 b1t s1_5 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH2_2P s2_2 b1n s1_5 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL2_3N s2_3 b1n s1_6 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2_3P s2_3 b1t s1_6 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XH2_3N s2_3 b1t s1_7 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH2_3P s2_3 b1n s1_7 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL2_4N s2_4 b1n s1_8 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2_4P s2_4 b1t s1_8 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XH2_4N s2_4 b1t s1_9 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH2_4P s2_4 b1n s1_9 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL2_5N s2_5 b1n s1_10 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2_5P s2_5 b1t s1_10 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XH2_5N s2_5 b1t s1_11 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH2_5P s2_5 b1n s1_11 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL2_6N s2_6 b1n s1_12 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2_6P s2_6 b1t s1_12 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XH2_6N s2_6 b1t s1_13 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH2_6P s2_6 b1n s1_13 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL2_7N s2_7 b1n s1_14 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2_7P s2_7 b1t s1_14 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XH2_7N s2_7 b1t vrep vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH2_7P s2_7 b1n vrep vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tree level 3, bit b2
XL3_0N s3_0 b2n s2_0 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL3_0P s3_0 b2t s2_0 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XH3_0N s3_0 b2t s2_1 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH3_0P s3_0 b2n s2_1 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XL3_1N s3_1 b2n s2_2 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL3_1P s3_1 b2t s2_2 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XH3_1N s3_1 b2t s2_3 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH3_1P s3_1 b2n s2_3 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XL3_2N s3_2 b2n s2_4 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL3_2P s3_2 b2t s2_4 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XH3_2N s3_2 b2t s2_5 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH3_2P s3_2 b2n s2_5 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XL3_3N s3_3 b2n s2_6 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL3_3P s3_3 b2t s2_6 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XH3_3N s3_3 b2t s2_7 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XH3_3P s3_3 b2n s2_7 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tree level 4, bit b3
XL4_0N s4_0 b3n s3_0 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL4_0P s4_0 b3t s3_0 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XH4_0N s4_0 b3t s3_1 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XH4_0P s4_0 b3n s3_1 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XL4_1N s4_1 b3n s3_2 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL4_1P s4_1 b3t s3_2 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XH4_1N s4_1 b3t s3_3 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XH4_1P s4_1 b3n s3_3 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* tree level 5, bit b4
* The upper root switch opens at code 31, so vdd never reaches the tree nodes.
XL5_0N vctrl b4n s4_0 vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XL5_0P vctrl b4t s4_0 vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
XH5_0N vctrl upper s4_1 vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XH5_0P vctrl upper_n s4_1 vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16

* wire loads
CWV vctrl vss 10f
CWB vcmb vss 5f
CWR vrep vss 5f
CWF first vss 2f
.ends gain_dac
