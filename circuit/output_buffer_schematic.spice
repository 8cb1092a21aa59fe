* output_buffer_schematic: the output buffer's schematic under its own name, for the stability bench

* The drawn buffer replaces output_buffer wherever the chain is simulated extracted. The
* stability bench reads the saturation margins of the buffer's devices by their schematic
* names, and the rows that scale Cc run the chain on the schematics, so they instantiate this
* wrapper, which holds its own local copy of the schematic.
.subckt output_buffer_schematic inp inn outp outn ib vdd vss
.include output_buffer.spice
xcell inp inn outp outn ib vdd vss output_buffer
.ends output_buffer_schematic
