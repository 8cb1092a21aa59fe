* offset_range: gain and output offset with 20 mV of DC offset at the input, at the first code of each front state and at code 0

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga

.param code=31 cc_scale=1

vsp sp 0 dc 1.1 ac 0.5
vsn sn 0 dc 1.1 ac -0.5

.control
op
setplot const
let supply = op1.v(vdd)
let gain_error_db = 0
let vos_mv = 0
foreach code 31 23 19 15 11 7 0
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

  * offset-free gain first, then each offset against it
  foreach case none plus minus
    let half = 0
    strcmp other $case plus
    if $other = 0
      let half = 0.01
    end
    strcmp other $case minus
    if $other = 0
      let half = -0.01
    end
    let high = 1.1 + half
    let low = 1.1 - half
    alter vsp dc = $&high
    alter vsn dc = $&low
    op
    let level = abs(v(outp) - v(outn)) * 1000
    let gates = v(xdut.xcore.int) - v(xdut.xcore.ref)
    let reference_gate = v(xdut.xcore.ref)
    set point_plot = $curplot
    ac lin 1 100meg 100meg
    let gain = vdb(outp, outn)
    set sweep_plot = $curplot
    setplot const
    let gain_now = {$sweep_plot}.gain
    let vos_now = {$point_plot}.level
    let gates_now = 1000 * {$point_plot}.gates
    let reference_now = {$point_plot}.reference_gate
    destroy $point_plot $sweep_plot
    set tag = c{$code}_{$case}
    strcmp other $case none
    if $other = 0
      let reference = gain_now
    else
      let error = abs(gain_now - reference)
      if error > gain_error_db
        let gain_error_db = error
      end
      if vos_now > vos_mv
        let vos_mv = vos_now
      end
    end
    let gain_{$tag}_db = gain_now
    let vos_{$tag}_mv = vos_now
    let gates_{$tag}_mv = gates_now
    let ref_{$tag}_v = reference_now
    print gain_{$tag}_db vos_{$tag}_mv gates_{$tag}_mv ref_{$tag}_v
  end
end
print gain_error_db vos_mv
.endc
.end
