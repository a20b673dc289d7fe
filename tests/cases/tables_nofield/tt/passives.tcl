# the short passive table without its sides
dict create \
    corner tt \
    lengths {1 2 4} \
    resistors {
        res_high_po_2p85 {250 370 600}
    } \
    capacitors {200 800} \
    units {resistors ohm capacitors fF}
