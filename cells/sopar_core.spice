.subckt sopar_core VBG A B NB T5 T4 T3 T2 T1 VREF VSS

* every resistor is a series or parallel set of one res_high_po unit (8.6k), so each ratio
* keeps the same head share over temperature and corners

* leg A, R2a
xr2a_01 VBG na_01 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_02 na_01 na_02 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_03 na_02 na_03 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_04 na_03 na_04 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_05 na_04 na_05 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_06 na_05 na_06 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_07 na_06 na_07 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_08 na_07 na_08 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_09 na_08 na_09 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_10 na_09 na_10 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_11 na_10 na_11 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_12 na_11 na_12 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_13 na_12 na_13 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_14 na_13 na_14 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_15 na_14 na_15 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_16 na_15 na_16 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_17 na_16 na_17 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_18 na_17 na_18 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_19 na_18 na_19 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_20 na_19 na_20 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_21 na_20 na_21 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_22 na_21 na_22 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_23 na_22 na_23 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_24 na_23 na_24 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_25 na_24 na_25 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_26 na_25 na_26 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_27 na_26 na_27 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_28 na_27 na_28 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_29 na_28 na_29 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_30 na_29 na_30 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_31 na_30 na_31 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_32 na_31 na_32 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2a_33 na_32 A VSS sky130_fd_pr__res_high_po w=1.41 l=36

* leg B, R2b fixed part
xr2b_01 VBG nb_01 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_02 nb_01 nb_02 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_03 nb_02 nb_03 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_04 nb_03 nb_04 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_05 nb_04 nb_05 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_06 nb_05 nb_06 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_07 nb_06 nb_07 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_08 nb_07 nb_08 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_09 nb_08 nb_09 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_10 nb_09 nb_10 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_11 nb_10 nb_11 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_12 nb_11 nb_12 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_13 nb_12 nb_13 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_14 nb_13 nb_14 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_15 nb_14 nb_15 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_16 nb_15 nb_16 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_17 nb_16 nb_17 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_18 nb_17 nb_18 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_19 nb_18 nb_19 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_20 nb_19 nb_20 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_21 nb_20 nb_21 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_22 nb_21 nb_22 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_23 nb_22 nb_23 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_24 nb_23 nb_24 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_25 nb_24 nb_25 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_26 nb_25 nb_26 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_27 nb_26 nb_27 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_28 nb_27 nb_28 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_29 nb_28 nb_29 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_30 nb_29 nb_30 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr2b_31 nb_30 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=36

* R2b trim segments, 16:8:4:2:1 in units of 1/8 unit, LSB at the B end; their switches
* are in sopar_trim, so this cell holds only matched devices
xrs4_01 T5 ns4_01 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrs4_02 ns4_01 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrs3_1 T3 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrs2_1 T2 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrs2_2 T2 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrs1_1 T1 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrs1_2 T1 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrs1_3 T1 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrs1_4 T1 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrs0_1 B T1 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrs0_2 B T1 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrs0_3 B T1 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrs0_4 B T1 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrs0_5 B T1 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrs0_6 B T1 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrs0_7 B T1 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrs0_8 B T1 VSS sky130_fd_pr__res_high_po w=1.41 l=36

* R1, 3.25 units
xr1_01 B n1_01 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr1_02 n1_01 n1_02 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr1_03 n1_02 N1Q VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr1q_1 N1Q E2 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr1q_2 N1Q E2 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr1q_3 N1Q E2 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xr1q_4 N1Q E2 VSS sky130_fd_pr__res_high_po w=1.41 l=36

* base resistor R_B
xrb_01 NB nbr_01 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrb_02 nbr_01 nbr_02 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrb_03 nbr_02 nbr_03 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrb_04 nbr_03 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=36

* output divider, 68:70 maps the zero-TC VBG onto 1.200 V
xrd1_01 VBG nd1_01 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd1_02 nd1_01 VREF VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_01 VREF nd2_01 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_02 nd2_01 nd2_02 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_03 nd2_02 nd2_03 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_04 nd2_03 nd2_04 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_05 nd2_04 nd2_05 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_06 nd2_05 nd2_06 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_07 nd2_06 nd2_07 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_08 nd2_07 nd2_08 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_09 nd2_08 nd2_09 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_10 nd2_09 nd2_10 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_11 nd2_10 nd2_11 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_12 nd2_11 nd2_12 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_13 nd2_12 nd2_13 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_14 nd2_13 nd2_14 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_15 nd2_14 nd2_15 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_16 nd2_15 nd2_16 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_17 nd2_16 nd2_17 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_18 nd2_17 nd2_18 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_19 nd2_18 nd2_19 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_20 nd2_19 nd2_20 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_21 nd2_20 nd2_21 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_22 nd2_21 nd2_22 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_23 nd2_22 nd2_23 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_24 nd2_23 nd2_24 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_25 nd2_24 nd2_25 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_26 nd2_25 nd2_26 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_27 nd2_26 nd2_27 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_28 nd2_27 nd2_28 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_29 nd2_28 nd2_29 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_30 nd2_29 nd2_30 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_31 nd2_30 nd2_31 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_32 nd2_31 nd2_32 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_33 nd2_32 nd2_33 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_34 nd2_33 nd2_34 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_35 nd2_34 nd2_35 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_36 nd2_35 nd2_36 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_37 nd2_36 nd2_37 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_38 nd2_37 nd2_38 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_39 nd2_38 nd2_39 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_40 nd2_39 nd2_40 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_41 nd2_40 nd2_41 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_42 nd2_41 nd2_42 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_43 nd2_42 nd2_43 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_44 nd2_43 nd2_44 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_45 nd2_44 nd2_45 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_46 nd2_45 nd2_46 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_47 nd2_46 nd2_47 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_48 nd2_47 nd2_48 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_49 nd2_48 nd2_49 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_50 nd2_49 nd2_50 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_51 nd2_50 nd2_51 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_52 nd2_51 nd2_52 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_53 nd2_52 nd2_53 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_54 nd2_53 nd2_54 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_55 nd2_54 nd2_55 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_56 nd2_55 nd2_56 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_57 nd2_56 nd2_57 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_58 nd2_57 nd2_58 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_59 nd2_58 nd2_59 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_60 nd2_59 nd2_60 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_61 nd2_60 nd2_61 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_62 nd2_61 nd2_62 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_63 nd2_62 nd2_63 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_64 nd2_63 nd2_64 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_65 nd2_64 nd2_65 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_66 nd2_65 nd2_66 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_67 nd2_66 nd2_67 VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrd2_68 nd2_67 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=36

* Q1, two units
xq1_1 VSS NB A sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_2 VSS NB A sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2, sixteen units
xq2_01 VSS NB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_02 VSS NB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_03 VSS NB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_04 VSS NB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_05 VSS NB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_06 VSS NB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_07 VSS NB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_08 VSS NB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_09 VSS NB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_10 VSS NB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_11 VSS NB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_12 VSS NB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_13 VSS NB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_14 VSS NB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_15 VSS NB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_16 VSS NB E2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* array dummies
xqd_01 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_02 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_03 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_04 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_05 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_06 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_07 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_08 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_09 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_10 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_12 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_13 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_14 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_15 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_16 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_17 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_18 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_19 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_20 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_21 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd_22 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xrdum_1 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrdum_2 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=36
xrdum_3 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=36

* lead capacitors from VBG: B's makes leg B a compensated divider, so the input pair and the
* trim switches at B (about 5.5 pF against 35k) add no lag to the loop; A's is the smaller,
* since lead into A, the non-inverting input, takes phase at the crossover
xclb VBG B sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcla VBG A sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

.ends sopar_core
