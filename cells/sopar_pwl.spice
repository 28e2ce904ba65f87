.subckt sopar_pwl PB NB ENB VDD VSS

* PTAT current into the knee resistor, 1 uA at 27 C
xp1 K PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* knee: QK sees V_EB = I_RK * RK, a ratio of bias-cell units times a PTAT current, and
* turns on near 45 C
xrk01 K K01 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrk02 K01 K02 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrk03 K02 K03 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrk04 K03 K04 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrk05 K04 K05 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrk06 K05 K06 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrk07 K06 K07 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrk08 K07 K08 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrk09 K08 K09 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrk10 K09 K10 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrk11 K10 K11 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrk12 K11 K12 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrk13 K12 K13 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrk14 K13 K14 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrk15 K14 K15 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrk16 K15 K16 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrk17 K16 K17 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrk18 K17 K18 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrk19 K18 K19 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrk20 K19 G VSS sky130_fd_pr__res_high_po w=0.35 l=25
xqk VSS G K sky130_fd_pr__pnp_05v5_W3p40L3p40

* G carries I_RK plus the base current of QK; the copy of I_P less the copy of G leaves
* half the collector current of QK, which P3 passes into NB
xmg1 G G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmg2 D G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 D PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-gate pfet: it blocks below the knee, where the difference goes negative
xp3 NB VSS D D sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down
xpd G ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated
Cw_k K VSS 5f
Cw_g G VSS 5f
Cw_d D VSS 5f

.ends sopar_pwl
