* supply: differential output from a ripple on vdd, referred to the input, top code

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga

.param code=31 cc_scale=1

vsp sp 0 dc 1.1 ac 0.5
vsn sn 0 dc 1.1 ac -0.5

.control
foreach mhz 1 10 100
  let hz = $mhz * 1e6

  * differential input alone
  alter vsp ac = 0.5
  alter vsn ac = -0.5
  alter vdd ac = 0
  ac lin 1 $&hz $&hz
  let signal = mag(v(outp) - v(outn))
  set signal_plot = $curplot

  * ripple on vdd alone
  alter vsp ac = 0
  alter vsn ac = 0
  alter vdd ac = 1
  ac lin 1 $&hz $&hz
  let ripple = mag(v(outp) - v(outn))
  set ripple_plot = $curplot

  setplot const
  let rejection = 20 * log10({$signal_plot}.signal / {$ripple_plot}.ripple)
  set name = psrr_{$mhz}mhz_db
  let $name = rejection
  print $name
end

let psrr_db = psrr_1mhz_db
if psrr_10mhz_db < psrr_db
  let psrr_db = psrr_10mhz_db
end
if psrr_100mhz_db < psrr_db
  let psrr_db = psrr_100mhz_db
end
print psrr_db
.endc
.end
