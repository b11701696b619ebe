# pollen_sc wire RC: the per-square resistance and capacitance of the kit's technology LEF layers
# (read by OpenROAD from the tech LEF); signals estimated on met2, clocks on met3.
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met3
