SOPAR wake-up after a 100 ns power-down from the settled state
.include cells/sopar.spice

* supply, mid trim code
vdd VDD 0 {vdd}
vhi HI 0 {vdd}
rt4 HI TRIM4 1k
rt3 0 TRIM3 1k
rt2 0 TRIM2 1k
rt1 0 TRIM1 1k
rt0 0 TRIM0 1k
rch 0 CHOP 1k

* EN: off 20 us, on 30 us, off 100 ns, on 29.9 us
ven ENS 0 pwl(0 0 20u 0 20.01u {vdd} 50u {vdd} 50.01u 0 50.1u 0 50.11u {vdd})
ren ENS EN 1k

xdut VDD 0 EN CHOP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF sopar
cload VREF 0 3p

.control
set wr_singlescale
set wr_vecnames
let half = @vdd[dc]/2
tran 2n 80u 0 20n
let vref = v(vref)
let ivdd = -i(vdd)
let en = v(en)
wrdata wake.dat vref ivdd en

* BOOST must fire at both enables
meas tran boost_end when v(xdut.xstart.boost)=half fall=1 from=20u
meas tran boost2_end when v(xdut.xstart.boost)=half fall=1 from=50.1u
let boost_us = (boost_end - 20.005u)*1e6
let boost2_us = (boost2_end - 50.105u)*1e6
print boost_us boost2_us
.endc
.end
