* m= on a project subcircuit
.subckt case_unit a b
xr1 a b sky130_fd_pr__res_generic_po w=1 l=2
.ends case_unit
.subckt case_mult a b
xunit a b case_unit m=4
.ends case_mult
