* neutral: gain of the mended and the plain-neutralization chains at Cc 0.7, 1.0 and 1.3

.include ../circuit/vga.spice
.include ../circuit/gain_cell_plain.spice
.include drive.inc

.param code=31 cc_scale=1
.param cc_used={cc_scale}

* mended chain on the blocks' schematics, driven by drive.inc
xmended inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga_schematic

* plain chain, the same wiring with its own source resistors, bias current and load
* It shares the supply and the code buffers with the mended chain.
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
foreach tag 070 100 130
  let scale = $tag / 100
  alterparam cc_scale = $&scale
  foreach code 31 30 15 0
    alterparam code = $code
    reset
    ac dec 40 10meg 20g
    let mended = vdb(outp, outn)
    let plain = vdb(poutp, poutn)
    wrdata neutral_cc{$tag}_c{$code} mended plain
    if $code = 31
      * Cc of the first cell of each chain, to show in the log which scale ran
      print @c.xmended.xopen.xc1.xcell.xcca.c1[capacitance] @c.xplain1.xcca.c1[capacitance]
    end
    destroy all
  end
end
.endc
.end
