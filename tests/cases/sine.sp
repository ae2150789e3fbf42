sine source into a resistor
vsrc a 0 sin(0 0.5 100meg)
rload a 0 1k
.control
set num_threads=1
tran 0.1n 60n
write sine_bin.raw time v(a) i(vsrc)
set filetype=ascii
write sine_asc.raw time v(a) i(vsrc)
.endc
.end
