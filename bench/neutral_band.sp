* neutral_band: top-code band of the mended and the plain chain with Cc as built, removed, and 3 fF larger

.include ../circuit/vga.spice
.include ../circuit/gain_cell_plain.spice
.include drive.inc

.param code=31 cc_scale=1
.param cc_used={cc_scale}

* mended chain on the blocks' schematics, driven by drive.inc
xmended inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga_schematic

* plain chain, wired as in neutral.sp
xplain pinp pinn poutp poutn b0 b1 b2 b3 b4 pibias ps0p ps0n ps3p ps3n ps3n ps3p pvctrl pccen pib1 pib2 pib3
+ pvcmb pvcmb phold phold pmirror pmirror vdd 0 vga_core_schematic
xplain1 ps0p ps0n ps1p ps1n pvctrl pcm1 pcm1 pib1 vdd 0 gain_cell_plain
xplain2 ps1p ps1n ps2p ps2n pvctrl pcm2 pcm2 pib2 vdd 0 gain_cell_plain
xplain3 ps2p ps2n ps3p ps3n vdd pcm3 pcm3 pib3 vdd 0 gain_cell_plain
CWPS1P ps1p 0 5f
CWPS1N ps1n 0 5f
CWPS2P ps2p 0 5f
CWPS2N ps2n 0 5f
ibias_plain vdd pibias 100u
rbias_plain vdd pibias 1meg
rsp_plain sp pinp 100 noisy=0
rsn_plain sn pinn 100 noisy=0
xcsp_plain poutp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsn_plain poutn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

vsp sp 0 dc 1.1 ac 0.5
vsn sn 0 dc 1.1 ac -0.5

.control
set wr_singlescale
set wr_vecnames

* Cc of every cell of both chains as built
let mended_cc = @c.xmended.xopen.xc1.xcell.xcca.c1[capacitance]
let plain_cc = @c.xplain1.xcca.c1[capacitance]
print mended_cc plain_cc

ac dec 40 10meg 20g
let mended = vdb(outp, outn)
let plain = vdb(poutp, poutn)
wrdata neutral_band_built mended plain
destroy all

* every Cc of both chains removed (1 aF stands for none)
let mended_c = 1e-18
let plain_c = 1e-18
alter @c.xmended.xopen.xc1.xcell.xcca.c1[capacitance] = mended_c
alter @c.xmended.xopen.xc1.xcell.xccb.c1[capacitance] = mended_c
alter @c.xmended.xopen.xc2.xcell.xcca.c1[capacitance] = mended_c
alter @c.xmended.xopen.xc2.xcell.xccb.c1[capacitance] = mended_c
alter @c.xmended.xopen.xc3.xcell.xcca.c1[capacitance] = mended_c
alter @c.xmended.xopen.xc3.xcell.xccb.c1[capacitance] = mended_c
alter @c.xplain1.xcca.c1[capacitance] = plain_c
alter @c.xplain1.xccb.c1[capacitance] = plain_c
alter @c.xplain2.xcca.c1[capacitance] = plain_c
alter @c.xplain2.xccb.c1[capacitance] = plain_c
alter @c.xplain3.xcca.c1[capacitance] = plain_c
alter @c.xplain3.xccb.c1[capacitance] = plain_c
print @c.xmended.xopen.xc3.xcell.xccb.c1[capacitance] @c.xplain3.xccb.c1[capacitance]
ac dec 40 10meg 20g
let mended = vdb(outp, outn)
let plain = vdb(poutp, poutn)
wrdata neutral_band_removed mended plain
destroy all

* every Cc of both chains 3 fF above its built value
let mended_c = mended_cc + 3e-15
let plain_c = plain_cc + 3e-15
alter @c.xmended.xopen.xc1.xcell.xcca.c1[capacitance] = mended_c
alter @c.xmended.xopen.xc1.xcell.xccb.c1[capacitance] = mended_c
alter @c.xmended.xopen.xc2.xcell.xcca.c1[capacitance] = mended_c
alter @c.xmended.xopen.xc2.xcell.xccb.c1[capacitance] = mended_c
alter @c.xmended.xopen.xc3.xcell.xcca.c1[capacitance] = mended_c
alter @c.xmended.xopen.xc3.xcell.xccb.c1[capacitance] = mended_c
alter @c.xplain1.xcca.c1[capacitance] = plain_c
alter @c.xplain1.xccb.c1[capacitance] = plain_c
alter @c.xplain2.xcca.c1[capacitance] = plain_c
alter @c.xplain2.xccb.c1[capacitance] = plain_c
alter @c.xplain3.xcca.c1[capacitance] = plain_c
alter @c.xplain3.xccb.c1[capacitance] = plain_c
print @c.xmended.xopen.xc3.xcell.xccb.c1[capacitance] @c.xplain3.xccb.c1[capacitance]
ac dec 40 10meg 20g
let mended = vdb(outp, outn)
let plain = vdb(poutp, poutn)
wrdata neutral_band_added mended plain
destroy all
.endc
.end
