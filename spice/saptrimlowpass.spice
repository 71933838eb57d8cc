* SapTrimLowpass macro
.subckt saptrimlowpass vdd vss inp inn outp outn iref cut0 cut1 cut2 cut3 cut4 comp0 comp1 comp2

* bias, reference and compensation
xbias vdd vss iref ib_gin ib_a1 ib_a2 ib_b1 ib_b2 ib_cm1 ib_cm2 ib_cm3 ib_cm4 ib_comp sapt_bias
xref vdd vss vref sapt_vcm_ref
xcomp vdd vss ib_comp comp0 comp1 comp2 vp sapt_comp_bias

* cutoff bit lines
xdrv0 vdd vss vp cut0 b0 sapt_switch_driver
xdrv1 vdd vss vp cut1 b1 sapt_switch_driver
xdrv2 vdd vss vp cut2 b2 sapt_switch_driver
xdrv3 vdd vss vp cut3 b3 sapt_switch_driver
xdrv4 vdd vss vp cut4 b4 sapt_switch_driver

* filter
xin inp inn inpf innf vss sapt_input_rc
xa vdd vss inpf innf n2p n2n n3p n3n vref vp b0 b1 b2 b3 b4 ib_gin ib_a1 ib_a2 ib_cm1 ib_cm2 sapt_biquad_a
xb vdd vss n3p n3n outp outn vref vp b0 b1 b2 b3 b4 ib_b1 ib_b2 ib_cm3 ib_cm4 sapt_biquad_b
.ends saptrimlowpass
