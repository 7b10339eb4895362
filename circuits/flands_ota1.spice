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
.ends flands_ota1
