* Trim bit line driver

.subckt sapt_switch_driver vdd vss vp pin bit

* invert the pin in the core supply
XMpinp pinb pin vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpinn pinb pin vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* drive the bit line from vp
* The pull-up is a low-Vt PMOS with its well on vp, because vp is only 0.85 V at slow_cold and a
* pass gate would leave the line on subthreshold current.
XMupp bit pinb vp vp sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 5 kohm at Vsg 0.9 V and tt, so 128 unit gates settle in tens of ns
XMupn bit pinb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sapt_switch_driver
