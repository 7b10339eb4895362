* FLANDS OTA of the second integrator
.subckt flands_ota2 inp inn out ibias vdd vss
* input pair: gm/ID 16 at ss_hot gives Gm 153 uS (tau 13.9 ns); L = 2 um for its share of the offset
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=11.5 l=2 nf=2 ad=1.6675 as=3.335 pd=12.08 ps=24.16
xm2 d2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=11.5 l=2 nf=2 ad=1.6675 as=3.335 pd=12.08 ps=24.16
* pMOS mirrors, B = 2 by fingers: VSG 1.2 V at ss_cold; L = 0.75 um is the shortest with 40 dB of gain
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.75 nf=2 ad=1.218 as=2.436 pd=8.98 ps=17.96
xm4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.75 nf=2 ad=1.218 as=2.436 pd=8.98 ps=17.96
xm5 d5 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.75 nf=4 ad=2.436 as=3.654 pd=17.96 ps=26.94
xm6 out d2 vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.75 nf=4 ad=2.436 as=3.654 pd=17.96 ps=26.94
* output nMOS mirror: L = 2 um for its Early voltage, gm/ID 12 at 10 uA
xm7 d5 d5 vss vss sky130_fd_pr__nfet_01v8 w=8.3 l=2 nf=2 ad=1.2035 as=2.407 pd=8.88 ps=17.76
xm8 out d5 vss vss sky130_fd_pr__nfet_01v8 w=8.3 l=2 nf=2 ad=1.2035 as=2.407 pd=8.88 ps=17.76
* bias diode on 2.5 uA and a 4-finger tail for 10 uA; gm/ID 16 keeps the tail 90 mV out of triode at ss_cold
xm9 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xm10 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=1 nf=4 ad=0.812 as=1.218 pd=6.76 ps=10.14
.ends flands_ota2
