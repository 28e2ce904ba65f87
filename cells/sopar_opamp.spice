.subckt sopar_opamp INP INN OUT PB ENB DIP CHOP HOLD P1 P1B P2 P2B VDD VSS

* tail, 6 uA; never switched, since a step in its current moves the first stage's balance
xmt VDD PBT TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 3600 um2 at W/L 36 a device for a low referred offset; the body stays on VDD,
* since on TAIL its n-well loads TAIL at enable
xm1 X1 INP TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=360 l=10 nf=12 ad=104.4 as=104.4 pd=367 ps=427
xm2 X2 INN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=360 l=10 nf=12 ad=104.4 as=104.4 pd=367 ps=427

* mirror load, four 30/10 in series a side, long for a low referred threshold mismatch
xm3a X2 X2 N3A VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=10 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm3b N3A X2 N3B VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=10 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm3c N3B X2 N3C VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=10 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm3d N3C X2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=10 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm4a X1 X2 N4A VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=10 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm4b N4A X2 N4B VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=10 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm4c N4B X2 N4C VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=10 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm4d N4C X2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=10 ad=8.7 as=8.7 pd=60.6 ps=60.6

* second stage; the source's gate PBF is PB through 1 MOhm, so it does not see the bias
* start-up's undershoot, and xm6c, gated by A, lets it conduct only once the pair has headroom
xm5 OUT X1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=2 ad=3.9 as=3.9 pd=28.6 ps=28.6
xm6 SO PBF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=48 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6c OUT INP SO VDD sky130_fd_pr__pfet_g5v0d10v5 w=108 l=1 nf=4 ad=23.5 as=31.3 pd=163 ps=218
xrf PB PBF VSS sky130_fd_pr__res_high_po w=0.35 l=175

* supply-ripple dummy on A, without current: it adds gate-to-body coupling from VDD at A, so
* the ripples on A and B are equal
xmd TAIL INP TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=600 l=10 nf=20 ad=174 as=174 pd=600 ps=660

* leg balance, so A and B rise together at enable while the pnps are off
xca INP VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcb INN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Miller capacitor, 1.25 pF, and its nulling resistor, three core units, far enough above
* 1/gm5 (26 against 6.8 kOhm at tt) that the zero lies in the left half-plane near 7 MHz,
* about ten times the crossover, and adds phase there
xcc CC X1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrz1 CC RZ1 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrz2 RZ1 RZ2 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrz3 RZ2 OUT VSS sky130_fd_pr__res_high_po w=1.41 l=36

* zero-state escape: while OUT is below an nfet threshold, KS pulls X1 down through xmkd,
* four times xm5, so xm5 mirrors a quarter of the kick's current
xmk1 KS PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk2 KS OUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk3 X1 KS NKD VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmkd NKD NKD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=54 l=2 nf=4 ad=11.7 as=15.7 pd=81 ps=108

* supply dip: while DIP is high, xm5 is held on and the kick off, so the loop cannot wind X1
* down against the source
xdp DIPB DIP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn DIPB DIP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhx X1 DIPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhk KS DIP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down; X2 is emptied too, since the long mirror stacks hold their gate for over 1 us
xmpd X1 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd2 X2 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpk KS ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mode strap
xchi CHB CHOP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchn CHB CHOP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpi CHP CHB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpn CHP CHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs1 RN1 CHB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs2 RN2 ENB RN1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs3 CE HOLD RN2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs4 CE CHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs7 CE ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs8 CE HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs5 RS CE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs6 RS CE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias rails: PBT feeds the large pair's tail in the plain mode, PBC the chopped stage
xtgp PB CHP PBT VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgn PB CHB PBT VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgu PBT CHB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcgp PB CHB PBC VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcgn PB CHP PBC VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcgu PBC CHP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the large pair and its mirror are held off in the chopped mode: a floating TAIL would leak
* into X1 for tens of us after a supply ramp
xcx2 X2 CHP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcxt TAIL CHP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* chopped stage biases
xbc1 NCC PBC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbc2 NCC NCC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp1 PCC NCC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp2 PCC PCC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbo2 NCC CHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbo3 PCC CHP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbo4 H CHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input chopper, non-overlapping phases so A and B are never joined; the gates are emptied
* while the clock is stopped
xi1 INP P1 G1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2 INN P1 G2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3 INP P2 G2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4 INN P2 G1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgd1 G1 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgd2 G2 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgd3 G1 CHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgd4 G2 CHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* chopped pair, 4 uA; at 80 um2 a device, its gate charge switched between A and B at the
* fastest clock (2.3 MHz) is a resistance of about 1.8 MOhm, far above the legs' 49 kOhm
xct VDD PBC TC VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1 F1 G1 TC VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=4 ad=17.4 as=23.2 pd=121 ps=162
xc2 F2 G2 TC VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=4 ad=17.4 as=23.2 pd=121 ps=162

* folding sinks, a mirror whose gate is the cascode drain H, so H sits near X1
xs1 F1 H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4 ad=2.61 as=2.61 pd=18.6 ps=18.6
xs2 F2 H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=9 l=4 ad=2.61 as=2.61 pd=18.6 ps=18.6

* output chopper at the cascode sources; overlapping phases, so the folded current is never cut
xw1 F1 P2B SX VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw2 F2 P2B SH VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw3 F1 P1B SH VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xw4 F2 P1B SX VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* half-size dummies on P1 and P2
xwd1 F1 P1 F1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwd2 F1 P2 F1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwd3 F2 P1 F2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwd4 F2 P2 F2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwd5 SH P1 SH VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwd6 SH P2 SH VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwd7 SX P1 SX VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwd8 SX P2 SX VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascodes
xkh H NCC SH VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xkx X1 NCC SX VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xph H PCC MH VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpx X1 PCC MX VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* top sources, chopped at their mid nodes
xu1 M1 PBC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2 M2 PBC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xv1 M1 P2 MH VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xv2 M2 P2 MX VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xv3 M1 P1 MX VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xv4 M2 P1 MH VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ripple loop: F1 - F2 holds the pair's and sinks' offset as DC, the signal only at the clock
* frequency; a chopped sense stage integrates it and the correction pair nulls it at F1 and F2
xsf1 F1 FS1 VSS sky130_fd_pr__res_high_po w=0.35 l=175
xsf2 F2 FS2 VSS sky130_fd_pr__res_high_po w=0.35 l=175
xcs1 FS1 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcs2 FS2 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xj1 FS1 P1 G3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xj2 FS2 P1 G4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xj3 FS1 P2 G4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xj4 FS2 P2 G3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrt VDD PBC TR VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 E3 G3 TR VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
xr2 E4 G4 TR VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
xl1 E3 D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 E4 D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xy1 E3 P1 D VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xy2 E4 P1 O VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xy3 E3 P2 O VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xy4 E4 P2 D VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* integrator: a Miller stage holds O near D, so the output chopper moves no charge between them
xgp Q PBC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg Q O VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xci Q O sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* correction reference OF, the integrator's own input level filtered, so Q = O is no
* correction at any bias and supply, and the release from the hold-off moves nothing
xrfd O OF VSS sky130_fd_pr__res_high_po w=0.35 l=350
xcfd OF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* correction pair, +-0.25 uA at F1 and F2
xqt VDD PBC TQ VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1 F2 Q TQ VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq2 F1 OF TQ VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold-off timer: the integrator is reset (Q tied to O) and OF tied to O for about 5 us after
* enable, since the main loop's slewing winds up its integrator
xtm1 TMC PBC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtm2 TMC RS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctm TMC VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xtd1 TD PBC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtd2 TD TMC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down and plain mode
xz1 D RS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz2 O RS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz4 OF RS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz5 Q RS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz6 Q TD O VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz9 OF TD O VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated
Cw_tail TAIL VSS 10f
Cw_x1 X1 VSS 10f
Cw_x2 X2 VSS 10f
Cw_out OUT VSS 10f
Cw_pbf PBF VSS 5f
Cw_so SO VSS 5f
Cw_ks KS VSS 2f
Cw_dipb DIPB VSS 2f
Cw_pbt PBT VSS 5f
Cw_pbc PBC VSS 5f
Cw_f1 F1 VSS 5f
Cw_f2 F2 VSS 5f
Cw_sh SH VSS 3f
Cw_sx SX VSS 3f
Cw_h H VSS 3f
Cw_mh MH VSS 3f
Cw_mx MX VSS 3f
Cw_g1 G1 VSS 2f
Cw_g2 G2 VSS 2f
Cw_o O VSS 2f
Cw_q Q VSS 2f
Cw_d D VSS 2f

.ends sopar_opamp
