# sub-GHz tag receiver behind the antenna it shares with the harvester
#
# The lna stage carries the worst-corner figures of signoff run c209f03 (gain at
# ff_hot, noise figure at ss_hot), which ended without sign-off. They are to be
# replaced by the signed-off figures. Its IIP3 is left out until the two-tone
# bench exists, so the chain's IIP3 is that of the mixer and baseband alone.
#
# The other stages are planning figures, not designs of this project. The gain
# of the lna is its voltage gain into the 200 fF mixer input, and the mixer's
# noise figure is taken as referred to the same 50 ohm.
list \
    {name "antenna match" nf_db 0.5 gain_db -0.5} \
    {name "rectifier branch" nf_db 1.0 gain_db -1.0} \
    {name "lna" nf_db 4.90 gain_db 16.19} \
    {name "passive mixer" nf_db 8.0 gain_db -6.0 iip3_dbm 10} \
    {name "baseband amplifier" nf_db 12.0 gain_db 30.0 iip3_dbm -5}
