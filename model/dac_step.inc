* dac_step.inc: the DAC's step from code 31 to code 0 with the chain's own load on vctrl, the
* front's two cells
* The including deck brings in the kit header, the block netlists, blocks_front.inc and its
* own control section.

xdr_c1 r_ib_c1 r_ib_c1 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; the return cell's own diode
