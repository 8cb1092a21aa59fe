* block_headroom: saturation margin |Vds| - |Vdsat| of every tail, sink and current source
* of the input stage, gain cells, output buffer and bias_gen, top code, input at 1.1 V common mode
* Each device prints as hr_<block>_<device> in mV; hr_min_mv is the smallest.

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga

.param code=31 cc_scale=1

vsp sp 0 dc 1.1
vsn sn 0 dc 1.1

.control
op
let hr_min_mv = 1e9
foreach device xc1.xmt1 xc1.xmt2 xc1.xmtfa xc1.xmtfb xc1.xmtda xc1.xmtdb xc2.xmt1 xc2.xmt2 xc2.xmtfa xc2.xmtfb xc2.xmtda xc2.xmtdb xc3.xmt1 xc3.xmt2 xc3.xmtfa xc3.xmtfb xc3.xmtda xc3.xmtdb xin.xmt xout.xmta xout.xmtb xbias.xmvs
  let margin = 1000 * (abs(@m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
  set name = hr_{$device}
  let {$name} = margin
  print {$name}
  if margin < hr_min_mv
    let hr_min_mv = margin
  end
end
foreach device xc1.xmpa xc1.xmpb xc2.xmpa xc2.xmpb xc3.xmpa xc3.xmpb xbias.xmo1 xbias.xmo2 xbias.xmo3 xbias.xmo4 xbias.xmo5 xbias.xmo6 xbias.xmo7 xbias.xmo8 xbias.xmpi
  let margin = 1000 * (abs(@m.xdut.xcore.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  set name = hr_{$device}
  let {$name} = margin
  print {$name}
  if margin < hr_min_mv
    let hr_min_mv = margin
  end
end
print hr_min_mv
.endc
.end
