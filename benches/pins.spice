* supply, static pins and the bench bias current, shared by the decks

vdd vdd 0 {vdd}
vss vss 0 0
vband band_src 0 {band*vdd}
rband band_src band 500
vvtune vtune_src 0 {vtune}
rvtune vtune_src vtune 500

* 200 uA sink with 1 Mohm and 0.5 pF
vref ibias ibias_sink 0
iref ibias_sink 0 200u
rref ibias 0 1meg
cref ibias 0 0.5p
