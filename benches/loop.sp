SOPAR loop gain at the op-amp output, normal and boosted, by Middlebrook's two injections
.include cells/sopar.spice

* pins, mid code
vdd VDD 0 {vdd}
ren VDD EN 1k
rt4 VDD TRIM4 1k
rt3 0 TRIM3 1k
rt2 0 TRIM2 1k
rt1 0 TRIM1 1k
rt0 0 TRIM0 1k

* the top netlist opened at VBG; vinj and iinj inject, vload senses the load side
xtrim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T5 T4 T3 T2 T1 B VDD 0 sopar_trim
xstart EN VBGL PB BOOST ENB VDD 0 sopar_start
xopamp A B OUT PB BOOST ENB VDD 0 sopar_opamp
xpwl PB NB ENB VDD 0 sopar_pwl
xcore VBGL A B NB T5 T4 T3 T2 T1 VREF 0 sopar_core
vinj VBG OUT dc 0 ac 1
iinj 0 VBG dc 0 ac 0
vload VBG VBGL dc 0
cload VREF 0 3p

* second copy held in the boosted state; its own BOOST net is left to the start cell
rbf VDD BF 1k
xtrim_b TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T5_B T4_B T3_B T2_B T1_B B_B VDD 0 sopar_trim
xstart_b EN VBGL_B PB_B BOOST_B ENB_B VDD 0 sopar_start
xopamp_b A_B B_B OUT_B PB_B BF ENB_B VDD 0 sopar_opamp
xpwl_b PB_B NB_B ENB_B VDD 0 sopar_pwl
xcore_b VBGL_B A_B B_B NB_B T5_B T4_B T3_B T2_B T1_B VREF_B 0 sopar_core
vinj_b VBG_B OUT_B dc 0 ac 1
iinj_b 0 VBG_B dc 0 ac 0
vload_b VBG_B VBGL_B dc 0
cload_b VREF_B 0 3p

.control
set wr_singlescale
set wr_vecnames
op
let v_r2a_mv = (v(vbgl) - v(a))*1e3
let v_r2a_boost_mv = (v(vbgl_b) - v(a_b))*1e3
let vref_v = v(vref)
let vref_boost_v = v(vref_b)
print v_r2a_mv v_r2a_boost_mv vref_v vref_boost_v

* voltage injection
ac dec 40 10 100meg
let tv = -v(out)/v(vbg)
let tv_b = -v(out_b)/v(vbg_b)

* current injection
alter @vinj[acmag] = 0
alter @vinj_b[acmag] = 0
alter @iinj[acmag] = 1
alter @iinj_b[acmag] = 1
ac dec 40 10 100meg
let ti = i(vinj)/i(vload)
let ti_b = i(vinj_b)/i(vload_b)

let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop.dat t_re t_im
let t = (ac1.tv_b*ti_b - 1)/(ac1.tv_b + ti_b + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata loop_boost.dat t_re t_im
.endc
.end
