SOPAR core: PTAT drop across R1 in the closed loop, mid trim code, from a 10 us supply ramp
.include cells/sopar.spice
.include cells/sopar_clock.spice
.include cells/sopar_start.spice
.include cells/sopar_opamp.spice
.include cells/sopar_pwl.spice
.include cells/sopar_trim.spice

vdd VDD 0 pwl(0 0 10u {vdd})
ren VDD EN 1k
rt4 VDD TRIM4 1k
rt3 0 TRIM3 1k
rt2 0 TRIM2 1k
rt1 0 TRIM1 1k
rt0 0 TRIM0 1k
rch 0 CHOP 1k

xdut VDD 0 EN CHOP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF sopar
cload VREF 0 3p

.control
* averages over the last 10 us, long after the wake-up; VREF shows the loop in its working state
tran 10n 60u 0 100n
meas tran vb avg v(xdut.b) from=50u to=60u
meas tran ve2 avg v(xdut.xcore.e2) from=50u to=60u
meas tran vref_v avg v(vref) from=50u to=60u
let ptat_mv = (vb - ve2)*1e3
print ptat_mv vref_v
.endc
.end
