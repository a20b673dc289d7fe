# resistors and MIM plates on short grids
dict create \
    corner tt \
    lengths {1 2 4} \
    resistors {
        res_high_po_2p85 {250 370 600}
    } \
    sides {10 20} \
    capacitors {
        cap_mim_m3_1 {200 800}
        cap_mim_m3_2 {300 1000}
    } \
    units {resistors ohm capacitors fF}
