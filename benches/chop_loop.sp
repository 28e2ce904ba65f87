SOPAR chopped mode, loop gain in static phase 1 at the op-amp output at every trim code, by Middlebrook's two injections
.include cells/sopar.spice

* pins; the trim code is one source decoded into five pin drivers
vdd VDD 0 {vdd}
vcode CODE 0 16
ren VDD EN 1k
.include benches/trim_code.inc
rch VDD CHOP 1k

* the clock held in phase 1 through 1 kOhm, and the ripple loop held at no correction, since
* in a static phase it would integrate the signal
vp1 S1 0 {vdd}
vp1b S1B 0 0
vp2 S2 0 0
vp2b S2B 0 {vdd}
rp1 S1 P1 1k
rp1b S1B P1B 1k
rp2 S2 P2 1k
rp2b S2B P2B 1k
rho VDD HOLD 1k

* the top netlist opened at VBG, the op-amp's output port: every path from the output back to
* A and B (the core's legs and lead capacitors, the start-up block) is on the load side. vinj
* and iinj inject, vload senses the load side
xtrim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T5 T4 T3 T2 T1 B PB VDD 0 sopar_trim
xstart EN VBGL A B PB ENB DIP VDD 0 sopar_start
xopamp A B OUT PB ENB DIP CHOP HOLD P1 P1B P2 P2B VDD 0 sopar_opamp
xpwl PB NB ENB VDD 0 sopar_pwl
xcore VBGL A B NB T5 T4 T3 T2 T1 VREF 0 sopar_core
vinj VBG OUT dc 0 ac 1
iinj 0 VBG dc 0 ac 0
vload VBG VBGL dc 0
cload VREF 0 3p

.include benches/loop_codes.inc
.end
