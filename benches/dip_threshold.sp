SOPAR supply monitor threshold: the supply falls from its corner value to 1.0 V in 200 us and returns, EN tied to it
.include cells/sopar.spice

vdd VDD 0 pwl(0 0 10u {vdd} 40u {vdd} 240u 1.0 440u {vdd})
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
* one fall and one rise, so each crossing is the only one in its half
tran 5n 440u 0 50n
meas tran t_on when v(xdut.dip)=0.5 rise=1 from=40u to=240u
meas tran t_off when v(xdut.dip)=0.5 fall=1 from=240u to=440u
meas tran dip_on_v find v(vdd) at=t_on
meas tran dip_off_v find v(vdd) at=t_off
.endc
.end
