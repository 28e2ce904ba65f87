SOPAR start-up: 1 ms supply ramp from a zero state, mid trim code, EN tied to the supply
.include cells/sopar.spice

vdd VDD 0 pwl(0 0 1m {vdd})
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
* the drops across the bias cell's R_S and across R2a show the bias and the legs running
tran 100n 1.1m 0 1u
meas tran vref_v find v(vref) at=1.1m
meas tran vns find v(xdut.xstart.ns) at=1.1m
meas tran vleg find v(xdut.vbg) at=1.1m
meas tran va find v(xdut.a) at=1.1m
let v_rs_mv = vns*1e3
let v_r2a_mv = (vleg - va)*1e3
print v_rs_mv v_r2a_mv

* input pair skewed by 1 mV each way, so that no offset decides the start from zero;
* the kit sets delvto per corner, so the skew is added to the value the corner gave
let dv0 = @m.xdut.xopamp.xm1.msky130_fd_pr__pfet_g5v0d10v5[delvto]
let dvp = dv0 + 1m
let dvn = dv0 - 1m
set dvn = "$&dvn"
alter @m.xdut.xopamp.xm1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&dvp
tran 100n 1.1m 0 1u
meas tran vref_skewp_v find v(vref) at=1.1m
alter @m.xdut.xopamp.xm1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $dvn
tran 100n 1.1m 0 1u
meas tran vref_skewn_v find v(vref) at=1.1m
.endc
.end
