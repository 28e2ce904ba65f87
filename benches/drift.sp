SOPAR drift: trim at 27 C and 3.0 V, then codes and temperature at {vdd}
.include cells/sopar.spice

* supply and pins; the trim code is one source decoded into five pin drivers
vdd VDD 0 {vdd}
vcode CODE 0 0
ren VDD EN 1k
.include benches/trim_code.inc
rch 0 CHOP 1k

xdut VDD 0 EN CHOP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF sopar
cload VREF 0 3p

* solver: in the HSPICE compatibility that the kit needs, ngspice solves every point of a
* sweep from a cold start (about 500 Newton steps here, through gmin stepping) unless the
* circuit holds an event-driven element. This A/D bridge on VDD, which loads nothing, makes it
* start each point from the one before: 6 s a run instead of 80, every drift figure within
* 0.003 ppm/C of the cold start's. That start needs a tolerance of 1e-5: at the default 1e-3
* the drift read 7.09 against 7.72 ppm/C at tt, and at 1e-6 some points went to a false state
aev [VDD] [EVD] evbridge
.model evbridge adc_bridge(in_low=0.5 in_high=1.0)
.options reltol=1e-5 vntol=1e-8

.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]

* the code is chosen at 27 C and 3.0 V whatever the corner; the drop across R2a shows the
* legs running
option temp=27
alter vdd dc=3.0
dc vcode 0 31 1
let code = v(code)
let vref = v(vref)
let vr2a = v(xdut.vbg) - v(xdut.a)
let at_vdd = v(vdd)
wrdata trim_ref.dat code vref at_vdd
let best = 0
let k = 1
while k < 32
  if abs(vref[k] - 1.2) < abs(vref[best] - 1.2)
    let best = k
  end
  let k = k + 1
end
set kept = $&best

* the codes again at the run's supply, unless that is the 3.0 V just swept
if abs(supply - 3.0) gt 1e-6
  alter vdd dc=$&supply
  dc vcode 0 31 1
  let code = v(code)
  let vref = v(vref)
  let vr2a = v(xdut.vbg) - v(xdut.a)
  let at_vdd = v(vdd)
end
* each table carries the supply it was swept at, which the measurement checks
wrdata trim_vdd.dat code vref vr2a at_vdd

alter vcode dc=$kept
op
let code = $kept
wrdata kept.dat code

dc temp -40 85 1
let vref = v(vref)
let vr2a = v(xdut.vbg) - v(xdut.a)
let at_vdd = v(vdd)
wrdata temp.dat vref vr2a at_vdd
.endc
.end
