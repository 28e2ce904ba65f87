.subckt sopar_opamp INP INN OUT PB BOOST ENB VDD VSS

* tail, 4 uA; BOOST adds 2 uA
xmt VDD PB TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtb VDD PB TB VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmts TB BOOSTB TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 3600 um2 each for 0.2 mV of offset per device
xm1 X1 INP TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=180 l=20 nf=6 ad=17.4 as=20.3 pd=122 ps=142
xm2 X2 INN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=180 l=20 nf=6 ad=17.4 as=20.3 pd=122 ps=142

* mirror load, two 15/10 in series: strong inversion keeps gm_n/gm_p low, and the
* gate area is kept small because the X2 pole gives a slow settling doublet
xm3a X2 X2 N3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=10 ad=4.35 as=4.35 pd=30.6 ps=30.6
xm3b N3 X2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=10 ad=4.35 as=4.35 pd=30.6 ps=30.6
xm4a X1 X2 N4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=10 ad=4.35 as=4.35 pd=30.6 ps=30.6
xm4b N4 X2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=10 ad=4.35 as=4.35 pd=30.6 ps=30.6

* second stage; the source feeds the core legs and the divider, so it is mirrored from
* the PTAT bias and grows with the load at hot and low-resistance corners
xm5 OUT X1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=2 ad=3.9 as=3.9 pd=28.6 ps=28.6
xm6 OUT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=48 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6b SB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6s OUT BOOSTB SB VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6

* Miller capacitor, 0.7 pF, with its nulling resistor (two core units, above 1/gm5)
xcc CC X1 sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7
xrz1 CC RZ VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrz2 RZ OUT VSS sky130_fd_pr__res_high_po w=1.41 l=36

* BOOST inverter
xmbp BOOSTB BOOST VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn BOOSTB BOOST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* zero-state escape: while OUT is below an nfet threshold, KS pulls X1 down harder than
* the first stage's full tail can lift it, whatever the input offset or the lag of B
* behind A after a boost overshoot, so the second stage turns off and the pfet source
* lifts OUT until the legs conduct and A > B takes over; once OUT is up, xmk2 holds KS
* low and the sink is off
xmk1 KS PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk2 KS OUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk3 X1 KS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
xmpd X1 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpk KS ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated
Cw_tail TAIL VSS 10f
Cw_x1 X1 VSS 10f
Cw_x2 X2 VSS 10f
Cw_out OUT VSS 10f
Cw_ks KS VSS 2f

.ends sopar_opamp
