* Loop transconductors

.subckt sapt_ota_leg vdd vss g c d
XR vdd s vss sky130_fd_pr__res_high_po w=0.69 l=71 $ 34 kOhm, 0.13 V at 3.85 uA: sets copy matching and noise with the copy's own 1/gm
XMC x g s vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy, gm/ID 9 to 14, 3.6 um2 keeps the 10/13 ratio sigma under 1 %
XMK d c x vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ cascode, gm/ID 14 to 17, L = 1 for output resistance
.ends sapt_ota_leg

.subckt sapt_ota_core vdd vss inp inn ib dp dn c

* bias diode and its copies
XMB ib ib sb vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit tail finger, 5 uA, gm/ID 16 to 20, L = 2 against 1/f
XRB sb vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7 $ 5 kOhm, 25 mV: all the tails can spare at slow_cold
XMS c ib ss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRS ss vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7

* cascode gate
XRC1 vdd rm vss sky130_fd_pr__res_high_po w=0.69 l=68.94 $ 66 kOhm in two, leg drop plus 0.2 V for the copy
XRC2 rm rc vss sky130_fd_pr__res_high_po w=0.69 l=68.94 $ the extra contact head in series is taken off the length
XMD c c rc vdd sky130_fd_pr__pfet_01v8_lvt W=15.6 L=1 nf=1 ad=4.524 as=4.524 pd=31.78 ps=31.78 $ cascode replica at 5 uA

* tails
* Fingers are repeated with m and the kit's mult at the same count, never nf > 1: the trimmed benches'
* ngspice mode bins nf devices otherwise than the decks' mode, and mult keeps the mismatch of the whole area
XMTP sp ib tp vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 mult=10 $ ten unit fingers, 50 uA, Vdsat under 0.1 V, each finger drawn alone over its own stripe
XRTP1 tp vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7 $ one bias-unit stripe a tail finger, so the tail is exactly ten units
XRTP2 tp vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7
XRTP3 tp vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7
XRTP4 tp vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7
XRTP5 tp vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7
XRTP6 tp vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7
XRTP7 tp vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7
XRTP8 tp vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7
XRTP9 tp vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7
XRTP10 tp vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7
XMTN sn ib tn vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 mult=10
XRTN1 tn vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7
XRTN2 tn vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7
XRTN3 tn vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7
XRTN4 tn vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7
XRTN5 tn vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7
XRTN6 tn vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7
XRTN7 tn vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7
XRTN8 tn vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7
XRTN9 tn vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7
XRTN10 tn vss vss sky130_fd_pr__res_high_po w=1.41 l=20.7

* degenerated pair
XMP dp inp sp vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=1 ad=1.45 as=2.9 pd=10.29 ps=20.58 m=40 mult=40 $ weak inversion, gm/ID about 25, keeps the sources up with gates at 0.67 V, drawn as two-finger units whose sources are not shared
XMN dn inn sn vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=1 ad=1.45 as=2.9 pd=10.29 ps=20.58 m=40 mult=40
XRG sp sn vss sky130_fd_pr__res_high_po w=2.85 l=77 $ sets G = 169 uS with the pair's 2/gm, wide for G matching

* cancel the pair's gate-drain overlap
XCP dp inn sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ 100 fF, equal to Cgdo of one pair side, which would add 1.3 ns of delay
XCN dn inp sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* diode loads
XLP1 vdd vss dp c dp sapt_ota_leg
XLP2 vdd vss dp c dp sapt_ota_leg
XLP3 vdd vss dp c dp sapt_ota_leg
XLP4 vdd vss dp c dp sapt_ota_leg
XLP5 vdd vss dp c dp sapt_ota_leg
XLP6 vdd vss dp c dp sapt_ota_leg
XLP7 vdd vss dp c dp sapt_ota_leg
XLP8 vdd vss dp c dp sapt_ota_leg
XLP9 vdd vss dp c dp sapt_ota_leg
XLP10 vdd vss dp c dp sapt_ota_leg
XLP11 vdd vss dp c dp sapt_ota_leg
XLP12 vdd vss dp c dp sapt_ota_leg
XLP13 vdd vss dp c dp sapt_ota_leg
XLN1 vdd vss dn c dn sapt_ota_leg
XLN2 vdd vss dn c dn sapt_ota_leg
XLN3 vdd vss dn c dn sapt_ota_leg
XLN4 vdd vss dn c dn sapt_ota_leg
XLN5 vdd vss dn c dn sapt_ota_leg
XLN6 vdd vss dn c dn sapt_ota_leg
XLN7 vdd vss dn c dn sapt_ota_leg
XLN8 vdd vss dn c dn sapt_ota_leg
XLN9 vdd vss dn c dn sapt_ota_leg
XLN10 vdd vss dn c dn sapt_ota_leg
XLN11 vdd vss dn c dn sapt_ota_leg
XLN12 vdd vss dn c dn sapt_ota_leg
XLN13 vdd vss dn c dn sapt_ota_leg
.ends sapt_ota_core

.subckt sapt_ota_13 vdd vss inp inn ib o1p o1n
XC vdd vss inp inn ib dp dn c sapt_ota_core

* unit copy
XAP1 vdd vss dp c o1p sapt_ota_leg
XAP2 vdd vss dp c o1p sapt_ota_leg
XAP3 vdd vss dp c o1p sapt_ota_leg
XAP4 vdd vss dp c o1p sapt_ota_leg
XAP5 vdd vss dp c o1p sapt_ota_leg
XAP6 vdd vss dp c o1p sapt_ota_leg
XAP7 vdd vss dp c o1p sapt_ota_leg
XAP8 vdd vss dp c o1p sapt_ota_leg
XAP9 vdd vss dp c o1p sapt_ota_leg
XAP10 vdd vss dp c o1p sapt_ota_leg
XAP11 vdd vss dp c o1p sapt_ota_leg
XAP12 vdd vss dp c o1p sapt_ota_leg
XAP13 vdd vss dp c o1p sapt_ota_leg
XAN1 vdd vss dn c o1n sapt_ota_leg
XAN2 vdd vss dn c o1n sapt_ota_leg
XAN3 vdd vss dn c o1n sapt_ota_leg
XAN4 vdd vss dn c o1n sapt_ota_leg
XAN5 vdd vss dn c o1n sapt_ota_leg
XAN6 vdd vss dn c o1n sapt_ota_leg
XAN7 vdd vss dn c o1n sapt_ota_leg
XAN8 vdd vss dn c o1n sapt_ota_leg
XAN9 vdd vss dn c o1n sapt_ota_leg
XAN10 vdd vss dn c o1n sapt_ota_leg
XAN11 vdd vss dn c o1n sapt_ota_leg
XAN12 vdd vss dn c o1n sapt_ota_leg
XAN13 vdd vss dn c o1n sapt_ota_leg
.ends sapt_ota_13

.subckt sapt_ota_13_13 vdd vss inp inn ib o1p o1n o2p o2n
XC vdd vss inp inn ib dp dn c sapt_ota_core

* unit copy
XAP1 vdd vss dp c o1p sapt_ota_leg
XAP2 vdd vss dp c o1p sapt_ota_leg
XAP3 vdd vss dp c o1p sapt_ota_leg
XAP4 vdd vss dp c o1p sapt_ota_leg
XAP5 vdd vss dp c o1p sapt_ota_leg
XAP6 vdd vss dp c o1p sapt_ota_leg
XAP7 vdd vss dp c o1p sapt_ota_leg
XAP8 vdd vss dp c o1p sapt_ota_leg
XAP9 vdd vss dp c o1p sapt_ota_leg
XAP10 vdd vss dp c o1p sapt_ota_leg
XAP11 vdd vss dp c o1p sapt_ota_leg
XAP12 vdd vss dp c o1p sapt_ota_leg
XAP13 vdd vss dp c o1p sapt_ota_leg
XAN1 vdd vss dn c o1n sapt_ota_leg
XAN2 vdd vss dn c o1n sapt_ota_leg
XAN3 vdd vss dn c o1n sapt_ota_leg
XAN4 vdd vss dn c o1n sapt_ota_leg
XAN5 vdd vss dn c o1n sapt_ota_leg
XAN6 vdd vss dn c o1n sapt_ota_leg
XAN7 vdd vss dn c o1n sapt_ota_leg
XAN8 vdd vss dn c o1n sapt_ota_leg
XAN9 vdd vss dn c o1n sapt_ota_leg
XAN10 vdd vss dn c o1n sapt_ota_leg
XAN11 vdd vss dn c o1n sapt_ota_leg
XAN12 vdd vss dn c o1n sapt_ota_leg
XAN13 vdd vss dn c o1n sapt_ota_leg

* 13-finger copy
XBP1 vdd vss dp c o2p sapt_ota_leg
XBP2 vdd vss dp c o2p sapt_ota_leg
XBP3 vdd vss dp c o2p sapt_ota_leg
XBP4 vdd vss dp c o2p sapt_ota_leg
XBP5 vdd vss dp c o2p sapt_ota_leg
XBP6 vdd vss dp c o2p sapt_ota_leg
XBP7 vdd vss dp c o2p sapt_ota_leg
XBP8 vdd vss dp c o2p sapt_ota_leg
XBP9 vdd vss dp c o2p sapt_ota_leg
XBP10 vdd vss dp c o2p sapt_ota_leg
XBP11 vdd vss dp c o2p sapt_ota_leg
XBP12 vdd vss dp c o2p sapt_ota_leg
XBP13 vdd vss dp c o2p sapt_ota_leg
XBN1 vdd vss dn c o2n sapt_ota_leg
XBN2 vdd vss dn c o2n sapt_ota_leg
XBN3 vdd vss dn c o2n sapt_ota_leg
XBN4 vdd vss dn c o2n sapt_ota_leg
XBN5 vdd vss dn c o2n sapt_ota_leg
XBN6 vdd vss dn c o2n sapt_ota_leg
XBN7 vdd vss dn c o2n sapt_ota_leg
XBN8 vdd vss dn c o2n sapt_ota_leg
XBN9 vdd vss dn c o2n sapt_ota_leg
XBN10 vdd vss dn c o2n sapt_ota_leg
XBN11 vdd vss dn c o2n sapt_ota_leg
XBN12 vdd vss dn c o2n sapt_ota_leg
XBN13 vdd vss dn c o2n sapt_ota_leg
.ends sapt_ota_13_13

.subckt sapt_ota_13_24 vdd vss inp inn ib o1p o1n o2p o2n
XC vdd vss inp inn ib dp dn c sapt_ota_core

* unit copy
XAP1 vdd vss dp c o1p sapt_ota_leg
XAP2 vdd vss dp c o1p sapt_ota_leg
XAP3 vdd vss dp c o1p sapt_ota_leg
XAP4 vdd vss dp c o1p sapt_ota_leg
XAP5 vdd vss dp c o1p sapt_ota_leg
XAP6 vdd vss dp c o1p sapt_ota_leg
XAP7 vdd vss dp c o1p sapt_ota_leg
XAP8 vdd vss dp c o1p sapt_ota_leg
XAP9 vdd vss dp c o1p sapt_ota_leg
XAP10 vdd vss dp c o1p sapt_ota_leg
XAP11 vdd vss dp c o1p sapt_ota_leg
XAP12 vdd vss dp c o1p sapt_ota_leg
XAP13 vdd vss dp c o1p sapt_ota_leg
XAN1 vdd vss dn c o1n sapt_ota_leg
XAN2 vdd vss dn c o1n sapt_ota_leg
XAN3 vdd vss dn c o1n sapt_ota_leg
XAN4 vdd vss dn c o1n sapt_ota_leg
XAN5 vdd vss dn c o1n sapt_ota_leg
XAN6 vdd vss dn c o1n sapt_ota_leg
XAN7 vdd vss dn c o1n sapt_ota_leg
XAN8 vdd vss dn c o1n sapt_ota_leg
XAN9 vdd vss dn c o1n sapt_ota_leg
XAN10 vdd vss dn c o1n sapt_ota_leg
XAN11 vdd vss dn c o1n sapt_ota_leg
XAN12 vdd vss dn c o1n sapt_ota_leg
XAN13 vdd vss dn c o1n sapt_ota_leg

* 24-finger copy
XBP1 vdd vss dp c o2p sapt_ota_leg
XBP2 vdd vss dp c o2p sapt_ota_leg
XBP3 vdd vss dp c o2p sapt_ota_leg
XBP4 vdd vss dp c o2p sapt_ota_leg
XBP5 vdd vss dp c o2p sapt_ota_leg
XBP6 vdd vss dp c o2p sapt_ota_leg
XBP7 vdd vss dp c o2p sapt_ota_leg
XBP8 vdd vss dp c o2p sapt_ota_leg
XBP9 vdd vss dp c o2p sapt_ota_leg
XBP10 vdd vss dp c o2p sapt_ota_leg
XBP11 vdd vss dp c o2p sapt_ota_leg
XBP12 vdd vss dp c o2p sapt_ota_leg
XBP13 vdd vss dp c o2p sapt_ota_leg
XBP14 vdd vss dp c o2p sapt_ota_leg
XBP15 vdd vss dp c o2p sapt_ota_leg
XBP16 vdd vss dp c o2p sapt_ota_leg
XBP17 vdd vss dp c o2p sapt_ota_leg
XBP18 vdd vss dp c o2p sapt_ota_leg
XBP19 vdd vss dp c o2p sapt_ota_leg
XBP20 vdd vss dp c o2p sapt_ota_leg
XBP21 vdd vss dp c o2p sapt_ota_leg
XBP22 vdd vss dp c o2p sapt_ota_leg
XBP23 vdd vss dp c o2p sapt_ota_leg
XBP24 vdd vss dp c o2p sapt_ota_leg
XBN1 vdd vss dn c o2n sapt_ota_leg
XBN2 vdd vss dn c o2n sapt_ota_leg
XBN3 vdd vss dn c o2n sapt_ota_leg
XBN4 vdd vss dn c o2n sapt_ota_leg
XBN5 vdd vss dn c o2n sapt_ota_leg
XBN6 vdd vss dn c o2n sapt_ota_leg
XBN7 vdd vss dn c o2n sapt_ota_leg
XBN8 vdd vss dn c o2n sapt_ota_leg
XBN9 vdd vss dn c o2n sapt_ota_leg
XBN10 vdd vss dn c o2n sapt_ota_leg
XBN11 vdd vss dn c o2n sapt_ota_leg
XBN12 vdd vss dn c o2n sapt_ota_leg
XBN13 vdd vss dn c o2n sapt_ota_leg
XBN14 vdd vss dn c o2n sapt_ota_leg
XBN15 vdd vss dn c o2n sapt_ota_leg
XBN16 vdd vss dn c o2n sapt_ota_leg
XBN17 vdd vss dn c o2n sapt_ota_leg
XBN18 vdd vss dn c o2n sapt_ota_leg
XBN19 vdd vss dn c o2n sapt_ota_leg
XBN20 vdd vss dn c o2n sapt_ota_leg
XBN21 vdd vss dn c o2n sapt_ota_leg
XBN22 vdd vss dn c o2n sapt_ota_leg
XBN23 vdd vss dn c o2n sapt_ota_leg
XBN24 vdd vss dn c o2n sapt_ota_leg
.ends sapt_ota_13_24

.subckt sapt_ota_13_10 vdd vss inp inn ib o1p o1n o2p o2n
XC vdd vss inp inn ib dp dn c sapt_ota_core

* unit copy
XAP1 vdd vss dp c o1p sapt_ota_leg
XAP2 vdd vss dp c o1p sapt_ota_leg
XAP3 vdd vss dp c o1p sapt_ota_leg
XAP4 vdd vss dp c o1p sapt_ota_leg
XAP5 vdd vss dp c o1p sapt_ota_leg
XAP6 vdd vss dp c o1p sapt_ota_leg
XAP7 vdd vss dp c o1p sapt_ota_leg
XAP8 vdd vss dp c o1p sapt_ota_leg
XAP9 vdd vss dp c o1p sapt_ota_leg
XAP10 vdd vss dp c o1p sapt_ota_leg
XAP11 vdd vss dp c o1p sapt_ota_leg
XAP12 vdd vss dp c o1p sapt_ota_leg
XAP13 vdd vss dp c o1p sapt_ota_leg
XAN1 vdd vss dn c o1n sapt_ota_leg
XAN2 vdd vss dn c o1n sapt_ota_leg
XAN3 vdd vss dn c o1n sapt_ota_leg
XAN4 vdd vss dn c o1n sapt_ota_leg
XAN5 vdd vss dn c o1n sapt_ota_leg
XAN6 vdd vss dn c o1n sapt_ota_leg
XAN7 vdd vss dn c o1n sapt_ota_leg
XAN8 vdd vss dn c o1n sapt_ota_leg
XAN9 vdd vss dn c o1n sapt_ota_leg
XAN10 vdd vss dn c o1n sapt_ota_leg
XAN11 vdd vss dn c o1n sapt_ota_leg
XAN12 vdd vss dn c o1n sapt_ota_leg
XAN13 vdd vss dn c o1n sapt_ota_leg

* 10-finger copy
XBP1 vdd vss dp c o2p sapt_ota_leg
XBP2 vdd vss dp c o2p sapt_ota_leg
XBP3 vdd vss dp c o2p sapt_ota_leg
XBP4 vdd vss dp c o2p sapt_ota_leg
XBP5 vdd vss dp c o2p sapt_ota_leg
XBP6 vdd vss dp c o2p sapt_ota_leg
XBP7 vdd vss dp c o2p sapt_ota_leg
XBP8 vdd vss dp c o2p sapt_ota_leg
XBP9 vdd vss dp c o2p sapt_ota_leg
XBP10 vdd vss dp c o2p sapt_ota_leg
XBN1 vdd vss dn c o2n sapt_ota_leg
XBN2 vdd vss dn c o2n sapt_ota_leg
XBN3 vdd vss dn c o2n sapt_ota_leg
XBN4 vdd vss dn c o2n sapt_ota_leg
XBN5 vdd vss dn c o2n sapt_ota_leg
XBN6 vdd vss dn c o2n sapt_ota_leg
XBN7 vdd vss dn c o2n sapt_ota_leg
XBN8 vdd vss dn c o2n sapt_ota_leg
XBN9 vdd vss dn c o2n sapt_ota_leg
XBN10 vdd vss dn c o2n sapt_ota_leg
.ends sapt_ota_13_10
