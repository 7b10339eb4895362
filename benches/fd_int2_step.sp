* FLANDS fd_int2_step: fully differential second integrator, rising and falling full-reference steps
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

* y1 and bit: no change through cycle 2 (a2 y1 = b2 vref), up in cycle 3, down in cycle 4
vy1p_src y1p_s 0 pwl(0 {vcm+0.25} {t0+2.75*period} {vcm+0.25} {t0+2.75*period+2n} {vcm+0.5}
+ {t0+3.75*period} {vcm+0.5} {t0+3.75*period+2n} {vcm-0.5}
+ {t0+4.75*period} {vcm-0.5} {t0+4.75*period+2n} {vcm+0.25})
ry1p y1p_s y1p 1k
vy1n_src y1n_s 0 pwl(0 {vcm-0.25} {t0+2.75*period} {vcm-0.25} {t0+2.75*period+2n} {vcm-0.5}
+ {t0+3.75*period} {vcm-0.5} {t0+3.75*period+2n} {vcm+0.5}
+ {t0+4.75*period} {vcm+0.5} {t0+4.75*period+2n} {vcm-0.25})
ry1n y1n_s y1n 1k
vbit_src bit_s 0 pwl(0 {vdd} {t0+3*period+20n} {vdd} {t0+3*period+22n} 0
+ {t0+4*period+20n} 0 {t0+4*period+22n} {vdd})
rbit bit_s bit 50

* clocks, control and bias
xclock clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 flands_clockgen
xcontrol p1d p2d p2 bit tsel1 tsel0 rst
+ a_vin a_vin_b a_vcm a_vcm_b a_vrefp a_vrefp_b a_vrefn a_vrefn_b
+ b_vin b_vin_b b_vcm b_vcm_b b_vrefp b_vrefp_b b_vrefn b_vrefn_b
+ d_vrefp d_vrefp_b d_vrefn d_vrefn_b rst_q rst_qb dout vdd 0 flands_control
cdout dout 0 20f
xbias iref ibias1 ibcm1 ibias2 ibcm2 vdd 0 flands_fd_bias

* device under test, loaded by the comparator
xdut y1p y1n vcm vrefp vrefn y2p y2n y2p y2n sum2p sum2n cmfb2 vbcm2 ibias2 ibcm2
+ p1 p1b p2 p2b p1d p1db p2d p2db d_vrefp d_vrefp_b d_vrefn d_vrefn_b rst_q rst_qb vdd 0 flands_fd_int2
xcmp y2p y2n p1 q qb vdd 0 flands_comparator

.control
save v(p2) v(y2p) v(y2n)
tran 1n 6.35u
wrdata step.txt v(p2) v(y2p) v(y2n)
.endc
.end
