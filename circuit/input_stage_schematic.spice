* input_stage_schematic: the input stage's schematic under its own name, for the stability bench

* The drawn stage replaces input_stage wherever the chain is simulated extracted. The
* stability bench reads the saturation margins of the stage's devices by their schematic
* names, and the rows that scale Cc run the chain on the schematics, so they instantiate this
* wrapper, which holds its own local copy of the schematic.
.subckt input_stage_schematic inp inn outp outn b2 b3 b4 auxp auxn ib vdd vss
.include input_stage.spice
xcell inp inn outp outn b2 b3 b4 auxp auxn ib vdd vss input_stage
.ends input_stage_schematic
