* noise: input-referred noise of the amplifier at the top code

.include ../circuit/vga.spice
.include drive.inc
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga

.param code=31 cc_scale=1

* one floating source, so that .noise refers to the differential input
vsn sn 0 dc 1.1
vsig sp sn dc 0 ac 1

.control
noise v(outp, outn) vsig dec 50 10meg 400meg
setplot noise2
* rms average density over the band, from the integrated input-referred noise
let vn_avg_nv = inoise_total / sqrt(400e6 - 10e6) * 1e9
print vn_avg_nv

* Output noise over 1 MHz to 10 GHz, referred by the 100 MHz gain. An input-referred
* integral would grow without bound above the band edge.
noise v(outp, outn) vsig dec 20 1meg 10g
set wr_singlescale
set wr_vecnames
setplot noise3
wrdata noise_density inoise_spectrum onoise_spectrum
setplot const
let out_total = noise4.onoise_total
ac lin 1 100meg 100meg
let vn_out_uv = out_total / abs(v(outp) - v(outn)) * 1e6
print vn_out_uv
.endc
.end
