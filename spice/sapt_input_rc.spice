* Input pole

.subckt sapt_input_rc inp inn outp outn vss
XRP inp outp vss sky130_fd_pr__res_high_po w=1.41 l=6.3 $ pole 16 to 25 MHz with the 200 Ohm driver: droop at 5 MHz about 0.4 dB at slow_cold
XRN inn outn vss sky130_fd_pr__res_high_po w=1.41 l=6.3
* cross-coupled so each side carries one bottom plate
XCA outp outn sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 $ 1 pF, with XCB 2 pF across: pole near 20 MHz
XCB outn outp sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3
.ends sapt_input_rc
