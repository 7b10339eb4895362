* FLANDS OTA of the first integrator
.subckt flands_ota1 inp inn out ibias vdd vss
* input pair: gm/ID 19 at ss_hot gives Gm 362 uS (tau 10.6 ns); L = 1 um holds the input near 0.19 pF
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=59.4 l=1 nf=12 ad=8.613 as=10.0485 pd=62.88 ps=73.36
xm2 d2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=59.4 l=1 nf=12 ad=8.613 as=10.0485 pd=62.88 ps=73.36
* pMOS mirrors, B = 1: VSG 1.18 V at ss_cold; L = 1 um trades their 1/f noise against the mirror poles
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=70.7 l=1 nf=14 ad=10.2515 as=11.716 pd=74.76 ps=85.44
xm4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=70.7 l=1 nf=14 ad=10.2515 as=11.716 pd=74.76 ps=85.44
xm5 d5 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=70.7 l=1 nf=14 ad=10.2515 as=11.716 pd=74.76 ps=85.44
xm6 out d2 vdd vdd sky130_fd_pr__pfet_01v8 w=70.7 l=1 nf=14 ad=10.2515 as=11.716 pd=74.76 ps=85.44
* output nMOS mirror: lvt for its low 1/f noise, L = 3 um for its Early voltage, gm/ID 8 for its pole
xm7 d5 d5 vss vss sky130_fd_pr__nfet_01v8_lvt w=11.3 l=3 nf=2 ad=1.6385 as=3.277 pd=11.88 ps=23.76
xm8 out d5 vss vss sky130_fd_pr__nfet_01v8_lvt w=11.3 l=3 nf=2 ad=1.6385 as=3.277 pd=11.88 ps=23.76
* bias diode on 5 uA and an 8-finger tail for 40 uA; gm/ID 16 keeps the tail 100 mV out of triode at ss_cold,
* L = 2 um holds the tail within 6% of 40 uA at its low VDS
xm9 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4.55 l=2 nf=1 ad=1.3195 as=1.3195 pd=9.68 ps=9.68
xm10 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=36.4 l=2 nf=8 ad=5.278 as=6.5975 pd=38.72 ps=48.4
* adaptive tail: copies of a fourteenth of each pair current, one finger of M3 or M4; excess1 takes i1 - 1.5 i2 and
* excess2 takes i2 - 1.5 i1, a dead zone that keeps both nodes on their clamps at balance, so the tail grows only
* while a step slews; falling steps that end 0.44 to 0.48 V below vcm settled to 0.097 % at ss_cold without it
xm11 d6 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.05 l=1 nf=1 ad=1.4645 as=1.4645 pd=10.68 ps=10.68
xm33 d7 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.05 l=1 nf=1 ad=1.4645 as=1.4645 pd=10.68 ps=10.68
xm19 excess1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.05 l=1 nf=1 ad=1.4645 as=1.4645 pd=10.68 ps=10.68
xm24 excess2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.05 l=1 nf=1 ad=1.4645 as=1.4645 pd=10.68 ps=10.68
* nMOS copies: diodes of two 0.5 um fingers at L = 1 um, whose low VDSAT fits under the clamped nodes; three fingers
* on the diode's two give the dead zone of 1.5
xm13 d6 d6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xm34 d7 d7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
xm20 excess1 d6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=3 ad=0.29 as=0.29 pd=3.16 ps=3.16
xm25 excess2 d7 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=3 ad=0.29 as=0.29 pd=3.16 ps=3.16
* adaptive diodes and tail devices at M9's W/L and L = 0.5 um, so that a copy's current charges their gates within a
* few ns of a phase edge: 11 fingers on the diode's one give A = 11/14 = 0.79, a ceiling of 4.7 times the tail
xm21 excess1 excess1 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.5 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xm22 tail excess1 vss vss sky130_fd_pr__nfet_01v8 w=12.65 l=0.5 nf=11 ad=2.001 as=2.001 pd=17.28 ps=17.28
xm26 excess2 excess2 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.5 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xm27 tail excess2 vss vss sky130_fd_pr__nfet_01v8 w=12.65 l=0.5 nf=11 ad=2.001 as=2.001 pd=17.28 ps=17.28
* clamp followers from vdd on M9's gate: W/L = 10 holds the losing node at 0.21 to 0.27 V over the corners, above
* the copies' VDSAT and below the adaptive diode's VGS
xm23 vdd ibias excess1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm28 vdd ibias excess2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends flands_ota1
