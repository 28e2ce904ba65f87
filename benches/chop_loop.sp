SOPAR chopped mode, loop gain in static phase 1 at the op-amp output at every trim code, by Middlebrook's two injections
.include cells/sopar.spice

* pins; the trim code is one source decoded into five pin drivers
vdd VDD 0 {vdd}
vcode CODE 0 16
ren VDD EN 1k
.include benches/trim_code.inc
rch VDD CHOP 1k

* the clock held in phase 1 through 1 kOhm, and the ripple loop held at no correction, since
* in a static phase it would integrate the signal
vp1 S1 0 {vdd}
vp1b S1B 0 0
vp2 S2 0 0
vp2b S2B 0 {vdd}
rp1 S1 P1 1k
rp1b S1B P1B 1k
rp2 S2 P2 1k
rp2b S2B P2B 1k
rho VDD HOLD 1k

* the top netlist opened at VBG, the op-amp's output port: every path from the output back to
* A and B (the core's legs and lead capacitors, the start-up block) is on the load side. vinj
* and iinj inject, vload senses the load side
xtrim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T5 T4 T3 T2 T1 B PB VDD 0 sopar_trim
xstart EN VBGL A B PB ENB DIP VDD 0 sopar_start
xopamp A B OUT PB ENB DIP CHOP HOLD P1 P1B P2 P2B VDD 0 sopar_opamp
xpwl PB NB ENB VDD 0 sopar_pwl
xcore VBGL A B NB T5 T4 T3 T2 T1 VREF 0 sopar_core
vinj VBG OUT dc 0 ac 1
iinj 0 VBG dc 0 ac 0
vload VBG VBGL dc 0
cload VREF 0 3p

.control
set wr_singlescale
set wr_vecnames

* the output at each code's operating point, gathered in a plot of its own
setplot new
set codes_plot = $curplot
let code = vector(32)
let vref = vector(32)
setscale code

foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vcode dc = $k
  op
  let vref_op = v(vref)
  set op_plot = $curplot
  setplot $codes_plot
  let vref[$k] = {$op_plot}.vref_op

  * voltage injection
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 10 100meg
  let tv = -v(out)/v(vbg)
  set tv_plot = $curplot

  * current injection
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10 100meg
  let ti = i(vinj)/i(vload)

  let t = ({$tv_plot}.tv*ti - 1)/({$tv_plot}.tv + ti + 2)
  let t_re = real(t)
  let t_im = imag(t)
  wrdata loop_code{$k}.dat t_re t_im
end

setplot $codes_plot
wrdata loop_op.dat vref
.endc
.end
