list \
    {name lna nf_db 4.9 gain_db 16} \
    {name mixer nf_db 8,0 gain_db -6}
