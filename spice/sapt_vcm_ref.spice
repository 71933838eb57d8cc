* Common-mode reference

* pmos mirror, pnp branches and output divider
* mirror error reaches vref almost one to one (and the a/b split 7 times over), so the mirror is long and wide
.subckt sapt_vcm_ref_core vdd vss pg a b vref nb
* Fingers are repeated with m and the kit's mult at the same count, never nf > 1: the trimmed benches'
* ngspice mode bins nf devices otherwise than the decks' mode, and mult keeps the mismatch of the whole area
XM1 a pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 ad=0.58 as=0.725 pd=4.29 ps=5.3625 m=8 mult=8
XM2 b pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 ad=0.58 as=0.725 pd=4.29 ps=5.3625 m=8 mult=8
XM3 vref pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 ad=0.58 as=0.725 pd=4.29 ps=5.3625 m=8 mult=8
XM4 nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=16 nf=1 ad=0.58 as=0.725 pd=4.29 ps=5.3625 m=8 mult=8

* ctat and ptat branches, 1:8 emitters
* Every resistor is a chain of equal 1.41 x 14.37 um stripes, because the layout generator draws res_high_po at
* 1.41 um but not at the former 1 um. The stripe keeps R1A at 175.8 kOhm at tt (49 stripes, was 540 um), and the
* ratios become stripe counts: R1A/R2 = 49/5 (was 9.809), R3/R1A = 35/49 (was 0.7136), R1B/R1A = 48/49.
XQ1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
XR1A_1 a r1a_1 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_2 r1a_1 r1a_2 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_3 r1a_2 r1a_3 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_4 r1a_3 r1a_4 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_5 r1a_4 r1a_5 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_6 r1a_5 r1a_6 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_7 r1a_6 r1a_7 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_8 r1a_7 r1a_8 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_9 r1a_8 r1a_9 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_10 r1a_9 r1a_10 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_11 r1a_10 r1a_11 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_12 r1a_11 r1a_12 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_13 r1a_12 r1a_13 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_14 r1a_13 r1a_14 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_15 r1a_14 r1a_15 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_16 r1a_15 r1a_16 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_17 r1a_16 r1a_17 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_18 r1a_17 r1a_18 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_19 r1a_18 r1a_19 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_20 r1a_19 r1a_20 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_21 r1a_20 r1a_21 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_22 r1a_21 r1a_22 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_23 r1a_22 r1a_23 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_24 r1a_23 r1a_24 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_25 r1a_24 r1a_25 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_26 r1a_25 r1a_26 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_27 r1a_26 r1a_27 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_28 r1a_27 r1a_28 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_29 r1a_28 r1a_29 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_30 r1a_29 r1a_30 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_31 r1a_30 r1a_31 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_32 r1a_31 r1a_32 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_33 r1a_32 r1a_33 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_34 r1a_33 r1a_34 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_35 r1a_34 r1a_35 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_36 r1a_35 r1a_36 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_37 r1a_36 r1a_37 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_38 r1a_37 r1a_38 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_39 r1a_38 r1a_39 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_40 r1a_39 r1a_40 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_41 r1a_40 r1a_41 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_42 r1a_41 r1a_42 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_43 r1a_42 r1a_43 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_44 r1a_43 r1a_44 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_45 r1a_44 r1a_45 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_46 r1a_45 r1a_46 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_47 r1a_46 r1a_47 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_48 r1a_47 r1a_48 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1A_49 r1a_48 vss vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR2_1 b r2_1 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR2_3 r2_2 r2_3 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR2_4 r2_3 r2_4 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR2_5 r2_4 e2 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
* R1B is 2 % short so that with both pnps off b sits below a and the amplifier drives the current up
* instead of resting at a = b, the second operating point
XR1B_1 b r1b_1 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_2 r1b_1 r1b_2 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_3 r1b_2 r1b_3 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_4 r1b_3 r1b_4 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_5 r1b_4 r1b_5 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_6 r1b_5 r1b_6 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_7 r1b_6 r1b_7 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_8 r1b_7 r1b_8 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_9 r1b_8 r1b_9 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_10 r1b_9 r1b_10 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_11 r1b_10 r1b_11 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_12 r1b_11 r1b_12 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_13 r1b_12 r1b_13 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_14 r1b_13 r1b_14 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_15 r1b_14 r1b_15 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_16 r1b_15 r1b_16 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_17 r1b_16 r1b_17 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_18 r1b_17 r1b_18 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_19 r1b_18 r1b_19 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_20 r1b_19 r1b_20 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_21 r1b_20 r1b_21 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_22 r1b_21 r1b_22 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_23 r1b_22 r1b_23 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_24 r1b_23 r1b_24 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_25 r1b_24 r1b_25 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_26 r1b_25 r1b_26 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_27 r1b_26 r1b_27 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_28 r1b_27 r1b_28 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_29 r1b_28 r1b_29 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_30 r1b_29 r1b_30 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_31 r1b_30 r1b_31 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_32 r1b_31 r1b_32 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_33 r1b_32 r1b_33 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_34 r1b_33 r1b_34 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_35 r1b_34 r1b_35 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_36 r1b_35 r1b_36 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_37 r1b_36 r1b_37 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_38 r1b_37 r1b_38 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_39 r1b_38 r1b_39 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_40 r1b_39 r1b_40 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_41 r1b_40 r1b_41 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_42 r1b_41 r1b_42 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_43 r1b_42 r1b_43 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_44 r1b_43 r1b_44 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_45 r1b_44 r1b_45 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_46 r1b_45 r1b_46 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_47 r1b_46 r1b_47 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR1B_48 r1b_47 vss vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XQ2A vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* output, ratio to R1 sets 0.9 V
XR3_1 vref r3_1 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_2 r3_1 r3_2 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_3 r3_2 r3_3 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_4 r3_3 r3_4 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_5 r3_4 r3_5 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_6 r3_5 r3_6 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_7 r3_6 r3_7 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_8 r3_7 r3_8 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_9 r3_8 r3_9 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_10 r3_9 r3_10 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_11 r3_10 r3_11 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_12 r3_11 r3_12 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_13 r3_12 r3_13 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_14 r3_13 r3_14 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_15 r3_14 r3_15 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_16 r3_15 r3_16 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_17 r3_16 r3_17 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_18 r3_17 r3_18 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_19 r3_18 r3_19 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_20 r3_19 r3_20 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_21 r3_20 r3_21 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_22 r3_21 r3_22 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_23 r3_22 r3_23 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_24 r3_23 r3_24 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_25 r3_24 r3_25 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_26 r3_25 r3_26 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_27 r3_26 r3_27 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_28 r3_27 r3_28 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_29 r3_28 r3_29 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_30 r3_29 r3_30 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_31 r3_30 r3_31 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_32 r3_31 r3_32 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_33 r3_32 r3_33 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_34 r3_33 r3_34 vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XR3_35 r3_34 vss vss sky130_fd_pr__res_high_po w=1.41 l=14.37
XCF vref vss sky130_fd_pr__cap_mim_m3_1 W=20 L=25

* tail bias diode
XMB nb nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sapt_vcm_ref_core

* error amplifier and start-up
* input offset is multiplied by R3/R2 (7.1) at vref: pair 160 um2 each, loads kept short so the pole at dn
* stays far above the 1 MHz crossover
.subckt sapt_vcm_ref_amp vdd vss pg a b nb
XMT tail nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XMI1 dn b tail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=4 nf=1 ad=1.45 as=2.175 pd=10.29 ps=15.435 m=4 mult=4
XMI2 pg a tail vss sky130_fd_pr__nfet_01v8_lvt W=10 L=4 nf=1 ad=1.45 as=2.175 pd=10.29 ps=15.435 m=4 mult=4
XML1 dn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58 m=2 mult=2
XML2 pg dn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58 m=2 mult=2

* dominant pole on the mirror gates
XCC vdd pg sky130_fd_pr__cap_mim_m3_1 W=40 L=40

* start-up: weak pull-up holds the mirror on until node a reaches the input pair threshold
* the release follows a rather than the tail bias because the loop can rest with current flowing and both
* pnps off (a = b = 0.24 V, amplifier pair cut off)
XMS1 st vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS3 st a vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 pg st vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sapt_vcm_ref_amp

.subckt sapt_vcm_ref vdd vss vref
xcore vdd vss pg a b vref nb sapt_vcm_ref_core
xamp vdd vss pg a b nb sapt_vcm_ref_amp
.ends sapt_vcm_ref
