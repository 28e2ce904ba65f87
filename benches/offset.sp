SOPAR op-amp offset: the op-amp alone at the working point of the trimmed circuit, {vdd}
.include cells/sopar_clock.spice
.include cells/sopar_core.spice
.include cells/sopar_opamp.spice
.include cells/sopar_pwl.spice
.include cells/sopar_start.spice
.include cells/sopar_trim.spice

* whole circuit, as in the top netlist, with a sense source in the op-amp's output
vdd VDD 0 {vdd}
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

xstart EN VBG A B PB ENB DIP VDD 0 sopar_start
xclock ENB CHOP PB P1 P1B P2 P2B VDD 0 sopar_clock
xopamp A B OUT PB ENB DIP CHOP DIP P1 P1B P2 P2B VDD 0 sopar_opamp
vload OUT VBG 0
xpwl PB NB ENB VDD 0 sopar_pwl
xtrim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T5 T4 T3 T2 T1 B PB VDD 0 sopar_trim
xcore VBG A B NB T5 T4 T3 T2 T1 VREF 0 sopar_core
cload VREF 0 3p

* op-amp under test, with a bias cell of its own, following the circuit at every
* temperature: its inverting input sits at the legs' voltage and its output carries the
* legs' and divider's current. The servo closes the loop at unity gain about the circuit's
* VBG, so the output settles one offset away from it, which moves the offset by the offset
* over the open-loop gain. The servo is limited to 20 mV. Unlimited, it also solves with
* the output near ground and the input a volt high, where the cascode on the output source
* (its gate is the input) is off. A servo of higher gain made the operating point fall
* back to a transient one.
bleg LEG 0 V = v(B)
bload OUTS 0 I = i(vload)
bservo INS 0 V = v(LEG) + 0.02*tanh((v(VBG) - v(OUTS))/0.02)
xbias EN OUTS INS LEG PBS ENBS DIPS VDD 0 sopar_start
xclocks ENBS CHOP PBS P1S P1BS P2S P2BS VDD 0 sopar_clock
xamp INS LEG OUTS PBS ENBS DIPS CHOP DIPS P1S P1BS P2S P2BS VDD 0 sopar_opamp
.nodeset v(OUTS)=1.235 v(INS)=0.69

.control
set wr_singlescale
set wr_vecnames

* trim as the drift bench does, at the default tolerance
dc vcode 0 31 1
let vref = v(vref)
let best = 0
let k = 1
while k < 32
  if abs(vref[k] - 1.2) < abs(vref[best] - 1.2)
    let best = k
  end
  let k = k + 1
end
set kept = $&best
alter vcode dc=$kept

* working point; the default reltol of 1e-3 would leave an error of the offset's own size
* in the leg voltages
option reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500 itl2=500
op
let code = $kept
let v_r2a_mv = (v(vbg) - v(a))*1e3
let circuit_offset_mv = (v(a) - v(b))*1e3
let load_ua = i(vload)*1e6
let offset_mv = (v(ins) - v(leg))*1e3
let vbg_v = v(outs)
let leg_v = v(leg)
print code v_r2a_mv circuit_offset_mv load_ua offset_mv vbg_v leg_v

* the offset over temperature, the trim code kept
dc temp -40 85 5
let offset = (v(ins) - v(leg))*1e3
let vbg = v(outs)
let offset_cold_mv = offset[0]
let offset_hot_mv = offset[length(offset) - 1]
let vbg_low_v = vecmin(vbg)
let vbg_high_v = vecmax(vbg)
print offset_cold_mv offset_hot_mv vbg_low_v vbg_high_v
.endc
.end
