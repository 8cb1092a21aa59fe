* chain_ac.inc: the whole chain's gain at 100 MHz at codes 0, 15, 30 and 31, and its sweep at 31
* The including deck brings in the kit header, the block netlists, the kit's standard cells,
* the bench's drive and the vga's own subcircuits.

xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga
.param code=31

vsp sp 0 dc 1.1 ac 0.5
vsn sn 0 dc 1.1 ac -0.5

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10g
let gdb = vdb(outp, outn)
wrdata chain_sweep gdb
destroy all
ac lin 1 100meg 100meg
let chain_db_c31 = vdb(outp, outn)
print chain_db_c31
destroy all
alterparam code = 30
reset
ac lin 1 100meg 100meg
let chain_db_c30 = vdb(outp, outn)
print chain_db_c30
destroy all
alterparam code = 15
reset
ac lin 1 100meg 100meg
let chain_db_c15 = vdb(outp, outn)
print chain_db_c15
destroy all
alterparam code = 0
reset
ac lin 1 100meg 100meg
let chain_db_c0 = vdb(outp, outn)
print chain_db_c0
.endc
