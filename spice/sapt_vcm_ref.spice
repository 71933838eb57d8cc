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
XQ1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40
XR1A a vss vss sky130_fd_pr__res_high_po w=1 l=540
XR2 b e2 vss sky130_fd_pr__res_high_po w=1 l=54
* R1B is 2 % short so that with both pnps off b sits below a and the amplifier drives the current up
* instead of resting at a = b, the second operating point
XR1B b vss vss sky130_fd_pr__res_high_po w=1 l=529
XQ2A vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* output, ratio to R1 sets 0.9 V
XR3 vref vss vss sky130_fd_pr__res_high_po w=1 l=385
XCF vref vss sky130_fd_pr__cap_mim_m3_1 W=20 L=25

* tail bias diode
XMB nb nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads
Cwvref vref vss 20f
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

* wire loads
Cwpg pg vss 20f
.ends sapt_vcm_ref_amp

.subckt sapt_vcm_ref vdd vss vref
xcore vdd vss pg a b vref nb sapt_vcm_ref_core
xamp vdd vss pg a b nb sapt_vcm_ref_amp
.ends sapt_vcm_ref
