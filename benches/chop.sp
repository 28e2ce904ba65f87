SOPAR chopped mode: enable after a power-down, then a small step with the clock running
.include cells/sopar.spice

* supply and pins, chopped mode, mid trim code
vdd VDD 0 {vdd}
vhi HI 0 {vdd}
rt4 HI TRIM4 1k
rt3 0 TRIM3 1k
rt2 0 TRIM2 1k
rt1 0 TRIM1 1k
rt0 0 TRIM0 1k
rch HI CHOP 1k

* EN: off 5 us, then on
ven ENS 0 pwl(0 0 5u 0 5.01u {vdd})
ren ENS EN 1k

* the top netlist, so that the step can enter at leg B: 10 nA there moves the op-amp's input
* as an offset of about 0.4 mV would, and VREF follows by about 4 mV through the closed loop
xstart EN VBG A B PB ENB DIP VDD 0 sopar_start
vck CVDD VDD 0
xclock ENB CHOP PB P1 P1B P2 P2B CVDD 0 sopar_clock
xopamp A B VBG PB ENB DIP CHOP DIP P1 P1B P2 P2B VDD 0 sopar_opamp
xpwl PB NB ENB VDD 0 sopar_pwl
xtrim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T5 T4 T3 T2 T1 B PB VDD 0 sopar_trim
xcore VBG A B NB T5 T4 T3 T2 T1 VREF 0 sopar_core
cload VREF 0 3p
istep 0 B pwl(0 0 35u 0 35.01u 10n)

* the default truncation tolerance let the 10 ns steps skip the clock's latch transitions at
* the fast corners, which changed its frequency by up to 40%
.options trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(vref) i(vdd) v(en) v(p1) i(vck)
tran 2n 50u 0 10n
let vref = v(vref)
let ivdd = -i(vdd)
let en = v(en)
let p1 = v(p1)
wrdata chop.dat vref ivdd en p1

* the clock's own share, over the same window as chop_current
meas tran ick avg i(vck) from=25u to=35u
let chop_clock_ua = -ick*1e6
print chop_clock_ua
.endc
.end
