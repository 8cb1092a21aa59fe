* sequencer_chain: the top level's vga, vga_core and vga_control port structure, trimmed, for the sequencer bench's netlist tests

.subckt vga inp inn outp outn b0 b1 b2 b3 b4 ibias vdd vss
xcore inp inn outp outn b0 b1 b2 b3 b4 ibias s0p s0n s3p s3n s3n s3p vctrl ccen ib_c1 ib_c2 ib_c3
+ vcmb vcmb hold hold mirror mirror vdd vss vga_core
xc1 s0p s0n s1p s1n vctrl ccen cm1 cm1 ib_c1 vdd vss gain_cell
xc2 s1p s1n s2p s2n vctrl ccen cm2 cm2 ib_c2 vdd vss gain_cell
xc3 s2p s2n s3p s3n vdd ccen cm3 cm3 ib_c3 vdd vss gain_cell
.ends vga

.subckt vga_core inp inn outp outn b0 b1 b2 b3 b4 ibias s0p s0n s3p s3n senp senn vctrl ccen ib_c1 ib_c2 ib_c3
+ vcmb vcmfb hold follow mirror sink vdd vss
xin inp inn s0p s0n b2 b3 b4 ref int ib_in vdd vss input_stage
xout s3n s3p outp outn ib_out vdd vss output_buffer
xctl b0 b1 b2 b3 b4 ibias s0p s0n s3p s3n senp senn ref int ib_in ib_out vctrl ccen ib_c1 ib_c2 ib_c3
+ vcmb vcmfb hold follow mirror sink vdd vss vga_control
.ends vga_core

.subckt vga_control b0 b1 b2 b3 b4 ibias s0p s0n s3p s3n senp senn ref int ib_in ib_out vctrl ccen ib_c1 ib_c2 ib_c3
+ vcmb vcmfb hold follow mirror sink vdd vss
xoc senp senn int ref ib_oc iota vdd vss offset_loop
.ends vga_control
