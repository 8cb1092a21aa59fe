* chain_tran.inc: the whole chain with a 100 MHz sine stepped in amplitude
* The including deck brings in the kit header, the block netlists, the kit's standard cells,
* the bench's drive and the vga's own subcircuits, and its control section sets the code
* and the amplitude of each segment (param stepK, differential peak).

xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga
.param code=31
.param step0=1m step1=1m step2=1m step3=1m step4=1m step5=1m step6=1m step7=1m step8=1m

* nine segments of 30 ns
bsp sp 0 v = 1.1 + 0.5*pwl(time, 0n,{step0}, 30n,{step0}, 30n,{step1}, 60n,{step1}, 60n,{step2}, 90n,{step2},
+ 90n,{step3}, 120n,{step3}, 120n,{step4}, 150n,{step4}, 150n,{step5}, 180n,{step5}, 180n,{step6}, 210n,{step6},
+ 210n,{step7}, 240n,{step7}, 240n,{step8}, 270n,{step8})*sin(2*pi*100meg*time)
bsn sn 0 v = 2.2 - v(sp)
