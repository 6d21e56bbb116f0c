Generated from build/layout/rxfe_core.gds by `make pins` (layout/pins.py). Do not edit.

# rxfe_core pin placement

The core measures 217.20 um by 226.00 um. Its bounding box runs from (-0.20, 0.00) to (217.00, 226.00) um in the cell's own coordinates, which the pin positions use. Each position is that of the pin's label, at the centre of its pin shape. These are the ports of the drawn core, not the pins of the whole receiver.

| Pin | Layer | Edge | x (um) | y (um) |
|---|---|---|---:|---:|
| lo_p | met3 | N | 63.00 | 225.75 |
| if_p | met4 | N | 121.00 | 225.75 |
| if_n | met5 | N | 129.00 | 225.20 |
| lo_n | met3 | N | 187.00 | 225.75 |
| vb_lo | met3 | E | 216.75 | 196.00 |
| t2_b | met5 | E | 216.50 | 160.00 |
| t1_b | met5 | S | 136.25 | 0.50 |
| t1_a | met5 | S | 113.75 | 0.50 |
| m1_s | met4 | S | 62.00 | 0.50 |
| lna_in | met3 | S | 5.50 | 2.00 |
| pdb | met2 | W | 0.75 | 66.00 |
| pd | met2 | W | 0.25 | 70.00 |
| vss | met4 | W | 0.50 | 75.00 |
| trim2 | met3 | W | 0.25 | 86.00 |
| trim1 | met3 | W | 0.25 | 94.00 |
| trim0 | met3 | W | 0.25 | 102.00 |
| vb_gm | met3 | W | 0.25 | 109.00 |
| t1_c | met5 | W | 0.50 | 129.75 |
| t2_a | met5 | W | 0.50 | 160.00 |
| vb_p | met3 | W | 0.50 | 188.50 |
| vdd | met5 | W | 0.50 | 190.00 |
