SOPAR supply rejection at DC and 10 kHz, pins tied to the supply
.include cells/sopar.spice

* the pins follow the supply ripple, as VDD-domain inputs do
vdd VDD 0 dc {vdd} ac 1
ren VDD EN 1k
rt4 VDD TRIM4 1k
rt3 0 TRIM3 1k
rt2 0 TRIM2 1k
rt1 0 TRIM1 1k
rt0 0 TRIM0 1k

xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF sopar
cload VREF 0 3p

.control
set wr_singlescale
set wr_vecnames
op
let v_r2a_mv = (v(xdut.vbg) - v(xdut.a))*1e3
let vref_v = v(vref)
print v_r2a_mv vref_v

ac dec 10 1 100k
let rejection = -db(v(vref))
let psrr_db = rejection[0]
let psrr_10k_db = rejection[40]
print psrr_db psrr_10k_db
wrdata psrr.dat rejection
.endc
.end
