* FLANDS fully differential OTA of the first integrator
.subckt flands_fd_ota1 inp inn outp outn cmfb vbcm ibias ibcm vdd vss
* input pair: gm/ID 19 at ss_hot gives gm 370 uS a device, half-circuit Gm 2 B gm near 810 uS with B = 9/8; L = 1 um holds each input near 0.19 pF
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=59.4 l=1 nf=12 ad=8.613 as=10.0485 pd=62.88 ps=73.36
xm2 d2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=59.4 l=1 nf=12 ad=8.613 as=10.0485 pd=62.88 ps=73.36
* pMOS diodes of 8 fingers, so that one finger is a copy; pushes of 9, B = 9/8; feeds of 4 fingers, half a side,
* to save current; VSG 1.18 V at ss_cold, L = 0.5 um puts the diode-node pole near 170 MHz at ss_hot, nearly
* four times the hold loop's crossover (chopping removes the 1/f noise that set L = 1 um)
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=23.6 l=0.5 nf=8 ad=3.422 as=4.2775 pd=25.92 ps=32.4
xm4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=23.6 l=0.5 nf=8 ad=3.422 as=4.2775 pd=25.92 ps=32.4
xm5 d5 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=11.8 l=0.5 nf=4 ad=1.711 as=2.5665 pd=12.96 ps=19.44
xm6 outp d2 vdd vdd sky130_fd_pr__pfet_01v8 w=26.55 l=0.5 nf=9 ad=4.2775 as=4.2775 pd=32.4 ps=32.4
xm11 d6 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=11.8 l=0.5 nf=4 ad=1.711 as=2.5665 pd=12.96 ps=19.44
xm12 outn d1 vdd vdd sky130_fd_pr__pfet_01v8 w=26.55 l=0.5 nf=9 ad=4.2775 as=4.2775 pd=32.4 ps=32.4
* nMOS mirrors: 4-finger diodes on the feeds, gm/ID 12 at ss_hot for a pole near 200 MHz; L = 1 um for the
* Early voltage; each output's sink is 9 fingers on the diode, B = 9/8 of the far side's current like the push,
* so that a slewing step pulls as hard as it pushes and leaves the output common mode in place; 2 trim fingers
* on cmfb, whose current halves the output common mode's static error of one finger (55 mV at ff_hot, drawn)
xm7 d5 d5 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 nf=4 ad=0.667 as=1.0005 pd=5.76 ps=8.64
xm8 outp d5 vss vss sky130_fd_pr__nfet_01v8 w=10.35 l=1 nf=9 ad=1.6675 as=1.6675 pd=14.4 ps=14.4
xm13 d6 d6 vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 nf=4 ad=0.667 as=1.0005 pd=5.76 ps=8.64
xm14 outn d6 vss vss sky130_fd_pr__nfet_01v8 w=10.35 l=1 nf=9 ad=1.6675 as=1.6675 pd=14.4 ps=14.4
xm15 outp cmfb vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=1 nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76
xm16 outn cmfb vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=1 nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76
* fixed pushes that carry the trim fingers' nominal 5 uA an output, from a diode of the same fingers on a copy
* of the bias diode's 5 uA: 1.25 uA a finger, so they take no part in the slewing current
xm29 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=11.8 l=0.5 nf=4 ad=1.711 as=2.5665 pd=12.96 ps=19.44
xm30 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4.55 l=2 nf=1 ad=1.3195 as=1.3195 pd=9.68 ps=9.68
xm31 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=11.8 l=0.5 nf=4 ad=1.711 as=2.5665 pd=12.96 ps=19.44
xm32 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=11.8 l=0.5 nf=4 ad=1.711 as=2.5665 pd=12.96 ps=19.44
* bias diode on 5 uA and an 8-finger tail for 40 uA; gm/ID 16 keeps the tail 100 mV out of triode at ss_cold
xm9 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4.55 l=2 nf=1 ad=1.3195 as=1.3195 pd=9.68 ps=9.68
xm10 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=36.4 l=2 nf=8 ad=5.278 as=6.5975 pd=38.72 ps=48.4
* replica of one trim finger on ibcm = 2.5 uA, the trim finger's nominal current, so vbcm is its gate voltage;
* M18, always on, ties vbcm to the replica and carries no DC current
xm17 ibcm ibcm vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=1 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xm18 vbcm vdd ibcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* subtraction node excess1 takes i1 - i2: one-finger copies of i1 (pMOS) and i2 (nMOS), each 1/8 of a side;
* the nMOS copy's finger is 1.5 times wider, a dead zone that keeps both nodes on their clamps at balance
xm19 excess1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.95 l=0.5 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48
xm20 excess1 d6 vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=1 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
* adaptive diode and tail device at M9's W/L and L = 0.5 um, so that a copy's current charges their gates within
* a few ns of a phase edge: 13 fingers on 2 of a copy of 1/8 give A = 0.81, so that the slewing current
* settles the drawn integrator at ss_cold (A = 0.69 left 0.107 % there), with a ceiling of 5.3 times the tail
xm21 excess1 excess1 vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.5 nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76
xm22 tail excess1 vss vss sky130_fd_pr__nfet_01v8 w=14.95 l=0.5 nf=13 ad=2.3345 as=2.3345 pd=20.16 ps=20.16
* clamp follower from vdd on M9's gate: W/L = 10 holds the losing node near 0.2 V at ss_cold, about 100 mV above
* the sink's VDSAT, and at least 150 mV below the adaptive diode's VGS at any corner
xm23 vdd ibias excess1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* subtraction node excess2 takes i2 - i1, as excess1
xm24 excess2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.95 l=0.5 nf=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48
xm25 excess2 d5 vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=1 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xm26 excess2 excess2 vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.5 nf=2 ad=0.3335 as=0.667 pd=2.88 ps=5.76
xm27 tail excess2 vss vss sky130_fd_pr__nfet_01v8 w=14.95 l=0.5 nf=13 ad=2.3345 as=2.3345 pd=20.16 ps=20.16
xm28 vdd ibias excess2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends flands_fd_ota1
