dict create \
    kit sky130A \
    band {0.3e9 1.0e9} \
    source_ohm 50 \
    vdd 1.8 \
    idd_max 6e-3 \
    load_farad 200e-15 \
    corners {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot} \
    mc_seed 1 \
    mc_samples 40 \
    gain_min_db 14 \
    nf_max_db 5.0 \
    nf_hz 0.9e9 \
    s11_max_db -10 \
    area_max_um2 19500
