SOPAR supply dips with EN tied to the supply, mid trim code
.include cells/sopar.spice

* a 10 us ramp, settled by 40 us, then twelve dips, each followed by 20 us at the corner's
* supply: to 0, 0.8, 1.4 and 2.0 V held 3 us, then held 30 us, with 1 us edges, then held
* 30 us with a 0.1 us return edge. measure.py dip holds the same schedule
vdd VDD 0 pwl(0 0 10u {vdd}
+ 40u {vdd} 41u 0 44u 0 45u {vdd}  65u {vdd} 66u 0.8 69u 0.8 70u {vdd}
+ 90u {vdd} 91u 1.4 94u 1.4 95u {vdd}  115u {vdd} 116u 2.0 119u 2.0 120u {vdd}
+ 140u {vdd} 141u 0 171u 0 172u {vdd}  192u {vdd} 193u 0.8 223u 0.8 224u {vdd}
+ 244u {vdd} 245u 1.4 275u 1.4 276u {vdd}  296u {vdd} 297u 2.0 327u 2.0 328u {vdd}
+ 348u {vdd} 349u 0 379u 0 379.1u {vdd}  399.1u {vdd} 400.1u 0.8 430.1u 0.8 430.2u {vdd}
+ 450.2u {vdd} 451.2u 1.4 481.2u 1.4 481.3u {vdd}  501.3u {vdd} 502.3u 2.0 532.3u 2.0 532.4u {vdd}
+ 552.4u {vdd})
ren VDD EN 1k
rt4 VDD TRIM4 1k
rt3 0 TRIM3 1k
rt2 0 TRIM2 1k
rt1 0 TRIM1 1k
rt0 0 TRIM0 1k
rch 0 CHOP 1k

xdut VDD 0 EN CHOP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF sopar
cload VREF 0 3p

.control
set wr_singlescale
set wr_vecnames
tran 2n 552.4u 0 20n
let vref = v(vref)
let supply = v(vdd)
wrdata dip.dat vref supply
.endc
.end
