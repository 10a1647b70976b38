* thetaclk model bench: impedance of the loop filter at the corner
* A unit AC current into VCTRL reads the filter's impedance. filter.txt gets its real and
* imaginary parts, from which the bench fits R, C1 and C2.
.include header.spice
.include netlist.spice

.param points=10

iprobe 0 vctrl dc 0 ac 1
xlpf vctrl 0 lpf
rleak vctrl 0 1e12 $ dc path for the operating point

.ac dec {points} 1k 10g

.control
set num_threads=1
run
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata filter.txt zr zi
.endc
.end
