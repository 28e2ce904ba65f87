SOPAR output noise at VREF, code 31 with every trim segment switch open
.include cells/sopar.spice

* ngspice runs .noise only with the sparse solver, so it is named here and measure.py checks the log
.options sparse

* .noise needs an ac value on its input source, and vdd is only that reference
vdd VDD 0 dc {vdd} ac 1

* a set trim bit opens its segment switch
ren VDD EN 1k
rt4 VDD TRIM4 1k
rt3 VDD TRIM3 1k
rt2 VDD TRIM2 1k
rt1 VDD TRIM1 1k
rt0 VDD TRIM0 1k
rch 0 CHOP 1k

xdut VDD 0 EN CHOP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF sopar
cload VREF 0 3p

.control
set sqrnoise
set wr_singlescale
set wr_vecnames

* working state
op
let v_r2a_mv = (v(xdut.vbg) - v(xdut.a))*1e3
let vref_v = v(vref)
print v_r2a_mv vref_v

* density sweep in V/sqrt(Hz)
noise v(vref) vdd dec 20 0.1 100k
setplot noise1
let density = sqrt(onoise_spectrum)
wrdata noise_density.dat density

* spot densities, each from a run of one point, which leaves its spectrum as the current plot
noise v(vref) vdd lin 1 10 10
let noise_10hz_nv = sqrt(onoise_spectrum)*1e9
print noise_10hz_nv
noise v(vref) vdd lin 1 1k 1k
let noise_1khz_nv = sqrt(onoise_spectrum)*1e9
print noise_1khz_nv

* integrated bands, with every generator's part for measure.py
noise v(vref) vdd dec 20 0.1 10 1
let noise_0p1_10hz_uv = sqrt(onoise_total)*1e6
print noise_0p1_10hz_uv
wrdata noise_0p1_10hz.dat all

noise v(vref) vdd dec 20 10 100k 1
let noise_10hz_100khz_uv = sqrt(onoise_total)*1e6
print noise_10hz_100khz_uv
wrdata noise_10hz_100khz.dat all
.endc
.end
