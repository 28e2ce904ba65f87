* the loop gain at every trim code by Middlebrook's two injections, for a deck that opens the
* loop with vinj, iinj and vload and sets the code with vcode: each code's gain goes to
* loop_code<k>.dat and the output at each code's operating point to loop_op.dat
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
