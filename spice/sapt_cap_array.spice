* Trimmed integrating capacitor arrays

* square MIM unit over its own triode switch
* The switch is 1.26 times the replica's length in sapt_comp_bias, and the tap string sets the rest of Rd*C.
* Shorter switches need less gate drive for the same Rd*C, which keeps vp below the supply at code 0 at fast_hot.
* Change side, wsw or lsw only together with the tap string, because Rd*C of every branch follows the replica.
.subckt sapt_cap_unit top g vss side=7.56 wsw=0.5 lsw=1.83
XC top bottom sky130_fd_pr__cap_mim_m3_1 W={side} L={side} $ 120 fF, at most 2.7 % of the node at every code a corner uses
XM bottom g vss vss sky130_fd_pr__nfet_01v8 W={wsw} L={lsw} nf=1 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} $ about 40 kohm at code 4 and tt, so Rd*C is 4.8 ns
.ends sapt_cap_unit

* The drawn arrays sit in a ring of dummy units with every terminal on vss, which LVS drops.
.subckt sapt_cap_array top vss vp b0 b1 b2 b3 b4
* base, always on
Xbase0 top vp vss sapt_cap_unit
Xbase1 top vp vss sapt_cap_unit
Xbase2 top vp vss sapt_cap_unit
Xbase3 top vp vss sapt_cap_unit
Xbase4 top vp vss sapt_cap_unit
Xbase5 top vp vss sapt_cap_unit
Xbase6 top vp vss sapt_cap_unit
Xbase7 top vp vss sapt_cap_unit
Xbase8 top vp vss sapt_cap_unit
Xbase9 top vp vss sapt_cap_unit
Xbase10 top vp vss sapt_cap_unit
Xbase11 top vp vss sapt_cap_unit
Xbase12 top vp vss sapt_cap_unit
Xbase13 top vp vss sapt_cap_unit
Xbase14 top vp vss sapt_cap_unit
Xbase15 top vp vss sapt_cap_unit
Xbase16 top vp vss sapt_cap_unit
Xbase17 top vp vss sapt_cap_unit
Xbase18 top vp vss sapt_cap_unit

* bit 0, weight 1
Xbit0_0 top b0 vss sapt_cap_unit

* bit 1, weight 2
Xbit1_0 top b1 vss sapt_cap_unit
Xbit1_1 top b1 vss sapt_cap_unit

* bit 2, weight 4
Xbit2_0 top b2 vss sapt_cap_unit
Xbit2_1 top b2 vss sapt_cap_unit
Xbit2_2 top b2 vss sapt_cap_unit
Xbit2_3 top b2 vss sapt_cap_unit

* bit 3, weight 8
Xbit3_0 top b3 vss sapt_cap_unit
Xbit3_1 top b3 vss sapt_cap_unit
Xbit3_2 top b3 vss sapt_cap_unit
Xbit3_3 top b3 vss sapt_cap_unit
Xbit3_4 top b3 vss sapt_cap_unit
Xbit3_5 top b3 vss sapt_cap_unit
Xbit3_6 top b3 vss sapt_cap_unit
Xbit3_7 top b3 vss sapt_cap_unit

* bit 4, weight 16
Xbit4_0 top b4 vss sapt_cap_unit
Xbit4_1 top b4 vss sapt_cap_unit
Xbit4_2 top b4 vss sapt_cap_unit
Xbit4_3 top b4 vss sapt_cap_unit
Xbit4_4 top b4 vss sapt_cap_unit
Xbit4_5 top b4 vss sapt_cap_unit
Xbit4_6 top b4 vss sapt_cap_unit
Xbit4_7 top b4 vss sapt_cap_unit
Xbit4_8 top b4 vss sapt_cap_unit
Xbit4_9 top b4 vss sapt_cap_unit
Xbit4_10 top b4 vss sapt_cap_unit
Xbit4_11 top b4 vss sapt_cap_unit
Xbit4_12 top b4 vss sapt_cap_unit
Xbit4_13 top b4 vss sapt_cap_unit
Xbit4_14 top b4 vss sapt_cap_unit
Xbit4_15 top b4 vss sapt_cap_unit
.ends sapt_cap_array

* n1 and n3 carry about 0.5 pF more of their own than n2 and n4 once extracted: the damping copy, the larger CMFB
* and its sense bus. Three fewer base units than the plain array put Q_A from the model's poles within 1 % of its
* design value where Q_B is at its own, on the extracted cells.
.subckt sapt_cap_array_damped top vss vp b0 b1 b2 b3 b4
* base, always on
Xbase0 top vp vss sapt_cap_unit
Xbase1 top vp vss sapt_cap_unit
Xbase2 top vp vss sapt_cap_unit
Xbase3 top vp vss sapt_cap_unit
Xbase4 top vp vss sapt_cap_unit
Xbase5 top vp vss sapt_cap_unit
Xbase6 top vp vss sapt_cap_unit
Xbase7 top vp vss sapt_cap_unit
Xbase8 top vp vss sapt_cap_unit
Xbase9 top vp vss sapt_cap_unit
Xbase10 top vp vss sapt_cap_unit
Xbase11 top vp vss sapt_cap_unit
Xbase12 top vp vss sapt_cap_unit
Xbase13 top vp vss sapt_cap_unit
Xbase14 top vp vss sapt_cap_unit
Xbase15 top vp vss sapt_cap_unit

* bit 0, weight 1
Xbit0_0 top b0 vss sapt_cap_unit

* bit 1, weight 2
Xbit1_0 top b1 vss sapt_cap_unit
Xbit1_1 top b1 vss sapt_cap_unit

* bit 2, weight 4
Xbit2_0 top b2 vss sapt_cap_unit
Xbit2_1 top b2 vss sapt_cap_unit
Xbit2_2 top b2 vss sapt_cap_unit
Xbit2_3 top b2 vss sapt_cap_unit

* bit 3, weight 8
Xbit3_0 top b3 vss sapt_cap_unit
Xbit3_1 top b3 vss sapt_cap_unit
Xbit3_2 top b3 vss sapt_cap_unit
Xbit3_3 top b3 vss sapt_cap_unit
Xbit3_4 top b3 vss sapt_cap_unit
Xbit3_5 top b3 vss sapt_cap_unit
Xbit3_6 top b3 vss sapt_cap_unit
Xbit3_7 top b3 vss sapt_cap_unit

* bit 4, weight 16
Xbit4_0 top b4 vss sapt_cap_unit
Xbit4_1 top b4 vss sapt_cap_unit
Xbit4_2 top b4 vss sapt_cap_unit
Xbit4_3 top b4 vss sapt_cap_unit
Xbit4_4 top b4 vss sapt_cap_unit
Xbit4_5 top b4 vss sapt_cap_unit
Xbit4_6 top b4 vss sapt_cap_unit
Xbit4_7 top b4 vss sapt_cap_unit
Xbit4_8 top b4 vss sapt_cap_unit
Xbit4_9 top b4 vss sapt_cap_unit
Xbit4_10 top b4 vss sapt_cap_unit
Xbit4_11 top b4 vss sapt_cap_unit
Xbit4_12 top b4 vss sapt_cap_unit
Xbit4_13 top b4 vss sapt_cap_unit
Xbit4_14 top b4 vss sapt_cap_unit
Xbit4_15 top b4 vss sapt_cap_unit
.ends sapt_cap_array_damped

* n4 base is 0.5 pF smaller for the ADC sampling capacitor
* Its switches are 12 % longer to make up for the ADC capacitor, which carries only 0.15 ns of its own
* lead, so the node phase lead matches the other nodes at mid code.
.subckt sapt_cap_array_n4 top vss vp b0 b1 b2 b3 b4
* base, always on
Xbase0 top vp vss sapt_cap_unit lsw=2.04
Xbase1 top vp vss sapt_cap_unit lsw=2.04
Xbase2 top vp vss sapt_cap_unit lsw=2.04
Xbase3 top vp vss sapt_cap_unit lsw=2.04
Xbase4 top vp vss sapt_cap_unit lsw=2.04
Xbase5 top vp vss sapt_cap_unit lsw=2.04
Xbase6 top vp vss sapt_cap_unit lsw=2.04
Xbase7 top vp vss sapt_cap_unit lsw=2.04
Xbase8 top vp vss sapt_cap_unit lsw=2.04
Xbase9 top vp vss sapt_cap_unit lsw=2.04
Xbase10 top vp vss sapt_cap_unit lsw=2.04
Xbase11 top vp vss sapt_cap_unit lsw=2.04
Xbase12 top vp vss sapt_cap_unit lsw=2.04
Xbase13 top vp vss sapt_cap_unit lsw=2.04
* part unit of 0.75, which centres C4/C3 between the capacitance corners, because the ADC load does not
* follow the MIM corner as the base units do
Xbasepart top vp vss sapt_cap_unit side=6.5 lsw=2.73 $ switch longer by the plate's area ratio, same branch tau

* bit 0, weight 1
Xbit0_0 top b0 vss sapt_cap_unit lsw=2.04

* bit 1, weight 2
Xbit1_0 top b1 vss sapt_cap_unit lsw=2.04
Xbit1_1 top b1 vss sapt_cap_unit lsw=2.04

* bit 2, weight 4
Xbit2_0 top b2 vss sapt_cap_unit lsw=2.04
Xbit2_1 top b2 vss sapt_cap_unit lsw=2.04
Xbit2_2 top b2 vss sapt_cap_unit lsw=2.04
Xbit2_3 top b2 vss sapt_cap_unit lsw=2.04

* bit 3, weight 8
Xbit3_0 top b3 vss sapt_cap_unit lsw=2.04
Xbit3_1 top b3 vss sapt_cap_unit lsw=2.04
Xbit3_2 top b3 vss sapt_cap_unit lsw=2.04
Xbit3_3 top b3 vss sapt_cap_unit lsw=2.04
Xbit3_4 top b3 vss sapt_cap_unit lsw=2.04
Xbit3_5 top b3 vss sapt_cap_unit lsw=2.04
Xbit3_6 top b3 vss sapt_cap_unit lsw=2.04
Xbit3_7 top b3 vss sapt_cap_unit lsw=2.04

* bit 4, weight 16
Xbit4_0 top b4 vss sapt_cap_unit lsw=2.04
Xbit4_1 top b4 vss sapt_cap_unit lsw=2.04
Xbit4_2 top b4 vss sapt_cap_unit lsw=2.04
Xbit4_3 top b4 vss sapt_cap_unit lsw=2.04
Xbit4_4 top b4 vss sapt_cap_unit lsw=2.04
Xbit4_5 top b4 vss sapt_cap_unit lsw=2.04
Xbit4_6 top b4 vss sapt_cap_unit lsw=2.04
Xbit4_7 top b4 vss sapt_cap_unit lsw=2.04
Xbit4_8 top b4 vss sapt_cap_unit lsw=2.04
Xbit4_9 top b4 vss sapt_cap_unit lsw=2.04
Xbit4_10 top b4 vss sapt_cap_unit lsw=2.04
Xbit4_11 top b4 vss sapt_cap_unit lsw=2.04
Xbit4_12 top b4 vss sapt_cap_unit lsw=2.04
Xbit4_13 top b4 vss sapt_cap_unit lsw=2.04
Xbit4_14 top b4 vss sapt_cap_unit lsw=2.04
Xbit4_15 top b4 vss sapt_cap_unit lsw=2.04
.ends sapt_cap_array_n4
