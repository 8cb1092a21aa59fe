* p1db_low: 100 MHz sine stepped in amplitude at codes 15 and 0, with each stage's swing

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga

.param code=15 cc_scale=1

* 14 segments of 30 ns, 4 mV to 779 mV differential peak in steps of 1.5
bsp sp 0 v = 1.1 + 0.5*pwl(time, 0n,4m, 30n,4m, 30n,6m, 60n,6m, 60n,9m, 90n,9m, 90n,13.5m, 120n,13.5m,
+ 120n,20.25m, 150n,20.25m, 150n,30.38m, 180n,30.38m, 180n,45.56m, 210n,45.56m, 210n,68.34m, 240n,68.34m,
+ 240n,102.5m, 270n,102.5m, 270n,153.8m, 300n,153.8m, 300n,230.7m, 330n,230.7m, 330n,346m, 360n,346m,
+ 360n,519m, 390n,519m, 390n,779m, 420n,779m)*sin(2*pi*100meg*time)
bsn sn 0 v = 2.2 - v(sp)

.control
set wr_singlescale
set wr_vecnames
foreach value 15 0
  alterparam code = $value
  reset
  tran 50p 420n
  linearize v(sp) v(sn) v(outp) v(outn) v(xdut.s0p) v(xdut.s0n) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n) v(xdut.s3p) v(xdut.s3n)
  let vsrc = v(sp) - v(sn)
  let s0 = v(xdut.s0p) - v(xdut.s0n)
  let s1 = v(xdut.s1p) - v(xdut.s1n)
  let s2 = v(xdut.s2p) - v(xdut.s2n)
  let s3 = v(xdut.s3p) - v(xdut.s3n)
  let vout = v(outp) - v(outn)
  wrdata p1db_c$value vsrc s0 s1 s2 s3 vout
  destroy all
end
.endc
.end
