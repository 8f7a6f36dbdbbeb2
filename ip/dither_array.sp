* Dither array, eight cells of one finger each
.subckt dither_array on0 on1 on2 on3 on4 on5 on6 on7 vin vout vddd vss
X0 on0 vin vout vddd vss dither_cell
X1 on1 vin vout vddd vss dither_cell
X2 on2 vin vout vddd vss dither_cell
X3 on3 vin vout vddd vss dither_cell
X4 on4 vin vout vddd vss dither_cell
X5 on5 vin vout vddd vss dither_cell
X6 on6 vin vout vddd vss dither_cell
X7 on7 vin vout vddd vss dither_cell
.ends dither_array
