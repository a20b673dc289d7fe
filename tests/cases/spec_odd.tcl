list kit sky130A vdd
