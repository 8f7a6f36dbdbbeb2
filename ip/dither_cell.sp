* Dither cell, one finger of the unit switch, with its gate driver
.subckt dither_cell on vin vout vddd vss

* pass device, w and l must follow unit_switch
XMP vout gate vin vin sg13_lv_pmos w=0.52u l=0.25u ng=1 ; one unit finger, 1/8 of the unit current

* driver
XMN1 gate on vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum, one-finger load
XMP1 gate on vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; small, one-finger load
.ends dither_cell
