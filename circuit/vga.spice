* vga: meiro-gain receive-channel VGA, top level

.include input_stage.spice
.include input_stage_schematic.spice
.include gain_cell.spice
.include gain_cell_schematic.spice
.include gain_dac.spice
.include offset_loop.spice
.include output_buffer.spice
.include output_buffer_schematic.spice
.include bias_gen.spice

.subckt vga inp inn outp outn b0 b1 b2 b3 b4 ibias vdd vss
* The offset loop senses the third cell crossed, since the cells are inverting by name.
xcore inp inn outp outn b0 b1 b2 b3 b4 ibias s0p s0n s3p s3n s3n s3p vctrl ccen ib_c1 ib_c2 ib_c3
+ vcmb vcmb hold hold mirror mirror vdd vss vga_core
xc1 s0p s0n s1p s1n vctrl ccen cm1 cm1 ib_c1 vdd vss gain_cell
xc2 s1p s1n s2p s2n vctrl ccen cm2 cm2 ib_c2 vdd vss gain_cell
* Cell 3 stays at its top gain, its Rf gate on vdd: it carries the largest swing and
* compressed first once its Rf conducted.
xc3 s2p s2n s3p s3n vdd ccen cm3 cm3 ib_c3 vdd vss gain_cell
CWS1P s1p vss 5f
CWS1N s1n vss 5f
CWS2P s2p vss 5f
CWS2N s2n vss 5f
.ends vga

* The same chain on the blocks' schematics, for the rows that scale Cc.
.subckt vga_schematic inp inn outp outn b0 b1 b2 b3 b4 ibias vdd vss
xopen inp inn outp outn b0 b1 b2 b3 b4 ibias s3p s3n s3n s3p cm1 cm1 cm2 cm2 cm3 cm3
+ vcmb vcmb hold hold mirror mirror vdd vss vga_schematic_open
.ends vga_schematic

* The chain on the blocks' schematics with every feedback loop brought out open, for the
* stability bench, whose saturation margins read the devices by their schematic names.
* s3p s3n: third cell output; senp senn: offset loop input
* cmKo, cmKi: CMFB amplifier output and PMOS source gates of cell K
.subckt vga_schematic_open inp inn outp outn b0 b1 b2 b3 b4 ibias s3p s3n senp senn
+ cm1o cm1i cm2o cm2i cm3o cm3i vcmb vcmfb hold follow mirror sink vdd vss
xcore inp inn outp outn b0 b1 b2 b3 b4 ibias s0p s0n s3p s3n senp senn vctrl ccen ib_c1 ib_c2 ib_c3
+ vcmb vcmfb hold follow mirror sink vdd vss vga_core_schematic
xc1 s0p s0n s1p s1n vctrl ccen cm1o cm1i ib_c1 vdd vss gain_cell_schematic
xc2 s1p s1n s2p s2n vctrl ccen cm2o cm2i ib_c2 vdd vss gain_cell_schematic
xc3 s2p s2n s3p s3n vdd ccen cm3o cm3i ib_c3 vdd vss gain_cell_schematic
CWS1P s1p vss 5f
CWS1N s1n vss 5f
CWS2P s2p vss 5f
CWS2N s2n vss 5f
.ends vga_schematic_open

* The chain on the drawn cells with the same loops brought out, for the loop margins of the
* extracted netlist; its ports are vga_schematic_open's.
.subckt vga_open inp inn outp outn b0 b1 b2 b3 b4 ibias s3p s3n senp senn
+ cm1o cm1i cm2o cm2i cm3o cm3i vcmb vcmfb hold follow mirror sink vdd vss
xcore inp inn outp outn b0 b1 b2 b3 b4 ibias s0p s0n s3p s3n senp senn vctrl ccen ib_c1 ib_c2 ib_c3
+ vcmb vcmfb hold follow mirror sink vdd vss vga_core
xc1 s0p s0n s1p s1n vctrl ccen cm1o cm1i ib_c1 vdd vss gain_cell
xc2 s1p s1n s2p s2n vctrl ccen cm2o cm2i ib_c2 vdd vss gain_cell
xc3 s2p s2n s3p s3n vdd ccen cm3o cm3i ib_c3 vdd vss gain_cell
CWS1P s1p vss 5f
CWS1N s1n vss 5f
CWS2P s2p vss 5f
CWS2N s2n vss 5f
.ends vga_open

* Every block but the gain cells, with the DAC's loops brought out open.
* s0p s0n: input stage output, into the first cell
* s3p s3n: third cell output, into the buffer; senp senn: offset loop input
* vctrl, ccen, ib_c1 to ib_c3: the cells' control gate, Cc switch gate and bias currents
* vcmb, vcmfb: DAC vcm buffer output and its feedback gate
* hold, follow: DAC servo output on the hold capacitor and the vlow driver's input gate
* mirror, sink: vlow driver's diode node and its sink gate
.subckt vga_core inp inn outp outn b0 b1 b2 b3 b4 ibias s0p s0n s3p s3n senp senn vctrl ccen ib_c1 ib_c2 ib_c3
+ vcmb vcmfb hold follow mirror sink vdd vss
* The buffer takes the third cell crossed, so a positive input gives a positive output.
xin inp inn s0p s0n b2 b3 b4 ref int ib_in vdd vss input_stage
xout s3n s3p outp outn ib_out vdd vss output_buffer
xctl b0 b1 b2 b3 b4 ibias s0p s0n s3p s3n senp senn ref int ib_in ib_out vctrl ccen ib_c1 ib_c2 ib_c3
+ vcmb vcmfb hold follow mirror sink vdd vss vga_control
.ends vga_core

* vga_core on the input stage's and the buffer's schematics; its ports are vga_core's.
.subckt vga_core_schematic inp inn outp outn b0 b1 b2 b3 b4 ibias s0p s0n s3p s3n senp senn vctrl ccen ib_c1 ib_c2 ib_c3
+ vcmb vcmfb hold follow mirror sink vdd vss
xin inp inn s0p s0n b2 b3 b4 ref int ib_in vdd vss input_stage_schematic
xout s3n s3p outp outn ib_out vdd vss output_buffer_schematic
xctl b0 b1 b2 b3 b4 ibias s0p s0n s3p s3n senp senn ref int ib_in ib_out vctrl ccen ib_c1 ib_c2 ib_c3
+ vcmb vcmfb hold follow mirror sink vdd vss vga_control
.ends vga_core_schematic

* The offset loop, the gain DAC and the bias, and the wire loads between the blocks.
* ref int: the offset loop's correction into the input stage's auxiliary pair
* ib_in ib_out: the input stage's and the buffer's bias currents
.subckt vga_control b0 b1 b2 b3 b4 ibias s0p s0n s3p s3n senp senn ref int ib_in ib_out vctrl ccen ib_c1 ib_c2 ib_c3
+ vcmb vcmfb hold follow mirror sink vdd vss

* offset loop
xoc senp senn int ref ib_oc iota vdd vss offset_loop

* gain control and bias
xdac b0 b1 b2 b3 b4 vcm vctrl ccen ib_dac vcmb vcmfb hold follow mirror sink vdd vss gain_dac
xbias ibias ib_in ib_c1 ib_c2 ib_c3 ib_out ib_dac ib_oc iota vcm vdd vss bias_gen

* wire loads
CWS0P s0p vss 8f
CWS0N s0n vss 8f
CWS3P s3p vss 12f
CWS3N s3n vss 12f
CWCTL vctrl vss 40f
CWVCM vcm vss 10f
.ends vga_control
