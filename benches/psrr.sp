SOPAR supply rejection at codes 0, 16 and 31 from 1 Hz to 10 MHz, pins following the supply
.include cells/sopar.spice

* the pins follow the supply ripple, as VDD-domain inputs do; one source sets the code
vdd VDD 0 dc {vdd} ac 1
vcode CODE 0 0
ren VDD EN 1k
bt4 D4 0 V = v(VDD)*(floor(v(CODE)/16+0.01) - 2*floor(v(CODE)/32+0.01))
bt3 D3 0 V = v(VDD)*(floor(v(CODE)/8+0.01) - 2*floor(v(CODE)/16+0.01))
bt2 D2 0 V = v(VDD)*(floor(v(CODE)/4+0.01) - 2*floor(v(CODE)/8+0.01))
bt1 D1 0 V = v(VDD)*(floor(v(CODE)/2+0.01) - 2*floor(v(CODE)/4+0.01))
bt0 D0 0 V = v(VDD)*(floor(v(CODE)+0.01) - 2*floor(v(CODE)/2+0.01))
rt4 D4 TRIM4 1k
rt3 D3 TRIM3 1k
rt2 D2 TRIM2 1k
rt1 D1 TRIM1 1k
rt0 D0 TRIM0 1k
rch 0 CHOP 1k

xdut VDD 0 EN CHOP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF sopar
cload VREF 0 3p

.control
set wr_singlescale
set wr_vecnames

* code 0, every segment switch on
alter vcode dc=0
op
let vref_code0_v = v(vref)
print vref_code0_v
ac dec 20 1 10meg
let rejection = -db(v(vref))
wrdata psrr_code0.dat rejection

* code 16, mid code
alter vcode dc=16
op
let v_r2a_mv = (v(xdut.vbg) - v(xdut.a))*1e3
let vref_v = v(vref)
print v_r2a_mv vref_v
ac dec 20 1 10meg
let rejection = -db(v(vref))
wrdata psrr_code16.dat rejection

* code 31, every segment switch open
alter vcode dc=31
op
let vref_code31_v = v(vref)
print vref_code31_v
ac dec 20 1 10meg
let rejection = -db(v(vref))
wrdata psrr_code31.dat rejection
.endc
.end
