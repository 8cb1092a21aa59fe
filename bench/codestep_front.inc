* codestep_front.inc: steps across the front switches named in $targets, each with +20 and -20 mV of input offset

.control
set wr_singlescale
set wr_vecnames
op
setplot const
let supply = op1.v(vdd)

* Each front switch, from code N down to N - 1, with 20 mV of DC offset at the input either
* way, so that a correction that does not scale with the front's gain shows as a gain error.
foreach target $targets
  let value = $target
  let start = value + 1
  let upper0 = (start - 2*floor(start/2)) * supply
  let upper1 = (floor(start/2) - 2*floor(start/4)) * supply
  let upper2 = (floor(start/4) - 2*floor(start/8)) * supply
  let upper3 = (floor(start/8) - 2*floor(start/16)) * supply
  let upper4 = (floor(start/16) - 2*floor(start/32)) * supply
  let bit0 = (value - 2*floor(value/2)) * supply
  let bit1 = (floor(value/2) - 2*floor(value/4)) * supply
  let bit2 = (floor(value/4) - 2*floor(value/8)) * supply
  let bit3 = (floor(value/8) - 2*floor(value/16)) * supply
  let bit4 = (floor(value/16) - 2*floor(value/32)) * supply

  foreach side plus minus
    let high = 1.11
    let low = 1.09
    strcmp other $side minus
    if $other = 0
      let high = 1.09
      let low = 1.11
    end
    let high_pulse = high + 0.0005
    let low_pulse = low - 0.0005

    foreach run step base held
      strcmp other $run held
      if $other = 0
        alter @vc0[pwl] = [ 0 $&bit0 30n $&bit0 ]
        alter @vc1[pwl] = [ 0 $&bit1 30n $&bit1 ]
        alter @vc2[pwl] = [ 0 $&bit2 30n $&bit2 ]
        alter @vc3[pwl] = [ 0 $&bit3 30n $&bit3 ]
        alter @vc4[pwl] = [ 0 $&bit4 30n $&bit4 ]
      else
        alter @vc0[pwl] = [ 0 $&upper0 4.95n $&upper0 5.05n $&bit0 ]
        alter @vc1[pwl] = [ 0 $&upper1 4.95n $&upper1 5.05n $&bit1 ]
        alter @vc2[pwl] = [ 0 $&upper2 4.95n $&upper2 5.05n $&bit2 ]
        alter @vc3[pwl] = [ 0 $&upper3 4.95n $&upper3 5.05n $&bit3 ]
        alter @vc4[pwl] = [ 0 $&upper4 4.95n $&upper4 5.05n $&bit4 ]
      end
      strcmp other $run base
      if $other = 0
        alter @vsp[pwl] = [ 0 $&high 30n $&high ]
        alter @vsn[pwl] = [ 0 $&low 30n $&low ]
      else
        alter @vsp[pwl] = [ 0 $&high 15n $&high 15.3n $&high_pulse 17n $&high_pulse 17.3n $&high ]
        alter @vsn[pwl] = [ 0 $&low 15n $&low 15.3n $&low_pulse 17n $&low_pulse 17.3n $&low ]
      end
      tran 10p 25n
      linearize v(sp) v(sn) v(outp) v(outn) v(xdut.vctrl)
      let vsrc = v(sp) - v(sn)
      let vout = v(outp) - v(outn)
      let vctrl = v(xdut.vctrl)
      wrdata codestep_{$run}_c{$target}_{$side} vsrc vout vctrl
      destroy all
      setplot const
    end
  end
end
.endc
