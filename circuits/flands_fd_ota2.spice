* FLANDS fully differential OTA of the second integrator
.subckt flands_fd_ota2 inp inn outp outn cmfb vbcm ibias ibcm vdd vss
* input pair: gm/ID 20 at ss_hot on 5 uA a side gives gm 97 uS a device, half-circuit Gm 2 B gm near 190 uS;
* 23 um by 1 um keeps the pair's share of the offset near 1.6 mV
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=23 l=1 nf=5 ad=4.002 as=4.002 pd=29.34 ps=29.34
xm2 d2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=23 l=1 nf=5 ad=4.002 as=4.002 pd=29.34 ps=29.34
* pMOS diodes of 4 fingers, so that one finger is a copy; pushes of 4 fingers for B = 1 and feeds of 2 fingers,
* half a side; VSG 1.2 V at ss_cold; L = 1 um for the offset row, which puts the diode-node pole near 58 MHz at tt,
* twice the hold loop's 30 MHz crossover in fd_int2_ac
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=12.4 l=1 nf=4 ad=1.798 as=2.697 pd=13.56 ps=20.34
xm4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=12.4 l=1 nf=4 ad=1.798 as=2.697 pd=13.56 ps=20.34
xm5 d5 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=1 nf=2 ad=0.899 as=1.798 pd=6.78 ps=13.56
xm6 outp d2 vdd vdd sky130_fd_pr__pfet_01v8 w=12.4 l=1 nf=4 ad=1.798 as=2.697 pd=13.56 ps=20.34
xm11 d6 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=1 nf=2 ad=0.899 as=1.798 pd=6.78 ps=13.56
xm12 outn d1 vdd vdd sky130_fd_pr__pfet_01v8 w=12.4 l=1 nf=4 ad=1.798 as=2.697 pd=13.56 ps=20.34
* nMOS mirrors: 2-finger diodes on the feeds, 0.8 um fingers at gm/ID 12 at ss_hot; L = 1.5 um, whose area and
* stronger inversion cut the kit's mismatch of narrow nfet_01v8 fingers, for a pole near 100 MHz that only the
* mirrored part of the signal sees; each output's sink is 3 fingers on the diode and 1 trim finger on cmfb,
* a quarter, so that the common-mode feedback keeps its hold on the outputs in every mismatch sample
xm7 d5 d5 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1.5 nf=2 ad=0.232 as=0.464 pd=2.18 ps=4.36
xm8 outp d5 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1.5 nf=3 ad=0.464 as=0.464 pd=4.36 ps=4.36
xm13 d6 d6 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1.5 nf=2 ad=0.232 as=0.464 pd=2.18 ps=4.36
xm14 outn d6 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1.5 nf=3 ad=0.464 as=0.464 pd=4.36 ps=4.36
xm15 outp cmfb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1.5 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm16 outn cmfb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1.5 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
* bias diode on 2.5 uA and a 4-finger tail for 10 uA; gm/ID 16 keeps the tail out of triode at ss_cold
xm9 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xm10 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=1 nf=4 ad=0.812 as=1.218 pd=6.76 ps=10.14
* replica of the one-finger trim device on ibcm = 1.25 uA, its nominal current, so vbcm is its gate voltage;
* M18, always on, ties vbcm to the replica and carries no DC current
xm17 ibcm ibcm vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1.5 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xm18 vbcm vdd ibcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* subtraction node excess1 takes i1 - i2: one-finger copies of i1 (pMOS) and i2 (nMOS), each 1/4 of a side;
* the nMOS copy's finger is 1.5 times wider, a dead zone that keeps both nodes on their clamps at balance
xm19 excess1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.1 l=1 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78
xm20 excess1 d6 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* adaptive diode and tail device at M9's W/L and L = 0.5 um, so that a copy's current charges their gates within
* a few ns of a phase edge: 11 fingers on 4 of a copy of 1/4 give A = 0.69, so that
* the pull-down, 3/4 of the mirror while the trim finger holds its quiescent current, still slews int2 well inside its phase
xm21 excess1 excess1 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=4 ad=0.406 as=0.609 pd=3.96 ps=5.94
xm22 tail excess1 vss vss sky130_fd_pr__nfet_01v8 w=7.7 l=0.5 nf=11 ad=1.218 as=1.218 pd=11.88 ps=11.88
* clamp follower from vdd on M9's gate: W/L = 4 holds the losing node near 0.2 V at ss_cold, over 90 mV above
* the longer nMOS copy's VDSAT, and at least 100 mV below the adaptive diode's VGS at any corner
xm23 vdd ibias excess1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* subtraction node excess2 takes i2 - i1, as excess1
xm24 excess2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.1 l=1 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78
xm25 excess2 d5 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm26 excess2 excess2 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=4 ad=0.406 as=0.609 pd=3.96 ps=5.94
xm27 tail excess2 vss vss sky130_fd_pr__nfet_01v8 w=7.7 l=0.5 nf=11 ad=1.218 as=1.218 pd=11.88 ps=11.88
xm28 vdd ibias excess2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends flands_fd_ota2
