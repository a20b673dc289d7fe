# resistors and MIM plates on short grids
dict create \
    corner tt \
    lengths {1 2 4} \
    resistors {
        res_high_po_2p85 {250 370 600}
    } \
    sides {10 20} \
    capacitors {200 800} \
    units {resistors ohm capacitors fF}
