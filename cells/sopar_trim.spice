.subckt sopar_trim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 T5 T4 T3 T2 T1 B PB VDD VSS

* gate rail: one PB unit (0.5 uA) into two stacked pnp junctions, 1.0 V at 85 C to 1.5 V
* at -40 C. R_on is in leg B's current path, so the gates must not follow VDD (on VDD they
* held the DC supply rejection to 54.7 dB at fs, code 0). The rail tracks the taps' V_EB,
* which leaves 0.43 to 0.72 V from gate to tap at every corner
xvg VG PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqv1 VSS VGM VG sky130_fd_pr__pnp_05v5_W3p40L3p40
xqv2 VSS VSS VGM sky130_fd_pr__pnp_05v5_W3p40L3p40

* a set bit opens its segment switch, so each pin drives its switch through one inverter
* and a higher code gives a higher output; a pin at VDD holds the pull-up off above VG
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

* segment switches across the R2b taps of the core, on while S is at VG. They are native
* thick-oxide nfets, because a g5v0d10v5 switch at 0.8 V on the taps needs its gate near VDD
* at -40 C. Each R_on is the same share of its segment (under 0.8%, 0.18 to 0.34 kOhm at
* w=10), so R_on is a gain error and the steps stay uniform. The kit bins this device up to
* w=100, so the wide switches are parallel 60 um devices. An open switch leaks about 6 nA
* per 60 um at ff, 85 C, under 0.3% of the leg current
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
