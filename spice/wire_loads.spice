* estimated wire loads, one scale for each block; a drawn block's own goes to 0 once its extraction is simulated
.param wire_reference=1 wire_frontend=1 wire_ring=1 wire_trim=1 wire_detector=1 wire_dac_slice=1 wire_top=1
