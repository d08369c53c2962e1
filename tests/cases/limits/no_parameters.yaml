name: hbt_cell
