* stability: loop gain of each cell's CMFB over the codes, of the offset loop at the top code, and of the DAC's three loops

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias s3p s3n senp senn cm1o cm1i cm2o cm2i cm3o cm3i
+ vcmb vcmfb hold follow mirror sink vdd 0 vga_schematic_open

.param code=31 cc_scale=1

vsp sp 0 dc 1.1
vsn sn 0 dc 1.1

* loop breaks: a source in series, and a current into the side that the break drives
vb1 cm1i cm1o dc 0 ac 0
ib1 0 cm1i dc 0 ac 0
vb2 cm2i cm2o dc 0 ac 0
ib2 0 cm2i dc 0 ac 0
vb3 cm3i cm3o dc 0 ac 0
ib3 0 cm3i dc 0 ac 0
vbsp senp s3n dc 0 ac 0
vbsn senn s3p dc 0 ac 0
ibsp 0 senp dc 0 ac 0
ibsn 0 senn dc 0 ac 0
vbdacbuf vcmfb vcmb dc 0 ac 0
ibdacbuf 0 vcmfb dc 0 ac 0
vbservo follow hold dc 0 ac 0
ibservo 0 follow dc 0 ac 0
vbvlowdrv sink mirror dc 0 ac 0
ibvlowdrv 0 sink dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op

* saturation margin |vds| - |vdsat| of every amplifier device, tail, sink and current source
* of the chain; the DAC's own devices follow below as dac_sat_margin_mv
let sat_margin_mv = 1e9
foreach device xdut.xc1.xcell.xmda1 xdut.xc1.xcell.xmda2 xdut.xc1.xcell.xmdb1 xdut.xc1.xcell.xmdb2 xdut.xc1.xcell.xmtda xdut.xc1.xcell.xmtdb xdut.xc1.xcell.xmt1 xdut.xc1.xcell.xmt2 xdut.xc1.xcell.xmtfa xdut.xc1.xcell.xmtfb xdut.xc2.xcell.xmda1 xdut.xc2.xcell.xmda2 xdut.xc2.xcell.xmdb1 xdut.xc2.xcell.xmdb2 xdut.xc2.xcell.xmtda xdut.xc2.xcell.xmtdb xdut.xc2.xcell.xmt1 xdut.xc2.xcell.xmt2 xdut.xc2.xcell.xmtfa xdut.xc2.xcell.xmtfb xdut.xc3.xcell.xmda1 xdut.xc3.xcell.xmda2 xdut.xc3.xcell.xmdb1 xdut.xc3.xcell.xmdb2 xdut.xc3.xcell.xmtda xdut.xc3.xcell.xmtdb xdut.xc3.xcell.xmt1 xdut.xc3.xcell.xmt2 xdut.xc3.xcell.xmtfa xdut.xc3.xcell.xmtfb xdut.xcore.xin.xcell.xmta xdut.xcore.xin.xcell.xmtb xdut.xcore.xin.xcell.xmtxa xdut.xcore.xin.xcell.xmtxb xdut.xcore.xout.xcell.xmta xdut.xcore.xout.xcell.xmtb xdut.xcore.xctl.xbias.xmvs xdut.xcore.xctl.xoc.xm1 xdut.xcore.xctl.xoc.xm2 xdut.xcore.xctl.xoc.xmit xdut.xcore.xctl.xoc.xmir xdut.xcore.xctl.xbias.xmn1a xdut.xcore.xctl.xbias.xmn1b xdut.xcore.xctl.xbias.xmn2a xdut.xcore.xctl.xbias.xmn2b xdut.xcore.xctl.xbias.xmn2c xdut.xcore.xctl.xbias.xmn2d xdut.xcore.xctl.xbias.xmn2e xdut.xcore.xctl.xbias.xmn2f xdut.xcore.xctl.xbias.xmn2g xdut.xcore.xctl.xbias.xmn2h xdut.xcore.xctl.xbias.xmn2i xdut.xcore.xctl.xbias.xmn2j xdut.xcore.xctl.xbias.xmn2k xdut.xcore.xctl.xbias.xmn2l xdut.xcore.xctl.xbias.xmn2m xdut.xcore.xctl.xbias.xmn2n xdut.xcore.xctl.xbias.xmn2o xdut.xcore.xctl.xbias.xmn2p
  let margin = 1000 * (abs(@m.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
  end
end
foreach device xdut.xc1.xcell.xmdl1 xdut.xc1.xcell.xmdl2 xdut.xc1.xcell.xmpa xdut.xc1.xcell.xmpb xdut.xc2.xcell.xmdl1 xdut.xc2.xcell.xmdl2 xdut.xc2.xcell.xmpa xdut.xc2.xcell.xmpb xdut.xc3.xcell.xmdl1 xdut.xc3.xcell.xmdl2 xdut.xc3.xcell.xmpa xdut.xc3.xcell.xmpb xdut.xcore.xctl.xoc.xmp1 xdut.xcore.xctl.xoc.xmp2 xdut.xcore.xctl.xbias.xmo1 xdut.xcore.xctl.xbias.xmo2 xdut.xcore.xctl.xbias.xmo3 xdut.xcore.xctl.xbias.xmo4 xdut.xcore.xctl.xbias.xmo5 xdut.xcore.xctl.xbias.xmo6 xdut.xcore.xctl.xbias.xmo7 xdut.xcore.xctl.xbias.xmo8 xdut.xcore.xctl.xbias.xmpi xdut.xcore.xctl.xbias.xmp1 xdut.xcore.xctl.xbias.xmp2 xdut.xcore.xctl.xbias.xmpc
  let margin = 1000 * (abs(@m.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
  end
end
* input and auxiliary pairs, core cascodes
foreach device xdut.xcore.xin.xcell.xm1a xdut.xcore.xin.xcell.xm1b xdut.xcore.xin.xcell.xmxa xdut.xcore.xin.xcell.xmxb xdut.xcore.xctl.xbias.xmc2a xdut.xcore.xctl.xbias.xmc2b xdut.xcore.xctl.xbias.xmc2c xdut.xcore.xctl.xbias.xmc2d xdut.xcore.xctl.xbias.xmcd
  let margin = 1000 * (abs(@m.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
  end
end
print sat_margin_mv

* bias core's M2, held to 100 mV
let bias_m2_margin_mv = 1e9
foreach device xdut.xcore.xctl.xbias.xmn2a xdut.xcore.xctl.xbias.xmn2b xdut.xcore.xctl.xbias.xmn2c xdut.xcore.xctl.xbias.xmn2d xdut.xcore.xctl.xbias.xmn2e xdut.xcore.xctl.xbias.xmn2f xdut.xcore.xctl.xbias.xmn2g xdut.xcore.xctl.xbias.xmn2h xdut.xcore.xctl.xbias.xmn2i xdut.xcore.xctl.xbias.xmn2j xdut.xcore.xctl.xbias.xmn2k xdut.xcore.xctl.xbias.xmn2l xdut.xcore.xctl.xbias.xmn2m xdut.xcore.xctl.xbias.xmn2n xdut.xcore.xctl.xbias.xmn2o xdut.xcore.xctl.xbias.xmn2p
  let margin = 1000 * (abs(@m.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
  if margin < bias_m2_margin_mv
    let bias_m2_margin_mv = margin
  end
end
print bias_m2_margin_mv

setplot const
let supply = op1.v(vdd)
foreach code 31 30 15 0
  let value = $code
  let level = (value - 2*floor(value/2)) * supply
  alter vc0 dc = $&level
  let level = (floor(value/2) - 2*floor(value/4)) * supply
  alter vc1 dc = $&level
  let level = (floor(value/4) - 2*floor(value/8)) * supply
  alter vc2 dc = $&level
  let level = (floor(value/8) - 2*floor(value/16)) * supply
  alter vc3 dc = $&level
  let level = (floor(value/16) - 2*floor(value/32)) * supply
  alter vc4 dc = $&level

  foreach cell 1 2 3
    set name = cmfb_k{$code}_c{$cell}
    alter vb{$cell} ac = 1
    ac dec 20 100 20g
    let vxr = real(v(cm{$cell}i))
    let vxi = imag(v(cm{$cell}i))
    let vyr = real(v(cm{$cell}o))
    let vyi = imag(v(cm{$cell}o))
    wrdata tv_$name vxr vxi vyr vyi
    destroy all
    alter vb{$cell} ac = 0
    alter ib{$cell} ac = 1
    ac dec 20 100 20g
    let ir = real(i(vb{$cell}))
    let ii = imag(i(vb{$cell}))
    wrdata ti_$name ir ii
    destroy all
    alter ib{$cell} ac = 0
  end
end

* offset loop at the top code, opened differentially at the sense point
let level = supply
alter vc0 dc = $&level
alter vc1 dc = $&level
alter vc2 dc = $&level
alter vc3 dc = $&level
alter vc4 dc = $&level
alter vbsp ac = 0.5
alter vbsn ac = -0.5
ac dec 20 100 20g
let vxr = real(v(senp) - v(senn))
let vxi = imag(v(senp) - v(senn))
let vyr = real(v(s3n) - v(s3p))
let vyi = imag(v(s3n) - v(s3p))
wrdata tv_dcoc_k31 vxr vxi vyr vyi
destroy all
alter vbsp ac = 0
alter vbsn ac = 0
alter ibsp ac = 0.5
alter ibsn ac = -0.5
ac dec 20 100 20g
let ir = real(i(vbsp) - i(vbsn))
let ii = imag(i(vbsp) - i(vbsn))
wrdata ti_dcoc_k31 ir ii
destroy all
alter ibsp ac = 0
alter ibsn ac = 0

* DAC headroom, vlow above vss and the servo's compared drop, at the top code
setplot const
op
let vlow_margin_mv = 1000 * v(xdut.xcore.xctl.xdac.vlow)
let dac_buffer_offset_mv = 1000 * (v(vcmb) - v(xdut.xcore.xctl.vcm))
let servo_drop_mv = 1000 * (v(vcmb) - v(xdut.xcore.xctl.xdac.na))
let overdrive = 0
foreach device xms1 xms2
  let overdrive = overdrive + (abs(@m.xdut.xcore.xctl.xdac.{$device}.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xdut.xcore.xctl.xdac.{$device}.msky130_fd_pr__pfet_01v8_lvt[vth])) / 2
end
let servo_overdrive_ratio = overdrive / (servo_drop_mv / 1000)
let dac_sat_margin_mv = 1e9
foreach device xm1 xm2 xmt xma1 xma2 xmts xmth xmsa xmsb xmk xmtp xmtc
  let margin = 1000 * (abs(@m.xdut.xcore.xctl.xdac.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xctl.xdac.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
  if margin < dac_sat_margin_mv
    let dac_sat_margin_mv = margin
  end
end
foreach device xml1 xml2 xmo xmla1 xmla2 xmh xmc
  let margin = 1000 * (abs(@m.xdut.xcore.xctl.xdac.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xctl.xdac.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  if margin < dac_sat_margin_mv
    let dac_sat_margin_mv = margin
  end
end
let margin = 1000 * (abs(@m.xdut.xcore.xctl.xdac.xmip.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xctl.xdac.xmip.msky130_fd_pr__pfet_01v8[vdsat]))
if margin < dac_sat_margin_mv
  let dac_sat_margin_mv = margin
end
let margin = 1000 * (abs(@m.xdut.xcore.xctl.xdac.xmf.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xctl.xdac.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < dac_sat_margin_mv
  let dac_sat_margin_mv = margin
end
print vlow_margin_mv dac_buffer_offset_mv servo_drop_mv servo_overdrive_ratio dac_sat_margin_mv

* DAC loops: vcm buffer, code-0 servo and vlow driver, each opened at the gate it drives
setplot const
foreach code 31 15 0
  let value = $code
  let level = (value - 2*floor(value/2)) * supply
  alter vc0 dc = $&level
  let level = (floor(value/2) - 2*floor(value/4)) * supply
  alter vc1 dc = $&level
  let level = (floor(value/4) - 2*floor(value/8)) * supply
  alter vc2 dc = $&level
  let level = (floor(value/8) - 2*floor(value/16)) * supply
  alter vc3 dc = $&level
  let level = (floor(value/16) - 2*floor(value/32)) * supply
  alter vc4 dc = $&level

  foreach loop dacbuf servo vlowdrv
    set near = vcmfb
    set far = vcmb
    strcmp other $loop servo
    if $other = 0
      set near = follow
      set far = hold
    end
    strcmp other $loop vlowdrv
    if $other = 0
      set near = sink
      set far = mirror
    end
    set name = {$loop}_k{$code}
    alter vb{$loop} ac = 1
    ac dec 20 100 20g
    let vxr = real(v($near))
    let vxi = imag(v($near))
    let vyr = real(v($far))
    let vyi = imag(v($far))
    wrdata tv_$name vxr vxi vyr vyi
    destroy all
    alter vb{$loop} ac = 0
    alter ib{$loop} ac = 1
    ac dec 20 100 20g
    let ir = real(i(vb{$loop}))
    let ii = imag(i(vb{$loop}))
    wrdata ti_$name ir ii
    destroy all
    alter ib{$loop} ac = 0
  end
end
.endc
.end
