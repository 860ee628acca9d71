* estimated wire loads, one scale for each block still simulated from its schematic; the drawn
* frontend is simulated from its extraction and has none
.param wire_reference=1 wire_ring=1 wire_trim=1 wire_detector=1 wire_dac_slice=1 wire_top=1
