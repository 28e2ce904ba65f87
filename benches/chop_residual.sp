SOPAR chopped mode: clocked output against the two static phases of its choppers
.include cells/sopar.spice

* pins of both copies: chopped mode, mid code
vdd VDD 0 {vdd}
vhi HI 0 {vdd}
rt4 HI TRIM4 1k
rt3 0 TRIM3 1k
rt2 0 TRIM2 1k
rt1 0 TRIM1 1k
rt0 0 TRIM0 1k
rch HI CHOP 1k

* clocked copy, enabled at 1 us
ven ENS 0 pwl(0 0 1u 0 1.01u {vdd})
ren ENS EN 1k
xdut VDD 0 EN CHOP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF sopar
cload VREF 0 3p

* static copy: the top netlist with its clock replaced by held phases through 1 kOhm, and the
* ripple loop held at no correction, since in a static phase nothing tells it the offset from
* the signal
ren2 HI EN2 1k
vp1 S1 0 {vdd}
vp1b S1B 0 0
vp2 S2 0 0
vp2b S2B 0 {vdd}
rp1 S1 P1 1k
rp1b S1B P1B 1k
rp2 S2 P2 1k
rp2b S2B P2B 1k
rho HI HOLD 1k
xstart EN2 VBG A B PB ENB DIP VDD 0 sopar_start
xopamp A B VBG PB ENB DIP CHOP HOLD P1 P1B P2 P2B VDD 0 sopar_opamp
xpwl PB NB ENB VDD 0 sopar_pwl
xtrim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T5 T4 T3 T2 T1 B PB VDD 0 sopar_trim
xcore VBG A B NB T5 T4 T3 T2 T1 VREF2 0 sopar_core
cload2 VREF2 0 3p

* a tight truncation tolerance, as in the chop bench, so the clock's latch is resolved
.options trtol=1

.control
set wr_singlescale
set wr_vecnames
let high = @vdd[dc]

* static phases; the working state of each shows in its output
op
let ab_one = v(a) - v(b)
let vref_one = v(vref2)
alter vp1 dc=0
alter vp1b dc=$&high
alter vp2 dc=$&high
alter vp2b dc=0
op
let ab_two = v(a) - v(b)
let vref_two = v(vref2)
let ab_one = op1.ab_one
let vref_one = op1.vref_one
wrdata chop_static.dat ab_one vref_one ab_two vref_two

* clocked
save v(vref) v(xdut.a) v(xdut.b) v(xdut.p1)
tran 2n 30u 0 10n
let ab = v(xdut.a) - v(xdut.b)
let vref = v(vref)
let p1 = v(xdut.p1)
wrdata chop_residual.dat ab vref p1
.endc
.end
