* supply and static pins of the core block decks, vdd_en fed from en_src

vdd vdd 0 {vdd}
vss vss 0 0
ren en_src vdd_en 10
vband band_src 0 {band*vdd}
rband band_src band 500
vvtune vtune_src 0 {vtune}
rvtune vtune_src vtune 500
