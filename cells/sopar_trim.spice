.subckt sopar_trim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T5 T4 T3 T2 T1 B VDD VSS

* a set bit opens its segment switch, so each pin drives its switch through one inverter
* and a higher code gives a higher output
xp4 S4 TRIM4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4 S4 TRIM4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 S3 TRIM3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3 S3 TRIM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 S2 TRIM2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 S2 TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 S1 TRIM1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 S1 TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp0 S0 TRIM0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0 S0 TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* segment switches across the R2b taps of the core, on while S is high; each R_on is the
* same 1% share of its segment (12 ohm per LSB at ss, 2.4 V, -40 C), so R_on is a gain
* error and the steps stay uniform
xs4 T5 S4 T4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xs3 T4 S3 T3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xs2 T3 S2 T2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=2 ad=17.4 as=34.8 pd=121 ps=242
xs1 T2 S1 T1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 nf=4 ad=34.8 as=52.2 pd=242 ps=363
xs0 T1 S0 B VSS sky130_fd_pr__nfet_g5v0d10v5 w=480 l=0.5 nf=8 ad=69.6 as=87 pd=484 ps=605

* wire loads, estimated
Cw_s4 S4 VSS 5f
Cw_s3 S3 VSS 5f
Cw_s2 S2 VSS 5f
Cw_s1 S1 VSS 5f
Cw_s0 S0 VSS 5f

.ends sopar_trim
