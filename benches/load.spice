* lo load: 100 fF of mixer gate and 30 fF of wiring per side

.subckt tetlo_load lo_p lo_n
cgate_p lo_p 0 100f
cgate_n lo_n 0 100f
cwire_p lo_p 0 30f
cwire_n lo_n 0 30f
.ends tetlo_load
