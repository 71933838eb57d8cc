* Common-mode feedback cells

* sense pairs, capacitive feedforward and cascode bias
.subckt sapt_cmfb_sense vdd vss np nn vref ib vg vc rdeg=2349.76
* bias input and one tail per pair, 0.5 uA per pair device
XMB ib ib vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTA ta ib vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB tb ib vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* differential-difference pairs
* rdeg is the drawn length of one pair's degeneration at 0.69 um, in two halves of eight stripes
* each pair shares one tail through two half resistors, so tail mismatch moves only the common current and
* never the sensed level. The current is low because every current error is referred to the input through
* the degeneration, and 0.5 uA still leaves the pair linear over the node swing plus offset.
XMA1 ds np sa1 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA2 vg vref sa2 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRA1_1 sa1 ra1_1 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRA1_2 ra1_1 ra1_2 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRA1_3 ra1_2 ra1_3 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRA1_4 ra1_3 ra1_4 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRA1_5 ra1_4 ra1_5 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRA1_6 ra1_5 ra1_6 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRA1_7 ra1_6 ra1_7 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRA1_8 ra1_7 ta vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRA2_1 sa2 ra2_1 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRA2_2 ra2_1 ra2_2 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRA2_3 ra2_2 ra2_3 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRA2_4 ra2_3 ra2_4 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRA2_5 ra2_4 ra2_5 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRA2_6 ra2_5 ra2_6 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRA2_7 ra2_6 ra2_7 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRA2_8 ra2_7 ta vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XMB1 ds nn sb1 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2 vg vref sb2 vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB1_1 sb1 rb1_1 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRB1_2 rb1_1 rb1_2 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRB1_3 rb1_2 rb1_3 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRB1_4 rb1_3 rb1_4 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRB1_5 rb1_4 rb1_5 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRB1_6 rb1_5 rb1_6 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRB1_7 rb1_6 rb1_7 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRB1_8 rb1_7 tb vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRB2_1 sb2 rb2_1 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRB2_2 rb2_1 rb2_2 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRB2_3 rb2_2 rb2_3 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRB2_4 rb2_3 rb2_4 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRB2_5 rb2_4 rb2_5 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRB2_6 rb2_5 rb2_6 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRB2_7 rb2_6 rb2_7 vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}
XRB2_8 rb2_7 tb vss sky130_fd_pr__res_high_po w=0.69 l={rdeg/16}

* pmos mirror load, output on the sink gates
* 0.15 V of source degeneration sets the mirror match without the gate area that would pull its pole
* down toward the loop crossover
XMP1 ds ds sp1 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP1_1 vdd rp1_1 vss sky130_fd_pr__res_high_po w=0.69 l=156.86 $ four stripes, the resistance of 0.7 by 640 um
XRP1_2 rp1_1 rp1_2 vss sky130_fd_pr__res_high_po w=0.69 l=156.86
XRP1_3 rp1_2 rp1_3 vss sky130_fd_pr__res_high_po w=0.69 l=156.86
XRP1_4 rp1_3 sp1 vss sky130_fd_pr__res_high_po w=0.69 l=156.86
XMP2 vg ds sp2 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP2_1 vdd rp2_1 vss sky130_fd_pr__res_high_po w=0.69 l=156.86
XRP2_2 rp2_1 rp2_2 vss sky130_fd_pr__res_high_po w=0.69 l=156.86
XRP2_3 rp2_2 rp2_3 vss sky130_fd_pr__res_high_po w=0.69 l=156.86
XRP2_4 rp2_3 sp2 vss sky130_fd_pr__res_high_po w=0.69 l=156.86

* feedforward from each node to the sink gates
* the pairs set the dc level, these set the loop crossover, so the gate pole stays out of the loop
XCFP np vg sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XCFN nn vg sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* cascode gate replica: finger resistor plus 0.22 V, then the cascode gate drop
XMN3 pb ib vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP3 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4 vc pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR vc vc sr vss sky130_fd_pr__nfet_01v8_lvt W=7.8 L=1 nf=1 ad=2.26 as=2.26 pd=16.18 ps=16.18
XRR_1 sr rr_1 vss sky130_fd_pr__res_high_po w=0.69 l=109.33 $ two stripes, the resistance of 0.7 by 223 um
XRR_2 rr_1 vss vss sky130_fd_pr__res_high_po w=0.69 l=109.33
.ends sapt_cmfb_sense

* degenerated, cascoded sink finger, 50/13 uA
* one drawn unit, so a sink side is a count of fingers and the layout interleaves the two sides finger by finger
.subckt sapt_cmfb_finger vss out vg vc
XMS m vg s vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS s vss vss sky130_fd_pr__res_high_po w=0.69 l=164.56 $ one stripe a finger for 0.7 um a finger by 167
XMC out vc m vss sky130_fd_pr__nfet_01v8_lvt W=6 L=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends sapt_cmfb_finger

* sinks, written out by sapt_cmfb_sinks.py
* 13 fingers a side, interleaved as drawn
.subckt sapt_cmfb_sink_13 vss np nn vg vc
xp1 vss np vg vc sapt_cmfb_finger
xn1 vss nn vg vc sapt_cmfb_finger
xp2 vss np vg vc sapt_cmfb_finger
xn2 vss nn vg vc sapt_cmfb_finger
xp3 vss np vg vc sapt_cmfb_finger
xn3 vss nn vg vc sapt_cmfb_finger
xp4 vss np vg vc sapt_cmfb_finger
xn4 vss nn vg vc sapt_cmfb_finger
xp5 vss np vg vc sapt_cmfb_finger
xn5 vss nn vg vc sapt_cmfb_finger
xp6 vss np vg vc sapt_cmfb_finger
xn6 vss nn vg vc sapt_cmfb_finger
xp7 vss np vg vc sapt_cmfb_finger
xn7 vss nn vg vc sapt_cmfb_finger
xp8 vss np vg vc sapt_cmfb_finger
xn8 vss nn vg vc sapt_cmfb_finger
xp9 vss np vg vc sapt_cmfb_finger
xn9 vss nn vg vc sapt_cmfb_finger
xp10 vss np vg vc sapt_cmfb_finger
xn10 vss nn vg vc sapt_cmfb_finger
xp11 vss np vg vc sapt_cmfb_finger
xn11 vss nn vg vc sapt_cmfb_finger
xp12 vss np vg vc sapt_cmfb_finger
xn12 vss nn vg vc sapt_cmfb_finger
xp13 vss np vg vc sapt_cmfb_finger
xn13 vss nn vg vc sapt_cmfb_finger
.ends sapt_cmfb_sink_13

* 36 fingers a side, interleaved as drawn
.subckt sapt_cmfb_sink_36 vss np nn vg vc
xp1 vss np vg vc sapt_cmfb_finger
xn1 vss nn vg vc sapt_cmfb_finger
xp2 vss np vg vc sapt_cmfb_finger
xn2 vss nn vg vc sapt_cmfb_finger
xp3 vss np vg vc sapt_cmfb_finger
xn3 vss nn vg vc sapt_cmfb_finger
xp4 vss np vg vc sapt_cmfb_finger
xn4 vss nn vg vc sapt_cmfb_finger
xp5 vss np vg vc sapt_cmfb_finger
xn5 vss nn vg vc sapt_cmfb_finger
xp6 vss np vg vc sapt_cmfb_finger
xn6 vss nn vg vc sapt_cmfb_finger
xp7 vss np vg vc sapt_cmfb_finger
xn7 vss nn vg vc sapt_cmfb_finger
xp8 vss np vg vc sapt_cmfb_finger
xn8 vss nn vg vc sapt_cmfb_finger
xp9 vss np vg vc sapt_cmfb_finger
xn9 vss nn vg vc sapt_cmfb_finger
xp10 vss np vg vc sapt_cmfb_finger
xn10 vss nn vg vc sapt_cmfb_finger
xp11 vss np vg vc sapt_cmfb_finger
xn11 vss nn vg vc sapt_cmfb_finger
xp12 vss np vg vc sapt_cmfb_finger
xn12 vss nn vg vc sapt_cmfb_finger
xp13 vss np vg vc sapt_cmfb_finger
xn13 vss nn vg vc sapt_cmfb_finger
xp14 vss np vg vc sapt_cmfb_finger
xn14 vss nn vg vc sapt_cmfb_finger
xp15 vss np vg vc sapt_cmfb_finger
xn15 vss nn vg vc sapt_cmfb_finger
xp16 vss np vg vc sapt_cmfb_finger
xn16 vss nn vg vc sapt_cmfb_finger
xp17 vss np vg vc sapt_cmfb_finger
xn17 vss nn vg vc sapt_cmfb_finger
xp18 vss np vg vc sapt_cmfb_finger
xn18 vss nn vg vc sapt_cmfb_finger
xp19 vss np vg vc sapt_cmfb_finger
xn19 vss nn vg vc sapt_cmfb_finger
xp20 vss np vg vc sapt_cmfb_finger
xn20 vss nn vg vc sapt_cmfb_finger
xp21 vss np vg vc sapt_cmfb_finger
xn21 vss nn vg vc sapt_cmfb_finger
xp22 vss np vg vc sapt_cmfb_finger
xn22 vss nn vg vc sapt_cmfb_finger
xp23 vss np vg vc sapt_cmfb_finger
xn23 vss nn vg vc sapt_cmfb_finger
xp24 vss np vg vc sapt_cmfb_finger
xn24 vss nn vg vc sapt_cmfb_finger
xp25 vss np vg vc sapt_cmfb_finger
xn25 vss nn vg vc sapt_cmfb_finger
xp26 vss np vg vc sapt_cmfb_finger
xn26 vss nn vg vc sapt_cmfb_finger
xp27 vss np vg vc sapt_cmfb_finger
xn27 vss nn vg vc sapt_cmfb_finger
xp28 vss np vg vc sapt_cmfb_finger
xn28 vss nn vg vc sapt_cmfb_finger
xp29 vss np vg vc sapt_cmfb_finger
xn29 vss nn vg vc sapt_cmfb_finger
xp30 vss np vg vc sapt_cmfb_finger
xn30 vss nn vg vc sapt_cmfb_finger
xp31 vss np vg vc sapt_cmfb_finger
xn31 vss nn vg vc sapt_cmfb_finger
xp32 vss np vg vc sapt_cmfb_finger
xn32 vss nn vg vc sapt_cmfb_finger
xp33 vss np vg vc sapt_cmfb_finger
xn33 vss nn vg vc sapt_cmfb_finger
xp34 vss np vg vc sapt_cmfb_finger
xn34 vss nn vg vc sapt_cmfb_finger
xp35 vss np vg vc sapt_cmfb_finger
xn35 vss nn vg vc sapt_cmfb_finger
xp36 vss np vg vc sapt_cmfb_finger
xn36 vss nn vg vc sapt_cmfb_finger
.ends sapt_cmfb_sink_36

* 50 fingers a side, interleaved as drawn
.subckt sapt_cmfb_sink_50 vss np nn vg vc
xp1 vss np vg vc sapt_cmfb_finger
xn1 vss nn vg vc sapt_cmfb_finger
xp2 vss np vg vc sapt_cmfb_finger
xn2 vss nn vg vc sapt_cmfb_finger
xp3 vss np vg vc sapt_cmfb_finger
xn3 vss nn vg vc sapt_cmfb_finger
xp4 vss np vg vc sapt_cmfb_finger
xn4 vss nn vg vc sapt_cmfb_finger
xp5 vss np vg vc sapt_cmfb_finger
xn5 vss nn vg vc sapt_cmfb_finger
xp6 vss np vg vc sapt_cmfb_finger
xn6 vss nn vg vc sapt_cmfb_finger
xp7 vss np vg vc sapt_cmfb_finger
xn7 vss nn vg vc sapt_cmfb_finger
xp8 vss np vg vc sapt_cmfb_finger
xn8 vss nn vg vc sapt_cmfb_finger
xp9 vss np vg vc sapt_cmfb_finger
xn9 vss nn vg vc sapt_cmfb_finger
xp10 vss np vg vc sapt_cmfb_finger
xn10 vss nn vg vc sapt_cmfb_finger
xp11 vss np vg vc sapt_cmfb_finger
xn11 vss nn vg vc sapt_cmfb_finger
xp12 vss np vg vc sapt_cmfb_finger
xn12 vss nn vg vc sapt_cmfb_finger
xp13 vss np vg vc sapt_cmfb_finger
xn13 vss nn vg vc sapt_cmfb_finger
xp14 vss np vg vc sapt_cmfb_finger
xn14 vss nn vg vc sapt_cmfb_finger
xp15 vss np vg vc sapt_cmfb_finger
xn15 vss nn vg vc sapt_cmfb_finger
xp16 vss np vg vc sapt_cmfb_finger
xn16 vss nn vg vc sapt_cmfb_finger
xp17 vss np vg vc sapt_cmfb_finger
xn17 vss nn vg vc sapt_cmfb_finger
xp18 vss np vg vc sapt_cmfb_finger
xn18 vss nn vg vc sapt_cmfb_finger
xp19 vss np vg vc sapt_cmfb_finger
xn19 vss nn vg vc sapt_cmfb_finger
xp20 vss np vg vc sapt_cmfb_finger
xn20 vss nn vg vc sapt_cmfb_finger
xp21 vss np vg vc sapt_cmfb_finger
xn21 vss nn vg vc sapt_cmfb_finger
xp22 vss np vg vc sapt_cmfb_finger
xn22 vss nn vg vc sapt_cmfb_finger
xp23 vss np vg vc sapt_cmfb_finger
xn23 vss nn vg vc sapt_cmfb_finger
xp24 vss np vg vc sapt_cmfb_finger
xn24 vss nn vg vc sapt_cmfb_finger
xp25 vss np vg vc sapt_cmfb_finger
xn25 vss nn vg vc sapt_cmfb_finger
xp26 vss np vg vc sapt_cmfb_finger
xn26 vss nn vg vc sapt_cmfb_finger
xp27 vss np vg vc sapt_cmfb_finger
xn27 vss nn vg vc sapt_cmfb_finger
xp28 vss np vg vc sapt_cmfb_finger
xn28 vss nn vg vc sapt_cmfb_finger
xp29 vss np vg vc sapt_cmfb_finger
xn29 vss nn vg vc sapt_cmfb_finger
xp30 vss np vg vc sapt_cmfb_finger
xn30 vss nn vg vc sapt_cmfb_finger
xp31 vss np vg vc sapt_cmfb_finger
xn31 vss nn vg vc sapt_cmfb_finger
xp32 vss np vg vc sapt_cmfb_finger
xn32 vss nn vg vc sapt_cmfb_finger
xp33 vss np vg vc sapt_cmfb_finger
xn33 vss nn vg vc sapt_cmfb_finger
xp34 vss np vg vc sapt_cmfb_finger
xn34 vss nn vg vc sapt_cmfb_finger
xp35 vss np vg vc sapt_cmfb_finger
xn35 vss nn vg vc sapt_cmfb_finger
xp36 vss np vg vc sapt_cmfb_finger
xn36 vss nn vg vc sapt_cmfb_finger
xp37 vss np vg vc sapt_cmfb_finger
xn37 vss nn vg vc sapt_cmfb_finger
xp38 vss np vg vc sapt_cmfb_finger
xn38 vss nn vg vc sapt_cmfb_finger
xp39 vss np vg vc sapt_cmfb_finger
xn39 vss nn vg vc sapt_cmfb_finger
xp40 vss np vg vc sapt_cmfb_finger
xn40 vss nn vg vc sapt_cmfb_finger
xp41 vss np vg vc sapt_cmfb_finger
xn41 vss nn vg vc sapt_cmfb_finger
xp42 vss np vg vc sapt_cmfb_finger
xn42 vss nn vg vc sapt_cmfb_finger
xp43 vss np vg vc sapt_cmfb_finger
xn43 vss nn vg vc sapt_cmfb_finger
xp44 vss np vg vc sapt_cmfb_finger
xn44 vss nn vg vc sapt_cmfb_finger
xp45 vss np vg vc sapt_cmfb_finger
xn45 vss nn vg vc sapt_cmfb_finger
xp46 vss np vg vc sapt_cmfb_finger
xn46 vss nn vg vc sapt_cmfb_finger
xp47 vss np vg vc sapt_cmfb_finger
xn47 vss nn vg vc sapt_cmfb_finger
xp48 vss np vg vc sapt_cmfb_finger
xn48 vss nn vg vc sapt_cmfb_finger
xp49 vss np vg vc sapt_cmfb_finger
xn49 vss nn vg vc sapt_cmfb_finger
xp50 vss np vg vc sapt_cmfb_finger
xn50 vss nn vg vc sapt_cmfb_finger
.ends sapt_cmfb_sink_50

* n2 and n4
.subckt sapt_cmfb_13 vdd vss np nn vref ib
xsense vdd vss np nn vref ib vg vc sapt_cmfb_sense rdeg=2349.76 $ same resistance as 2400 um at 0.7 um
xsink vss np nn vg vc sapt_cmfb_sink_13
.ends sapt_cmfb_13

* n3
.subckt sapt_cmfb_36 vdd vss np nn vref ib
xsense vdd vss np nn vref ib vg vc sapt_cmfb_sense rdeg=1364 $ same resistance as 1400 um at 0.7 um
xsink vss np nn vg vc sapt_cmfb_sink_36
.ends sapt_cmfb_36

* n1
.subckt sapt_cmfb_50 vdd vss np nn vref ib
xsense vdd vss np nn vref ib vg vc sapt_cmfb_sense rdeg=1068.32 $ same resistance as 1100 um at 0.7 um
xsink vss np nn vg vc sapt_cmfb_sink_50
.ends sapt_cmfb_50
