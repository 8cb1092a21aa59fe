* front_steps: gain step of the whole chain across each switch of the input stage's degeneration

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
let step_min_db = 1e9
let step_max_db = -1e9

* each switch lies between code N (switch closed) and N - 1
foreach point 24 20 16 12 8
  foreach side upper lower
    let value = $point
    strcmp other $side lower
    if $other = 0
      let value = $point - 1
    end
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
    ac lin 1 100meg 100meg
    let gain = vdb(outp, outn)
    set sweep_plot = $curplot
    setplot const
    let gain_{$side} = {$sweep_plot}.gain
    destroy $sweep_plot
  end
  let step = gain_upper - gain_lower
  set name = step_c{$point}_db
  let $name = step
  print $name
  if step < step_min_db
    let step_min_db = step
  end
  if step > step_max_db
    let step_max_db = step
  end
end
print step_min_db step_max_db
.endc
.end
