* pulse_drive.inc: the 1 mV pulse and its transient, shared by pulse and pulse_cc

* 1 mV differential pulse at 10 ns, 0.3 ns edges, 2 ns at half height
* It keeps the output under half its 1 dB amplitude at every corner, so the gain is small-signal.
vsp sp 0 pwl(0 1.1 10n 1.1 10.3n 1.1005 12n 1.1005 12.3n 1.1)
vsn sn 0 pwl(0 1.1 10n 1.1 10.3n 1.0995 12n 1.0995 12.3n 1.1)

.control
set wr_singlescale
set wr_vecnames
tran 20p 80n
linearize v(sp) v(sn) v(outp) v(outn)
let vsrc = v(sp) - v(sn)
let vout = v(outp) - v(outn)
wrdata pulse vsrc vout
.endc
