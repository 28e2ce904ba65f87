SOPAR supply ramp: 0 to {vdd} in 10 us from a zero state, EN tied to the supply
.include cells/sopar.spice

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
set wr_singlescale
set wr_vecnames
tran 2n 40u 0 20n
let vref = v(vref)
wrdata ramp.dat vref
.endc
.end
