* codestep: gain of a 1 mV pulse 10 ns after a code step from 31, against the settled gain of that code

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga

.param code=31 cc_scale=1

vsp sp 0 dc 1.1
vsn sn 0 dc 1.1

.control
set wr_singlescale
set wr_vecnames
op
setplot const
let supply = op1.v(vdd)

* The step leaves code 31 at 5 ns with 100 ps edges at the sources, and the pulse starts
* rising at 15 ns. Each target code runs three times: stepped with the pulse, stepped
* without it (the step's own glitch, subtracted), and held at the target with the pulse.
foreach code 0 15
  let value = $code
  let bit0 = (value - 2*floor(value/2)) * supply
  let bit1 = (floor(value/2) - 2*floor(value/4)) * supply
  let bit2 = (floor(value/4) - 2*floor(value/8)) * supply
  let bit3 = (floor(value/8) - 2*floor(value/16)) * supply
  let bit4 = (floor(value/16) - 2*floor(value/32)) * supply

  foreach run step base held
    strcmp other $run held
    if $other = 0
      alter @vc0[pwl] = [ 0 $&bit0 30n $&bit0 ]
      alter @vc1[pwl] = [ 0 $&bit1 30n $&bit1 ]
      alter @vc2[pwl] = [ 0 $&bit2 30n $&bit2 ]
      alter @vc3[pwl] = [ 0 $&bit3 30n $&bit3 ]
      alter @vc4[pwl] = [ 0 $&bit4 30n $&bit4 ]
    else
      alter @vc0[pwl] = [ 0 $&supply 4.95n $&supply 5.05n $&bit0 ]
      alter @vc1[pwl] = [ 0 $&supply 4.95n $&supply 5.05n $&bit1 ]
      alter @vc2[pwl] = [ 0 $&supply 4.95n $&supply 5.05n $&bit2 ]
      alter @vc3[pwl] = [ 0 $&supply 4.95n $&supply 5.05n $&bit3 ]
      alter @vc4[pwl] = [ 0 $&supply 4.95n $&supply 5.05n $&bit4 ]
    end
    strcmp other $run base
    if $other = 0
      alter @vsp[pwl] = [ 0 1.1 30n 1.1 ]
      alter @vsn[pwl] = [ 0 1.1 30n 1.1 ]
    else
      alter @vsp[pwl] = [ 0 1.1 15n 1.1 15.3n 1.1005 17n 1.1005 17.3n 1.1 ]
      alter @vsn[pwl] = [ 0 1.1 15n 1.1 15.3n 1.0995 17n 1.0995 17.3n 1.1 ]
    end
    tran 10p 25n
    linearize v(sp) v(sn) v(outp) v(outn) v(xdut.vctrl)
    let vsrc = v(sp) - v(sn)
    let vout = v(outp) - v(outn)
    let vctrl = v(xdut.vctrl)
    wrdata codestep_{$run}_c{$code} vsrc vout vctrl
    destroy all
    setplot const
  end
end
.endc
.end
