* wrong_name: the file holds another subcircuit
.subckt hbt_cell_l in out vcas gnd
.ends
