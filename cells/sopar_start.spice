.subckt sopar_start EN VBG A B PB ENB DIP VDD VSS

* enable buffer
xi1p ENB EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p ENI ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n ENI ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PTAT bias, a weak-inversion dVGS/R cell, 1 uA a branch; PB gives 0.5 uA per 2/4 pfet
xmp1 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 NBIAS PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xmn2 PB NBIAS NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 m=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xrs1 NS NS1 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrs2 NS1 NS2 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrs3 NS2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=25

* supply monitor: a replica of the op-amp's input pair at its current density, fed by a tail
* unit and gated by a pnp's V_EB, carries under half its current once VDD no longer covers A,
* the pair's V_SG and the tail's saturation, and SN rises; SN is held low while the bias starts
xhe EH PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqh VSS VSS EH sky130_fd_pr__pnp_05v5_W3p40L3p40
xht RT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhr RD EH RT VDD sky130_fd_pr__pfet_g5v0d10v5 w=30 l=10 ad=8.7 as=8.7 pd=60.6 ps=60.6
xhd RD RD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhs SN RD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp SN PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpsn SN ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsns SN SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DIP to the op-amp; it also empties the timer, so the fast charge fires when the supply returns
xokp OK SN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xokn OK SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdip DIP OK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin DIP OK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsd T DIP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias running: BK carries a PB copy into twenty 94k units, so it is low until the cell conducts,
* whatever charge NBIAS kept through a supply dip to 0 V
xbk BK PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrk01 BK BK01 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrk02 BK01 BK02 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrk03 BK02 BK03 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrk04 BK03 BK04 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrk05 BK04 BK05 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrk06 BK05 BK06 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrk07 BK06 BK07 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrk08 BK07 BK08 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrk09 BK08 BK09 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrk10 BK09 BK10 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrk11 BK10 BK11 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrk12 BK11 BK12 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrk13 BK12 BK13 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrk14 BK13 BK14 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrk15 BK14 BK15 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrk16 BK15 BK16 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrk17 BK16 BK17 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrk18 BK17 BK18 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrk19 BK18 BK19 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrk20 BK19 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100

* bias start-up: SU is high while NBIAS or BK is low and pulls PB down; xsun is four times xmn1,
* so SU falls where NBIAS is only 0.63 V (ff, 85 C, resistors high)
xsup SU NBIAS ENI VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsupk SU BK ENI VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsun SU NBIAS NSU VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=2 nf=4 ad=34.8 as=46.4 pd=243 ps=324
xsunk NSU BK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
xsk PB SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down; SU is held low, since it would float up and turn xsk on
xpu PB ENI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn NBIAS ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsu SU ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdv VBG ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast-charge timer, about 1.9 us (ten 94k units and 3 pF); T is emptied while EN is low, while
* the bias starts, during a supply dip and at a core collapse
xrt01 ENI T01 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt02 T01 T02 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt03 T02 T03 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt04 T03 T04 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt05 T04 T05 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt06 T05 T06 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt07 T06 T07 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt08 T07 T08 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt09 T08 T09 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrt10 T09 T VSS sky130_fd_pr__res_high_po w=0.35 l=100
xct T VSS sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
xrst T ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsu T SU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core collapse: a rising edge of ZS, VBG below an nfet threshold after BOOST has ended, empties
* the timer once through CZ and R_Z (about 0.1 us); held as a level, it would keep the followers
* on, and with them on the core has a false balance near VBG = 0.8 V with B above A
xzp ZS PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzn ZS VBG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpzs ZS ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzbo ZS BOOST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz1p ZB ZS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz1n ZB ZS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xz2p ZD ZB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xz2n ZD ZB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcz ZD ZP sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xrz01 ZP ZP01 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrz02 ZP01 ZP02 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrz03 ZP02 ZP03 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrz04 ZP03 ZP04 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrz05 ZP04 ZP05 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrz06 ZP05 ZP06 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrz07 ZP06 ZP07 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrz08 ZP07 ZP08 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrz09 ZP08 ZP09 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrz10 ZP09 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrzs T ZP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

xi3p TB T VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n TB T VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4p TD TB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi4n TD TB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BOOST = NOR(ENB, TD), and its inverse for the fast-charge path
xnp1 NR ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp2 BOOST TD NR VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnn1 BOOST ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnn2 BOOST TD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xbxp BOOSTX BOOST VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbxn BOOSTX BOOST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fast charge: while BOOST is high, two nfet followers lift A and B to ER, a replica pnp's V_EB
* at an eighth of the working density, so both legs conduct at once
xpc1 PC PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc2 G BOOSTX PC VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc3 G BOOSTX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd G G ER VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqr1 VSS VSS ER sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr2 VSS VSS ER sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr3 VSS VSS ER sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr4 VSS VSS ER sky130_fd_pr__pnp_05v5_W3p40L3p40
xfa VDD G A VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb VDD G B VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated
Cw_enb ENB VSS 10f
Cw_dip DIP VSS 5f
Cw_sn SN VSS 2f
Cw_zs ZS VSS 2f
Cw_zp ZP VSS 2f
Cw_rd RD VSS 2f
Cw_eni ENI VSS 5f
Cw_pb PB VSS 20f
Cw_nbias NBIAS VSS 5f
Cw_ns NS VSS 2f
Cw_su SU VSS 2f
Cw_bk BK VSS 5f
Cw_t T VSS 2f
Cw_boost BOOST VSS 10f

.ends sopar_start
