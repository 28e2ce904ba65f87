.subckt sopar_clock ENB CHOP PB P1 P1B P2 P2B VDD VSS

* run while CHOP is high and the reference is enabled
xeip ENI ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xein ENI ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna1 RUNB CHOP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna2 RUNB ENI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna3 RUNB CHOP NA VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna4 NA ENI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PB copies take their gate from PBK, which is pulled to VDD while stopped
xpkn PB RUN PBK VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpkp PB RUNB PBK VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpku PBK RUN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* two ramps, one a phase: a PB copy is steered into RA while Q is high and into RB while it is
* low; each ramp is emptied by the other phase's output, not by the latch, so its comparator
* holds the latch's input until the latch has switched fully
xir RI PBK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsa RA QB RI VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsb RB Q RI VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcra RA VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcrb RB VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xra RA P2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrb RB P1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza RA RUNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb RB RUNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* threshold: an equal PB copy into twelve res_high_po units, so a phase lasts the ramp
* capacitor times that resistance and does not follow the bias current
xif REF PBK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcf REF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrf01 REF RF1 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xrf02 RF1 RF2 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xrf03 RF2 RF3 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xrf04 RF3 RF4 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xrf05 RF4 RF5 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xrf06 RF5 RF6 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xrf07 RF6 RF7 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xrf08 RF7 RF8 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xrf09 RF8 RF9 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xrf10 RF9 RF10 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xrf11 RF10 RF11 VSS sky130_fd_pr__res_high_po w=0.35 l=350
xrf12 RF11 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=350

* one comparator for each ramp; each second stage's load is a PB copy that draws current only
* while its ramp is past the threshold
xrunp RUN RUNB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrunn RUN RUNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xta CTa PBK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpa1 COa REF CTa VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa2 CMa RA CTa VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma1 CMa CMa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xma2 COa CMa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla Da PBK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna Da COa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xha Da RUN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xca COa RUNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkap TRIPa Da VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkan TRIPa Da VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtb CTb PBK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb1 COb REF CTb VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2 CMb RB CTb VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1 CMb CMb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmb2 COb CMb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb Db PBK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb Db COb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhb Db RUN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcb COb RUNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkbp TRIPb Db VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkbn TRIPb Db VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* phase latch: TRIPa ends phase 1 and TRIPb phase 2; cleared to phase 1 while stopped
xqp1 Q1 TRIPa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqp2 Q QB Q1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqn1 Q TRIPa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqn2 Q QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqbp1 QB1 TRIPb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqbp2 QB2 Q QB1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqbp3 QB RUNB QB2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqbn1 QB TRIPb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqbn2 QB Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqbn3 QB RUNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* non-overlapping phases, both low while stopped
xo1p1 O11 QB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo1p2 O12 P2 O11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo1p3 N1 RUNB O12 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo1n1 N1 QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo1n2 N1 P2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo1n3 N1 RUNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1p P1B N1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb1n P1B N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1p P1 P1B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
xd1n P1 P1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo2p1 O21 Q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo2p2 O22 P1 O21 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo2p3 N2 RUNB O22 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo2n1 N2 Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo2n2 N2 P1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo2n3 N2 RUNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2p P2B N2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb2n P2B N2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2p P2 P2B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
xd2n P2 P2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* wire loads, estimated
Cw_pbk PBK VSS 3f
Cw_ra RA VSS 2f
Cw_rb RB VSS 2f
Cw_ref REF VSS 2f
Cw_q Q VSS 2f
Cw_qb QB VSS 2f
Cw_p1 P1 VSS 5f
Cw_p2 P2 VSS 5f
Cw_p1b P1B VSS 3f
Cw_p2b P2B VSS 3f

.ends sopar_clock
