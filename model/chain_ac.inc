* chain_ac.inc: the whole chain at the top code, its gain at 100 MHz and its sweep
* The including deck brings in the kit header, the block netlists, the kit's standard cells,
* the bench's drive and the vga's own subcircuits.

xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga
.param code=31

vsp sp 0 dc 1.1 ac 0.5
vsn sn 0 dc 1.1 ac -0.5

.control
set wr_singlescale
set wr_vecnames
ac lin 1 100meg 100meg
let chain_db = vdb(outp, outn)
print chain_db
ac dec 20 1k 10g
let gdb = vdb(outp, outn)
wrdata chain_sweep gdb
.endc
