.subckt sopar_opamp INP INN OUT PB ENB DIP VDD VSS

* tail, 6 uA. It is never switched: a step in the tail current at a boost's release moved
* the first stage's balance and gave VREF a second overshoot. 6 uA rather than 4 lets the
* first stage take X1 back from the zero-state kick quickly enough at ff on a slow supply
* ramp, where 4 uA left the source 0.3 us in which to carry VREF to 1.30 V
xmt VDD PB TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 3600 um2 each for 0.2 mV of offset per device, 3 uA each. W/L 36 keeps it
* near weak inversion, so its gm (about 50 uS) refers the mirror's threshold mismatch to the
* input at about a quarter less than a W/L of 9 would. The body stays at VDD: tied to TAIL, the
* pair's n-well loads TAIL at enable and VREF overshot to 1.5 V
xm1 X1 INP TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=360 l=10 nf=12 ad=104.4 as=104.4 pd=367 ps=427
xm2 X2 INN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=360 l=10 nf=12 ad=104.4 as=104.4 pd=367 ps=427

* mirror load, four 30/10 in series a side: its threshold mismatch, referred to the input,
* falls with the stack's length at a fixed overdrive (it was two 15/10, 0.40 mV of the 0.49),
* and the overdrive is held so that X2 sits near X1, xm5's gate. Its gate area puts the X2
* pole's doublet near 2 MHz, above the loop's crossover
xm3a X2 X2 N3A VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=10 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm3b N3A X2 N3B VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=10 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm3c N3B X2 N3C VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=10 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm3d N3C X2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=10 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm4a X1 X2 N4A VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=10 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm4b N4A X2 N4B VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=10 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm4c N4B X2 N4C VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=10 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm4d N4C X2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=10 ad=8.7 as=8.7 pd=60.6 ps=60.6

* second stage; the source feeds the core legs and the divider, so it is mirrored from the
* PTAT bias and grows with the load at hot and low-resistance corners. Its gate is PBF, PB
* through 1 MOhm against the 72 gates' capacitance to VDD (about 0.3 us): at enable the bias
* cell's start-up pulls PB past its working value for about 1 us, and the source, seeing
* that undershoot, would charge VBG at several times its current before the first stage
* takes control. The gate capacitance is to VDD, so PBF still follows VDD's ripple.
* xm6c is a cascode whose gate is A, the pair's own input: it conducts only once VDD
* reaches A plus a pfet V_SG plus xm6's saturation voltage, which is the headroom the input
* pair and its tail need. On a slow supply ramp the source therefore cannot charge VBG while
* the first stage is still starved; at 24 uA and W/L 108 against the pair's 3 uA at 36 it
* needs a little more V_SG than the pair, so it conducts just after the pair can
xm5 OUT X1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=13.5 l=2 ad=3.9 as=3.9 pd=28.6 ps=28.6
xm6 SO PBF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=48 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6c OUT INP SO VDD sky130_fd_pr__pfet_g5v0d10v5 w=108 l=1 nf=4 ad=23.5 as=31.3 pd=163 ps=218
xrf PB PBF VSS sky130_fd_pr__res_high_po w=0.35 l=175

* supply-ripple balance: the pair's gate-to-body capacitance couples VDD into A and B
* alike, and B's higher impedance (about 35k against 14k) turns that into a differential
* error that the loop corrects at VBG, so the rejection fell from about 20 Hz. xmd, a
* dummy of the pair's own device with its channel on TAIL and no current, adds the same
* kind of coupling at A alone, so the two ripples on A and B are equal. A MIM capacitor
* in its place (2.9 to 3.2 pF) left 36 to 38 dB at 10 kHz at the worst corner, because the
* pair's weak-inversion gate capacitance moves with the transistor corner and the MIM
* with the capacitor corner
xmd TAIL INP TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=600 l=10 nf=20 ad=174 as=174 pd=600 ps=660

* leg balance at enable: while the pnps are off, A and B charge through R2a and R2b, and
* they must rise together or the loop drives VBG past its value. A carries xmd's gate and
* xca (1.6 pF), B the on trim switches, 1 pF of lead in the core and xcb (0.8 pF). Both
* also shunt the legs near the loop's crossover, where xca helps the rejection and xcb
* costs some of it. The sizes hold the peak at enable under 1.26 V at ff, 2.4 V, 85 C with
* the passives low, where B leads A most
xca INP VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcb INN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Miller capacitor, 1.15 pF, with its nulling resistor (two core units, above 1/gm5). It is
* larger than the phase margin needs: with 0.76 pF the supply rejection dipped below 0 dB
* near 0.7 MHz, just above the loop's crossover (0.37 to 0.55 MHz with 1.15 pF). Lead
* capacitors from VBG to the legs (0.24 pF to B, 0.07 pF to A) keep B from lagging A at
* enable
xcc CC X1 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xrz1 CC RZ VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrz2 RZ OUT VSS sky130_fd_pr__res_high_po w=1.41 l=36
xclb OUT INN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcla OUT INP sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* zero-state escape: while OUT is below an nfet threshold, KS pulls X1 down harder than
* the first stage's full tail can lift it, whatever the input offset or the lag of B
* behind A on the way up, so the second stage nearly turns off and the pfet source lifts
* OUT until the legs conduct and A > B takes over; once OUT is up, xmk2 holds KS low and
* the sink is off. The pull goes through xmkd, a diode the size of xm5, so X1 stops at
* xm5's own threshold, where xm5 mirrors no more than the kick's current, well under the
* source's; the first stage then need not lift X1 from ground when the kick lets go. xmk3
* is three times its first size: at 2.4 V and -40 C the pair, at W/L 36, held X1 against
* a w=1 kick and VBG crawled up from 0.3 V for 10 us on the supply ramp
xmk1 KS PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk2 KS OUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk3 X1 KS NKD VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmkd NKD NKD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=54 l=2 nf=4 ad=11.7 as=15.7 pd=81 ps=108

* supply dip: while the start-up block's monitor reports DIP, xm5 is turned fully on and the
* kick off, so VBG is held in the zero state and the loop cannot wind X1 down against a
* source that still lifts VBG; at the supply's return the loop starts from below
xdp DIPB DIP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn DIPB DIP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhx X1 DIPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhk KS DIP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down; X2 is emptied too, since the long mirror stacks hold their gate for more than
* 1 us, and a re-enable with X2 still high and X1 low let VBG run to 1.29 V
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
