SOPAR output resistance at VREF: a test current drawn from VREF, mid trim code
.include cells/sopar.spice

* pins, mid code
vdd VDD 0 {vdd}
ren VDD EN 1k
rt4 VDD TRIM4 1k
rt3 0 TRIM3 1k
rt2 0 TRIM2 1k
rt1 0 TRIM1 1k
rt0 0 TRIM0 1k
rch 0 CHOP 1k

xdut VDD 0 EN CHOP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF sopar
cload VREF 0 3p

* iload draws current out of VREF; rload starts open and is set to the smallest load
iload VREF 0 dc 0 ac 1
rload VREF 0 1e15

.control
op
let v_r2a_mv = (v(xdut.vbg) - v(xdut.a))*1e3
let vref_v = v(vref)
print v_r2a_mv vref_v

* small signal
ac dec 10 1 10meg
let zout = mag(v(vref))
let zout_kohm = zout[0]/1e3
let zout_10k_kohm = zout[40]/1e3
print zout_kohm zout_10k_kohm

* dc load, both ways
dc iload -200n 200n 10n
let vout = v(vref)
let rout = (vout[0] - vout[40])/400n
let unloaded = vout[20]
let rout_dc_kohm = rout/1e3
let iload_max_na = 1e-3*unloaded/rout*1e9
let rload_min_mohm = 999*rout/1e6
print rout_dc_kohm iload_max_na rload_min_mohm

* the smallest load itself must pull VREF down by 0.1%
let rmin = 999*rout
set unloaded = $&unloaded
alter rload = $&rmin
op
let load_error_pct = 100*($unloaded - v(vref))/$unloaded
print load_error_pct
.endc
.end
