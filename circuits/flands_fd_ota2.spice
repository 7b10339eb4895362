* FLANDS fully differential OTA of the second integrator
.subckt flands_fd_ota2 inp inn outp outn cmfb vbcm ibias ibcm vdd vss
* input pair: gm/ID 20 at ss_hot gives gm 49 uS a device, half-circuit Gm 2 B gm near 190 uS
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=11.5 l=1 nf=2 ad=1.6675 as=3.335 pd=12.08 ps=24.16
xm2 d2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=11.5 l=1 nf=2 ad=1.6675 as=3.335 pd=12.08 ps=24.16
* pMOS diodes of 4 fingers, so that one finger is a copy; pushes of 8 fingers for B = 2 and feeds of 2 fingers,
* half a side, to keep the diode node light; VSG 1.2 V at ss_cold, L = 0.5 um for a pole near 130 MHz at ss_hot,
* three times the hold loop's crossover
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.5 nf=4 ad=0.319 as=0.4785 pd=3.36 ps=5.04
xm4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.5 nf=4 ad=0.319 as=0.4785 pd=3.36 ps=5.04
xm5 d5 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.5 nf=2 ad=0.1595 as=0.319 pd=1.68 ps=3.36
xm6 outp d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.5 nf=8 ad=0.638 as=0.7975 pd=6.72 ps=8.4
xm11 d6 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.5 nf=2 ad=0.1595 as=0.319 pd=1.68 ps=3.36
xm12 outn d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.5 nf=8 ad=0.638 as=0.7975 pd=6.72 ps=8.4
* nMOS mirrors: 2-finger diodes on the feeds, 0.45 um fingers, L = 0.5 um for a pole near 190 MHz;
* each output's sink is 6 fingers on the diode and 2 trim fingers on cmfb, a quarter, so that the common-mode
* feedback keeps its hold on the outputs in every mismatch sample
xm7 d5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 nf=2 ad=0.1305 as=0.261 pd=1.48 ps=2.96
xm8 outp d5 vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.5 nf=6 ad=0.3915 as=0.522 pd=4.44 ps=5.92
xm13 d6 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 nf=2 ad=0.1305 as=0.261 pd=1.48 ps=2.96
xm14 outn d6 vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.5 nf=6 ad=0.3915 as=0.522 pd=4.44 ps=5.92
xm15 outp cmfb vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 nf=2 ad=0.1305 as=0.261 pd=1.48 ps=2.96
xm16 outn cmfb vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 nf=2 ad=0.1305 as=0.261 pd=1.48 ps=2.96
* bias diode on 2.5 uA and a 2-finger tail for 5 uA; gm/ID 16 keeps the tail out of triode at ss_cold
xm9 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xm10 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=1 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
* replica of the two-finger trim device on ibcm = 1.25 uA, its nominal current, so vbcm is its gate voltage;
* M18, always on, ties vbcm to the replica and carries no DC current
xm17 ibcm ibcm vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 nf=2 ad=0.1305 as=0.261 pd=1.48 ps=2.96
xm18 vbcm vdd ibcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* subtraction node excess1 takes i1 - i2: one-finger copies of i1 (pMOS) and i2 (nMOS), each 1/4 of a side;
* the nMOS copy's finger is 1.5 times wider, a dead zone that keeps both nodes on their clamps at balance
xm19 excess1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.5 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xm20 excess1 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
* adaptive diode and tail device at M9's W/L and L = 0.5 um, so that a copy's current charges their gates within
* a few ns of a phase edge: 11 fingers on 4 of a copy of 1/4 give A = 0.69, so that
* the pull-down, 6/8 of the mirror while the trim fingers hold their quiescent current, still slews int2 well inside its phase
xm21 excess1 excess1 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=4 ad=0.406 as=0.609 pd=3.96 ps=5.94
xm22 tail excess1 vss vss sky130_fd_pr__nfet_01v8 w=7.7 l=0.5 nf=11 ad=1.218 as=1.218 pd=11.88 ps=11.88
* clamp follower from vdd on M9's gate: W/L = 2 holds the losing node near 0.2 V at ss_cold, about 120 mV above
* the sink's VDSAT, and at least 100 mV below the adaptive diode's VGS at any corner
xm23 vdd ibias excess1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* subtraction node excess2 takes i2 - i1, as excess1
xm24 excess2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.5 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xm25 excess2 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xm26 excess2 excess2 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=4 ad=0.406 as=0.609 pd=3.96 ps=5.94
xm27 tail excess2 vss vss sky130_fd_pr__nfet_01v8 w=7.7 l=0.5 nf=11 ad=1.218 as=1.218 pd=11.88 ps=11.88
xm28 vdd ibias excess2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire loads
ctail tail vss 3f
cd1 d1 vss 4f
cd2 d2 vss 4f
cd5 d5 vss 3f
cd6 d6 vss 3f
cexcess1 excess1 vss 2f
cexcess2 excess2 vss 2f
.ends flands_fd_ota2
