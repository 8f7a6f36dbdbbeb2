* Main array, 32 unit switches in thermometer order
.subckt switch_array on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 vin vout vddd vss
X0 on0 vin vout vddd vss unit_switch
X1 on1 vin vout vddd vss unit_switch
X2 on2 vin vout vddd vss unit_switch
X3 on3 vin vout vddd vss unit_switch
X4 on4 vin vout vddd vss unit_switch
X5 on5 vin vout vddd vss unit_switch
X6 on6 vin vout vddd vss unit_switch
X7 on7 vin vout vddd vss unit_switch
X8 on8 vin vout vddd vss unit_switch
X9 on9 vin vout vddd vss unit_switch
X10 on10 vin vout vddd vss unit_switch
X11 on11 vin vout vddd vss unit_switch
X12 on12 vin vout vddd vss unit_switch
X13 on13 vin vout vddd vss unit_switch
X14 on14 vin vout vddd vss unit_switch
X15 on15 vin vout vddd vss unit_switch
X16 on16 vin vout vddd vss unit_switch
X17 on17 vin vout vddd vss unit_switch
X18 on18 vin vout vddd vss unit_switch
X19 on19 vin vout vddd vss unit_switch
X20 on20 vin vout vddd vss unit_switch
X21 on21 vin vout vddd vss unit_switch
X22 on22 vin vout vddd vss unit_switch
X23 on23 vin vout vddd vss unit_switch
X24 on24 vin vout vddd vss unit_switch
X25 on25 vin vout vddd vss unit_switch
X26 on26 vin vout vddd vss unit_switch
X27 on27 vin vout vddd vss unit_switch
X28 on28 vin vout vddd vss unit_switch
X29 on29 vin vout vddd vss unit_switch
X30 on30 vin vout vddd vss unit_switch
X31 on31 vin vout vddd vss unit_switch
.ends switch_array
