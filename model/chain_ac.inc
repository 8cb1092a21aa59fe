* chain_ac.inc: the whole chain's gain at 100 MHz, top code
* The including deck brings in the kit header, the block netlists, the kit's standard cells,
* the vga's own subcircuits and the bench's drive.

xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga
.param code=31

vsp sp 0 dc 1.1 ac 0.5
vsn sn 0 dc 1.1 ac -0.5

.control
ac lin 1 100meg 100meg
let chain_db = vdb(outp, outn)
print chain_db
.endc
