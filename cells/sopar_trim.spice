.subckt sopar_trim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 S4 S3 S2 S1 S0 VDD VSS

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

* wire loads, estimated
Cw_s4 S4 VSS 5f
Cw_s3 S3 VSS 5f
Cw_s2 S2 VSS 5f
Cw_s1 S1 VSS 5f
Cw_s0 S0 VSS 5f

.ends sopar_trim
