# Test inputs

Every file here is written by the project itself.

| Files | Written by | Used by |
|---|---|---|
| coil_q.sp | by hand | tests/test_coils.py |
| wrdata_ac_rc.txt, wrdata_tran_rc.txt | `ngspice -b wrdata_rc.sp`, run in this folder | tests/test_meas.py (reader cases) |
| headroom_cells.spice | by hand, in the layout of the cells netlist that signoff writes | tests/test_headroom.py |
| plots/ | by hand, made-up values in the layout of the files under build/sweeps | tests/test_plots.py |
| paths/ | by hand, in the layout of Magic's rc extraction | tests/test_paths.py |
| gates/ | by hand: gates tables, a reduced schematic and two rc-extracted fingers | tests/test_gates.py, tests/test_rc.py |
| noise_sources.txt | by hand, in the layout of ngspice's print all on the noise1 plot of a summary point | tests/test_meas.py, tests/test_conversion.py |
