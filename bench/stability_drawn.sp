* stability_drawn: loop gain of each drawn cell's CMFB over the codes and of the offset loop at the top code, on the extracted netlist

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias s3p s3n senp senn cm1o cm1i cm2o cm2i cm3o cm3i
+ vcmb vcmfb hold follow mirror sink vdd 0 vga_open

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

.endc
.end
