MAHTIX behavioural DCO, phase accuracy at a fixed code

.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f fallback=0

* Band 16 on complemented lines, fine 492 as 7 unary elements and binary 44
vvdd vdd 0 {vdd}
N1 vdd vdd vdd vdd 0
+ vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0
+ 0 0 vdd vdd 0 vdd
+ div phase 0 dco
.model dco mahtix_dco vdd={vdd}

.control
pre_osdi build/model/dco.osdi
set num_threads=1
tran 1p 2.01u 0 20p uic

* Compare the excess phase after 2 us with its exact value
meas tran excess find v(phase) at=2u
let frequency = 4e9 * (1 - 20 * 0.35e6 / 4e9)
let error_ps = (excess - (frequency - 4e9) * 2e-6) / frequency * 1e12
echo "phase error after 2 us, must stay below 0.1 ps:"
print error_ps
.endc
.end
