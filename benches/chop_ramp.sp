SOPAR chopped mode: 0 to {vdd} in 10 us from a zero state at the kept code, EN and CHOP tied to the supply
.include cells/sopar.spice

* supply: the ramp, in series with a DC part that holds 3.0 V while the code is chosen
vramp RAMP 0 pwl(0 0 10u {vdd})
vtrim VDD RAMP 0
ren VDD EN 1k

* mode and trim pins follow the supply; MODE and CODE are set in the control block
vmode MODE 0 0
bch CS 0 V = v(VDD)*v(MODE)
rch CS CHOP 1k
vcode CODE 0 0
.include benches/trim_code.inc

xdut VDD 0 EN CHOP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF sopar
cload VREF 0 3p

* a tight truncation tolerance, as in the chop bench, so the clock's latch is resolved
.options trtol=1

.control
set wr_singlescale
set wr_vecnames

* the kept code: nearest 1.200 V at 27 C and 3.0 V with CHOP low, as the drift bench keeps it;
* the one-point temperature sweep leaves the run's own temperature for the transient
alter vtrim dc=3.0
dc vcode 0 31 1 temp 27 27 1
let miss = abs(v(vref) - 1.2)
let nearest = miss eq minimum(miss)
let ties = mean(nearest)*length(miss)
let chop_ramp_code = mean(nearest*v(code))*length(miss)
set kept = $&chop_ramp_code

* the ramp in the chopped mode, with a 1 ns step, since halving it moves the settling by under
* 1% and 10 ns does not. Two codes equally near leave no record, which the measurement fails
if ties eq 1
  print chop_ramp_code
  alter vcode dc=$kept
  alter vtrim dc=0
  alter vmode dc=1
  save v(vref) v(xdut.p1)
  tran 1n 40u 0 1n
  let vref = v(vref)
  let p1 = v(xdut.p1)
  wrdata chop_ramp.dat vref p1
end
.endc
.end
