* gain_cell_schematic: the gain cell's schematic under its own name, for the rows that scale Cc

* The drawn cell replaces gain_cell wherever the chain is simulated extracted. The scaled-Cc
* rows and the neutralization comparison need the schematic, whose Cc follows cc_scale, so
* they instantiate this wrapper, which holds its own local copy of the schematic.
.subckt gain_cell_schematic inp inn outp outn vctrl ccen cmo cmi ib vdd vss
.include gain_cell.spice
xcell inp inn outp outn vctrl ccen cmo cmi ib vdd vss gain_cell cc_scale={cc_scale} widening={sw_cap_mim_dw*1e6}
.ends gain_cell_schematic
