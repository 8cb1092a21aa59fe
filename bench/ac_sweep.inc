* ac_sweep.inc: source and code sweep shared by ac and ac_cc; the deck names each cell (cell1 to cell3) and its output (out1 to out3)

vsp sp 0 dc 1.1 ac 0.5
vsn sn 0 dc 1.1 ac -0.5

.control
set wr_singlescale
set wr_vecnames
op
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
    let dxo_c1 = (v({$cell1}.xa) + v({$cell1}.xb) - v({$out1}n) - v({$out1}p)) / 2
    let dxo_c2 = (v({$cell2}.xa) + v({$cell2}.xb) - v({$out2}n) - v({$out2}p)) / 2
    let dxo_c3 = (v({$cell3}.xa) + v({$cell3}.xb) - v({$out3}n) - v({$out3}p)) / 2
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
