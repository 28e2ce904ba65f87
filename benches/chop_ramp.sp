SOPAR chopped mode: 0 to {vdd} in 10 us from a zero state, EN and CHOP tied to the supply
.include cells/sopar.spice

vdd VDD 0 pwl(0 0 10u {vdd})
ren VDD EN 1k
rch VDD CHOP 1k
rt4 VDD TRIM4 1k
rt3 0 TRIM3 1k
rt2 0 TRIM2 1k
rt1 0 TRIM1 1k
rt0 0 TRIM0 1k

xdut VDD 0 EN CHOP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF sopar
cload VREF 0 3p

* a tight truncation tolerance, as in the chop bench, so the clock's latch is resolved
.options trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.p1)
tran 2n 40u 0 10n
let vref = v(vref)
let p1 = v(xdut.p1)
wrdata chop_ramp.dat vref p1
.endc
.end
