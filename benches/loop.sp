SOPAR loop gain at the op-amp output, by Middlebrook's two injections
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

* the top netlist opened at VBG; vinj and iinj inject, vload senses the load side
xtrim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T5 T4 T3 T2 T1 B PB VDD 0 sopar_trim
xstart EN VBGL A B PB ENB DIP VDD 0 sopar_start
xclock ENB CHOP PB P1 P1B P2 P2B VDD 0 sopar_clock
xopamp A B OUT PB ENB DIP CHOP DIP P1 P1B P2 P2B VDD 0 sopar_opamp
xpwl PB NB ENB VDD 0 sopar_pwl
xcore VBGL A B NB T5 T4 T3 T2 T1 VREF 0 sopar_core
vinj VBG OUT dc 0 ac 1
iinj 0 VBG dc 0 ac 0
vload VBG VBGL dc 0
cload VREF 0 3p

.control
set wr_singlescale
set wr_vecnames
op
let v_r2a_mv = (v(vbgl) - v(a))*1e3
let vref_v = v(vref)
print v_r2a_mv vref_v

* voltage injection
ac dec 40 10 100meg
let tv = -v(out)/v(vbg)

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 100meg
let ti = i(vinj)/i(vload)

let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop.dat t_re t_im
.endc
.end
