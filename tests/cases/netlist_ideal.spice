* ideal resistor inside a block
.subckt case_ideal a b vss
r1 a b 1k
.ends case_ideal
