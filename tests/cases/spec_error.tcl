dict create kit sky130A vdd
