* Coarse cell, a whole number of unit switches in one device, with its gate driver
.subckt coarse_cell on vin vout vddd vss units=2

* pass device, the unit switch's fingers repeated
XMP vout gate vin vin sg13_lv_pmos w={4.16u*units} l=0.25u ng={8*units}

* driver, the unit's for each unit of load
XMN1 gate on vss vss sg13_lv_nmos w={0.3u*units} l=0.13u ng={units}
XMP1 gate on vddd vddd sg13_lv_pmos w={0.6u*units} l=0.13u ng={units}

Cwire gate vss {2f*units} ; wire estimate, the unit's gate strap for each unit
.ends coarse_cell
