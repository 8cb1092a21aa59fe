* ac_cc: small-signal gain of the chain at every code, on the cell schematic with Cc scaled

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga_schematic

.param code=31 cc_scale=1
.param cc_used={cc_scale}

vsp sp 0 dc 1.1 ac 0.5
vsn sn 0 dc 1.1 ac -0.5

.control
set wr_singlescale
set wr_vecnames
op
* Cc of the first cell, to show in the log which scale ran
print @c.xdut.xc1.xcell.xcca.c1[capacitance]
setplot const
let supply = op1.v(vdd)
let code = 31
while code >= 0
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let level = bit0*supply
  alter vc0 dc = $&level
  let level = bit1*supply
  alter vc1 dc = $&level
  let level = bit2*supply
  alter vc2 dc = $&level
  let level = bit3*supply
  alter vc3 dc = $&level
  let level = bit4*supply
  alter vc4 dc = $&level

  * common mode of X against that of the output, across the Rf PMOS
  if (code = 31) | (code = 0)
    op
    let dxo_c1 = (v(xdut.xc1.xcell.xa) + v(xdut.xc1.xcell.xb) - v(xdut.s1n) - v(xdut.s1p)) / 2
    let dxo_c2 = (v(xdut.xc2.xcell.xa) + v(xdut.xc2.xcell.xb) - v(xdut.s2n) - v(xdut.s2p)) / 2
    let dxo_c3 = (v(xdut.xc3.xcell.xa) + v(xdut.xc3.xcell.xb) - v(xdut.s3n) - v(xdut.s3p)) / 2
    wrdata x_out_c$&code dxo_c1 dxo_c2 dxo_c3
  end

  ac dec 20 1k 20g
  let gdb = vdb(outp, outn)
  wrdata ac_c$&code gdb
  destroy all
  setplot const
  let code = code - 1
end
.endc
.end
