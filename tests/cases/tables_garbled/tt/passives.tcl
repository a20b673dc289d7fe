# the short passive table with a garbled resistance
dict create \
    corner tt \
    lengths {1 2 4} \
    resistors {
        res_high_po_2p85 {250 370 6OO}
    } \
    sides {10 20} \
    capacitors {200 800} \
    units {resistors ohm capacitors fF}
