.subckt sopar_opamp INP INN OUT PB ENB DIP VDD VSS

* tail, 6 uA; never switched, since a step in its current moves the first stage's balance
xmt VDD PB TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* Miller capacitor with its nulling resistor, and lead capacitors from VBG to the legs
xcc CC X1 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xrz1 CC RZ VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrz2 RZ OUT VSS sky130_fd_pr__res_high_po w=1.41 l=36
xclb OUT INN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcla OUT INP sky130_fd_pr__cap_mim_m3_1 w=6 l=6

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

* wire loads, estimated
Cw_tail TAIL VSS 10f
Cw_x1 X1 VSS 10f
Cw_x2 X2 VSS 10f
Cw_out OUT VSS 10f
Cw_pbf PBF VSS 5f
Cw_so SO VSS 5f
Cw_ks KS VSS 2f
Cw_dipb DIPB VSS 2f

.ends sopar_opamp
