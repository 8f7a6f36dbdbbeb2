* Coarse array, cells of 2, 4 and 8 units switched by the window detection
.subckt coarse_array on0 on1 on2 vin vout vddd vss
X0 on0 vin vout vddd vss coarse_cell units=2
X1 on1 vin vout vddd vss coarse_cell units=4
X2 on2 vin vout vddd vss coarse_cell units=8
.ends coarse_array
