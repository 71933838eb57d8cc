* Bias current mirror

.subckt sapt_bias vdd vss iref ib_gin ib_a1 ib_a2 ib_b1 ib_b2 ib_cm1 ib_cm2 ib_cm3 ib_cm4 ib_comp

* input diode and pmos feed
* L = 4 um and 0.2 V of poly degeneration hold the 2:1 ratio against Vds and Vt spread
* Fingers are repeated with m and the kit's mult at the same count, never nf > 1: the trimmed benches'
* ngspice mode bins nf devices otherwise than the decks' mode, and mult keeps the mismatch of the whole area
XMN0 iref iref sn0 vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XRN0A sn0 vss vss sky130_fd_pr__res_high_po w=0.69 l=84.165 $ two stripes of XRN1's size, so the 2:1 ratio is a unit count
XRN0B sn0 vss vss sky130_fd_pr__res_high_po w=0.69 l=84.165
XMN1 pc iref sn1 vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN1 sn1 vss vss sky130_fd_pr__res_high_po w=0.69 l=84.165 $ 40.17 kOhm at tt as w=0.7 l=85.4 was, at a width that the generator draws

* self-biased pmos cascode
* 5 uA x 50 kOhm sets 0.25 V across the mirror device, so the cascode keeps it saturated
XMP0 xp0 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XMC0 pg pc xp0 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XRB pg pc vss sky130_fd_pr__res_high_po w=0.69 l=105.455 $ 50.19 kOhm at tt as w=0.7 l=107 was, at a width that the generator draws

* output copies, 5 uA each
XMP1 xp1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XMC1 ib_gin pc xp1 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XMP2 xp2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XMC2 ib_a1 pc xp2 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XMP3 xp3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XMC3 ib_a2 pc xp3 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XMP4 xp4 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XMC4 ib_b1 pc xp4 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XMP5 xp5 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XMC5 ib_b2 pc xp5 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XMP6 xp6 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XMC6 ib_cm1 pc xp6 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XMP7 xp7 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XMC7 ib_cm2 pc xp7 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XMP8 xp8 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XMC8 ib_cm3 pc xp8 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XMP9 xp9 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XMC9 ib_cm4 pc xp9 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XMP10 xp10 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2
XMC10 ib_comp pc xp10 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2 mult=2

.ends sapt_bias
