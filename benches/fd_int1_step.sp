* FLANDS fd_int1_step: fully differential first integrator, full-reference steps across the output range
.param vcm={vdd/2}
.param period={1/1.024meg}
.param t0={period/2}

* supplies and references through their source impedances
vdd vdd 0 {vdd}
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 200
vrefp_src vrefp_s 0 {vcm+0.5}
rrefp vrefp_s vrefp 200
vrefn_src vrefn_s 0 {vcm-0.5}
rrefn vrefn_s vrefn 200
iref iref 0 10u
rref iref 0 10meg

* clock from phi2, reset for three cycles
vclk clk_s 0 pulse(0 {vdd} {t0} 2n 2n {period/2-2n} {period})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 {vdd} {t0+2*period+period/4} {vdd} {t0+2*period+period/4+2n} 0)
rrst rst_s rst 50
rtsel1 tsel1 0 50
rtsel0 tsel0 0 50

* input and bit: no change through cycle 2, up in cycle 3, down in cycle 4
* From cycle 6 on, each cycle's input moves 40 ns into the phi2 before its sample, ahead of the settling sample,
* so that its coupling into the summing nodes settles with the step. y1p - y1n after each cycle, with full-reference
* steps marked: 5 hold 0, 6 +0.3, 7 +0.8 full, 8 +0.3 full, 9 +0.2, 10 +0.7 full, 11 +0.3, 12 +0.8 full,
* 13 +0.3 full, 14 +0.2, 15 +0.7 full, 16 +0.2 full, 17 -0.2, 18 -0.7 full, 19 -0.3, 20 -0.8 full, 21 -0.3 full,
* 22 -0.2, 23 -0.7 full, 24 -0.3, 25 -0.8 full. Steps into +-0.7 V (0.35 V a side) and +-0.8 V (the peak at 0.9 of
* full scale) come in odd and even cycles, the chopper's two states.
vinp_src vinp_s 0 pwl(0 {vcm+0.5} {t0+3.75*period} {vcm+0.5} {t0+3.75*period+2n} {vcm-0.5}
+ {t0+4.75*period} {vcm-0.5} {t0+4.75*period+2n} {vcm+0.5}
+ {t0+5.5*period+40n} {vcm+0.5} {t0+5.5*period+42n} {vcm+0.1}
+ {t0+6.5*period+40n} {vcm+0.1} {t0+6.5*period+42n} {vcm+0.5}
+ {t0+7.5*period+40n} {vcm+0.5} {t0+7.5*period+42n} {vcm-0.5}
+ {t0+8.5*period+40n} {vcm-0.5} {t0+8.5*period+42n} {vcm+0.3}
+ {t0+9.5*period+40n} {vcm+0.3} {t0+9.5*period+42n} {vcm+0.5}
+ {t0+10.5*period+40n} {vcm+0.5} {t0+10.5*period+42n} {vcm-0.3}
+ {t0+11.5*period+40n} {vcm-0.3} {t0+11.5*period+42n} {vcm+0.5}
+ {t0+12.5*period+40n} {vcm+0.5} {t0+12.5*period+42n} {vcm-0.5}
+ {t0+13.5*period+40n} {vcm-0.5} {t0+13.5*period+42n} {vcm+0.3}
+ {t0+14.5*period+40n} {vcm+0.3} {t0+14.5*period+42n} {vcm+0.5}
+ {t0+15.5*period+40n} {vcm+0.5} {t0+15.5*period+42n} {vcm-0.5}
+ {t0+16.5*period+40n} {vcm-0.5} {t0+16.5*period+42n} {vcm-0.3}
+ {t0+17.5*period+40n} {vcm-0.3} {t0+17.5*period+42n} {vcm-0.5}
+ {t0+18.5*period+40n} {vcm-0.5} {t0+18.5*period+42n} {vcm+0.3}
+ {t0+19.5*period+40n} {vcm+0.3} {t0+19.5*period+42n} {vcm-0.5}
+ {t0+20.5*period+40n} {vcm-0.5} {t0+20.5*period+42n} {vcm+0.5}
+ {t0+21.5*period+40n} {vcm+0.5} {t0+21.5*period+42n} {vcm-0.3}
+ {t0+22.5*period+40n} {vcm-0.3} {t0+22.5*period+42n} {vcm-0.5}
+ {t0+23.5*period+40n} {vcm-0.5} {t0+23.5*period+42n} {vcm+0.3}
+ {t0+24.5*period+40n} {vcm+0.3} {t0+24.5*period+42n} {vcm-0.5})
rinp vinp_s vinp 1k
vinn_src vinn_s 0 pwl(0 {vcm-0.5} {t0+3.75*period} {vcm-0.5} {t0+3.75*period+2n} {vcm+0.5}
+ {t0+4.75*period} {vcm+0.5} {t0+4.75*period+2n} {vcm-0.5}
+ {t0+5.5*period+40n} {vcm-0.5} {t0+5.5*period+42n} {vcm-0.1}
+ {t0+6.5*period+40n} {vcm-0.1} {t0+6.5*period+42n} {vcm-0.5}
+ {t0+7.5*period+40n} {vcm-0.5} {t0+7.5*period+42n} {vcm+0.5}
+ {t0+8.5*period+40n} {vcm+0.5} {t0+8.5*period+42n} {vcm-0.3}
+ {t0+9.5*period+40n} {vcm-0.3} {t0+9.5*period+42n} {vcm-0.5}
+ {t0+10.5*period+40n} {vcm-0.5} {t0+10.5*period+42n} {vcm+0.3}
+ {t0+11.5*period+40n} {vcm+0.3} {t0+11.5*period+42n} {vcm-0.5}
+ {t0+12.5*period+40n} {vcm-0.5} {t0+12.5*period+42n} {vcm+0.5}
+ {t0+13.5*period+40n} {vcm+0.5} {t0+13.5*period+42n} {vcm-0.3}
+ {t0+14.5*period+40n} {vcm-0.3} {t0+14.5*period+42n} {vcm-0.5}
+ {t0+15.5*period+40n} {vcm-0.5} {t0+15.5*period+42n} {vcm+0.5}
+ {t0+16.5*period+40n} {vcm+0.5} {t0+16.5*period+42n} {vcm+0.3}
+ {t0+17.5*period+40n} {vcm+0.3} {t0+17.5*period+42n} {vcm+0.5}
+ {t0+18.5*period+40n} {vcm+0.5} {t0+18.5*period+42n} {vcm-0.3}
+ {t0+19.5*period+40n} {vcm-0.3} {t0+19.5*period+42n} {vcm+0.5}
+ {t0+20.5*period+40n} {vcm+0.5} {t0+20.5*period+42n} {vcm-0.5}
+ {t0+21.5*period+40n} {vcm-0.5} {t0+21.5*period+42n} {vcm+0.3}
+ {t0+22.5*period+40n} {vcm+0.3} {t0+22.5*period+42n} {vcm+0.5}
+ {t0+23.5*period+40n} {vcm+0.5} {t0+23.5*period+42n} {vcm-0.3}
+ {t0+24.5*period+40n} {vcm-0.3} {t0+24.5*period+42n} {vcm+0.5})
rinn vinn_s vinn 1k
vbit_src bit_s 0 pwl(0 {vdd} {t0+3*period+20n} {vdd} {t0+3*period+22n} 0
+ {t0+4*period+20n} 0 {t0+4*period+22n} {vdd}
+ {t0+6*period+20n} {vdd} {t0+6*period+22n} 0
+ {t0+8*period+20n} 0 {t0+8*period+22n} {vdd}
+ {t0+10*period+20n} {vdd} {t0+10*period+22n} 0
+ {t0+11*period+20n} 0 {t0+11*period+22n} {vdd}
+ {t0+12*period+20n} {vdd} {t0+12*period+22n} 0
+ {t0+13*period+20n} 0 {t0+13*period+22n} {vdd}
+ {t0+15*period+20n} {vdd} {t0+15*period+22n} 0
+ {t0+16*period+20n} 0 {t0+16*period+22n} {vdd}
+ {t0+19*period+20n} {vdd} {t0+19*period+22n} 0
+ {t0+20*period+20n} 0 {t0+20*period+22n} {vdd}
+ {t0+21*period+20n} {vdd} {t0+21*period+22n} 0
+ {t0+23*period+20n} 0 {t0+23*period+22n} {vdd}
+ {t0+24*period+20n} {vdd} {t0+24*period+22n} 0
+ {t0+25*period+20n} 0 {t0+25*period+22n} {vdd})
rbit bit_s bit 50

* clocks, chopper clock, control and bias
xclock clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 flands_clockgen
xchop p2 ch1 ch1b ch2 ch2b vdd 0 flands_fd_chop
xcontrol p1d p2d p2 bit tsel1 tsel0 rst
+ a_vin a_vin_b a_vcm a_vcm_b a_vrefp a_vrefp_b a_vrefn a_vrefn_b
+ b_vin b_vin_b b_vcm b_vcm_b b_vrefp b_vrefp_b b_vrefn b_vrefn_b
+ d_vrefp d_vrefp_b d_vrefn d_vrefn_b rst_q rst_qb dout vdd 0 flands_control
cdout dout 0 20f
xbias iref ibias1 ibcm1 ibias2 ibcm2 vdd 0 flands_fd_bias

* device under test, loaded by int2 and the comparator
xdut vinp vinn vcm vrefp vrefn y2p y2n y1p y1n y1p y1n sum1p sum1n cmfb1 vbcm1 ibias1 ibcm1
+ p1 p1b p2 p2b p1d p1db p2d p2db
+ a_vin a_vin_b a_vcm a_vcm_b a_vrefp a_vrefp_b a_vrefn a_vrefn_b
+ b_vin b_vin_b b_vcm b_vcm_b b_vrefp b_vrefp_b b_vrefn b_vrefn_b
+ ch1 ch1b ch2 ch2b rst_q rst_qb vdd 0 flands_fd_int1
xload y1p y1n vcm vrefp vrefn y2p y2n y2p y2n sum2p sum2n cmfb2 vbcm2 ibias2 ibcm2
+ p1 p1b p2 p2b p1d p1db p2d p2db d_vrefp d_vrefp_b d_vrefn d_vrefn_b rst_q rst_qb vdd 0 flands_fd_int2
xcmp y2p y2n p1 q qb vdd 0 flands_comparator

.control
save v(p2) v(y1p) v(y1n)
* a 5 ns step limit: by default ngspice holds each step to the 1 ns print step, which doubles the timepoints and
* moves the settling figures by under 0.001 %
tran 1n 26.0u 0 5n
wrdata step.txt v(p2) v(y1p) v(y1n)
.endc
.end
