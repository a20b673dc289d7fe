dict create kit [exec echo sky130A]
