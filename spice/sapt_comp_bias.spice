* Compensation gate bias

* loop core, with the replica gate brought out so the loop can be opened
.subckt sapt_comp_bias_core vdd vss ib c0 c1 c2 vp vg

* bias mirrors
* Ratios use repeated nf=1 units, because the kit picks its model bin from the total width and
* a multi-finger copy lands in another bin than its diode.
XMbias ib ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA input diode, long for matching
XMpref pg ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpdiode0 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA a unit, L = 2 for matching
XMpdiode1 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdiode2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdiode3 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdiode4 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpr0 r pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA into the tap string
XMpr1 r pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpx0 x pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 uA into the replica, 4 times the tap current
XMpx1 x pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpx2 x pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpx3 x pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpx4 x pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpx5 x pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpx6 x pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpx7 x pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMptail0 tail pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 uA amplifier tail
XMptail1 tail pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMptail2 tail pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMptail3 tail pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMptail4 tail pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMptail5 tail pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMptail6 tail pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMptail7 tail pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpout0 vp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA output stage
XMpout1 vp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpout2 vp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpout3 vp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpout4 vp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpout5 vp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpout6 vp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpout7 vp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpout8 vp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpout9 vp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica of four unit array switches at about 45 mV
XMrep0 x vg vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1.45 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the array unit switch
XMrep1 x vg vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1.45 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrep2 x vg vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1.45 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrep3 x vg vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1.45 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tap string, binary segments shorted while their pin is low
* Every segment is a series of equal 1.41 um stripes, the layout generator's width, each with its own head.
* The stripe lengths keep each segment within 0.03 % of its former 1 um wide resistor at tt (base 54,
* segments 10.91, 23.51 and 48.7 um), which put the extracted corners at compensation codes 2 to 6, tt at 4.
XRbase0 mid0 base1 vss sky130_fd_pr__res_high_po w=1.41 l=14.36 $ base, five stripes for 17.93 kohm
XRbase1 base1 base2 vss sky130_fd_pr__res_high_po w=1.41 l=14.36
XRbase2 base2 base3 vss sky130_fd_pr__res_high_po w=1.41 l=14.36
XRbase3 base3 base4 vss sky130_fd_pr__res_high_po w=1.41 l=14.36
XRbase4 base4 vss vss sky130_fd_pr__res_high_po w=1.41 l=14.36
XRseg0 mid1 mid0 vss sky130_fd_pr__res_high_po w=1.41 l=15.83 $ one stripe for 3.92 kohm
XRseg1_0 mid2 seg1 vss sky130_fd_pr__res_high_po w=1.41 l=16.2 $ two stripes for 8.02 kohm
XRseg1_1 seg1 mid1 vss sky130_fd_pr__res_high_po w=1.41 l=16.2
XRseg2_0 r seg2_1 vss sky130_fd_pr__res_high_po w=1.41 l=16.38 $ four stripes for 16.20 kohm
XRseg2_1 seg2_1 seg2_2 vss sky130_fd_pr__res_high_po w=1.41 l=16.38
XRseg2_2 seg2_2 seg2_3 vss sky130_fd_pr__res_high_po w=1.41 l=16.38
XRseg2_3 seg2_3 mid2 vss sky130_fd_pr__res_high_po w=1.41 l=16.38
XMshort0 mid1 c0b mid0 vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 60 ohm, 3 % of a step
XMshort1 mid2 c1b mid1 vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMshort2 r c2b mid2 vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pin inverters
XMinvp0 c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn0 c0b c0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMinvp1 c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn1 c1b c1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMinvp2 c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn2 c2b c2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* error amplifier, regular-Vt PMOS pair so its inputs can sit near ground
XMin1_0 d1 r tail vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID about 15, 16 um2 a side for offset
XMin1_1 d1 r tail vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin1_2 d1 r tail vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin1_3 d1 r tail vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin2_0 o1 x tail vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin2_1 o1 x tail vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin2_2 o1 x tail vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMin2_3 o1 x tail vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload1_0 d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching
XMload1_1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload2_0 o1 d1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload2_1 o1 d1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcs0 vp o1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 times a load for 10 uA without systematic offset
XMcs1 vp o1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcs2 vp o1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcs3 vp o1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcs4 vp o1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Miller compensation with a nulling resistor
* Size Cc and Rz at code 7 and cutoff code 31. The loop gain there is about 14 dB above code 0,
* because the replica overdrive is smallest, and every array gate loads the output. Recheck the
* margin whenever the array switches change, since their gate area sets the output pole.
* The nulling resistor is five stripes of the tap string's width, 19.87 kohm at tt as the former 1 um x 60 um.
XRzero0 o1 zero1 vss sky130_fd_pr__res_high_po w=1.41 l=16.05 $ about 20 kohm, zero just above the code 7 crossover
XRzero1 zero1 zero2 vss sky130_fd_pr__res_high_po w=1.41 l=16.05
XRzero2 zero2 zero3 vss sky130_fd_pr__res_high_po w=1.41 l=16.05
XRzero3 zero3 zero4 vss sky130_fd_pr__res_high_po w=1.41 l=16.05
XRzero4 zero4 cz vss sky130_fd_pr__res_high_po w=1.41 l=16.05
XCmiller cz vp sky130_fd_pr__cap_mim_m3_1 W=31 L=31 $ 1.9 pF, bottom plate on the output
.ends sapt_comp_bias_core

.subckt sapt_comp_bias vdd vss ib c0 c1 c2 vp
Xcore vdd vss ib c0 c1 c2 vp vp sapt_comp_bias_core
.ends sapt_comp_bias
