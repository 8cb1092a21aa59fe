* p1db: 100 MHz sine stepped in amplitude, top code and code 30

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga

.param code=31 cc_scale=1

* 15 segments of 40 ns, 1 mV to 39 mV differential peak in steps of 1.3
.param step=40n
bsp sp 0 v = 1.1 + 0.5*pwl(time, 0,1m, 40n,1m, 40n,1.3m, 80n,1.3m, 80n,1.69m, 120n,1.69m, 120n,2.197m,
+ 160n,2.197m, 160n,2.856m, 200n,2.856m, 200n,3.713m, 240n,3.713m, 240n,4.827m, 280n,4.827m, 280n,6.275m,
+ 320n,6.275m, 320n,8.157m, 360n,8.157m, 360n,10.6m, 400n,10.6m, 400n,13.79m, 440n,13.79m, 440n,17.92m,
+ 480n,17.92m, 480n,23.3m, 520n,23.3m, 520n,30.29m, 560n,30.29m, 560n,39.37m, 600n,39.37m)*sin(2*pi*100meg*time)
bsn sn 0 v = 2.2 - v(sp)

.control
set wr_singlescale
set wr_vecnames
tran 50p 600n
linearize v(sp) v(sn) v(outp) v(outn)
let vsrc = v(sp) - v(sn)
let vout = v(outp) - v(outn)
wrdata p1db_c31 vsrc vout
destroy all

* code 30, where the string top, not vdd, holds the Rf PMOS off
alterparam code = 30
reset
tran 50p 600n
linearize v(sp) v(sn) v(outp) v(outn)
let vsrc = v(sp) - v(sn)
let vout = v(outp) - v(outn)
wrdata p1db_c30 vsrc vout
.endc
.end
