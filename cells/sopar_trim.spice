.subckt sopar_trim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T5 T4 T3 T2 T1 B PB VDD VSS

* gate rail VG, one PB unit into two stacked pnp junctions, so R_on does not follow VDD
xvg VG PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqv1 VSS VGM VG sky130_fd_pr__pnp_05v5_W3p40L3p40
xqv2 VSS VSS VGM sky130_fd_pr__pnp_05v5_W3p40L3p40

* pin buffers on VG; a set bit opens its segment switch
xp4 S4 TRIM4 VG VG sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4 S4 TRIM4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 S3 TRIM3 VG VG sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3 S3 TRIM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 S2 TRIM2 VG VG sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 S2 TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 S1 TRIM1 VG VG sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 S1 TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp0 S0 TRIM0 VG VG sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0 S0 TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* segment switches across the R2b taps, native nfets, because a g5v0d10v5 switch on the taps
* needs its gate near VDD at -40 C
xs4 T5 S4 T4 VSS sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6
xs3 T4 S3 T3 VSS sky130_fd_pr__nfet_03v3_nvt w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=60.6 ps=121.2
xs2a T3 S2 T2 VSS sky130_fd_pr__nfet_03v3_nvt w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=60.6 ps=121.2
xs2b T3 S2 T2 VSS sky130_fd_pr__nfet_03v3_nvt w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=60.6 ps=121.2
xs1a T2 S1 T1 VSS sky130_fd_pr__nfet_03v3_nvt w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=60.6 ps=121.2
xs1b T2 S1 T1 VSS sky130_fd_pr__nfet_03v3_nvt w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=60.6 ps=121.2
xs1c T2 S1 T1 VSS sky130_fd_pr__nfet_03v3_nvt w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=60.6 ps=121.2
xs1d T2 S1 T1 VSS sky130_fd_pr__nfet_03v3_nvt w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=60.6 ps=121.2
xs0a T1 S0 B VSS sky130_fd_pr__nfet_03v3_nvt w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=60.6 ps=121.2
xs0b T1 S0 B VSS sky130_fd_pr__nfet_03v3_nvt w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=60.6 ps=121.2
xs0c T1 S0 B VSS sky130_fd_pr__nfet_03v3_nvt w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=60.6 ps=121.2
xs0d T1 S0 B VSS sky130_fd_pr__nfet_03v3_nvt w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=60.6 ps=121.2
xs0e T1 S0 B VSS sky130_fd_pr__nfet_03v3_nvt w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=60.6 ps=121.2
xs0f T1 S0 B VSS sky130_fd_pr__nfet_03v3_nvt w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=60.6 ps=121.2
xs0g T1 S0 B VSS sky130_fd_pr__nfet_03v3_nvt w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=60.6 ps=121.2
xs0h T1 S0 B VSS sky130_fd_pr__nfet_03v3_nvt w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=60.6 ps=121.2

* wire loads, estimated
Cw_vg VG VSS 10f
Cw_s4 S4 VSS 5f
Cw_s3 S3 VSS 5f
Cw_s2 S2 VSS 5f
Cw_s1 S1 VSS 5f
Cw_s0 S0 VSS 5f

.ends sopar_trim
