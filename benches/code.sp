SOPAR one fixed trim code over temperature at {vdd}
.include cells/sopar.spice

* pins from the corner's code parameter, through 1k as in the other benches
vdd VDD 0 {vdd}
ren VDD EN 1k
rt4 D4 TRIM4 1k
rt3 D3 TRIM3 1k
rt2 D2 TRIM2 1k
rt1 D1 TRIM1 1k
rt0 D0 TRIM0 1k
rch 0 CHOP 1k
vt4 D4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt3 D3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 D2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 D1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 D0 0 {vdd*(code - 2*floor(code/2))}
vcode CODE 0 {code}

xdut VDD 0 EN CHOP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF sopar
cload VREF 0 3p

.control
set wr_singlescale
set wr_vecnames
op
let code = v(code)
wrdata code.dat code

dc temp -40 85 1
let vref = v(vref)
let vr2a = v(xdut.vbg) - v(xdut.a)
wrdata temp.dat vref vr2a
.endc
.end
