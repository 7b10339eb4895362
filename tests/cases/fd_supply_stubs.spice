* Stand-ins with known supply currents for the fully differential supply deck
.param vdd=1.8

* 110, 20, 1.4, 0.25, 1.6 and 0.5 uA from vdd to vss, and 10 kohm as each M9 and replica diode
.subckt flands_fd_int1 vinp vinn vcm vrefp vrefn resp resn outp outn fbp fbn sump sumn cmfb vbcm ibias ibcm
+ p1 p1b p2 p2b p1d p1db p2d p2db
+ a_vin a_vin_b a_vcm a_vcm_b a_vrefp a_vrefp_b a_vrefn a_vrefn_b
+ b_vin b_vin_b b_vcm b_vcm_b b_vrefp b_vrefp_b b_vrefn b_vrefn_b
+ ch1 ch1b ch2 ch2b rst_q rst_qb vdd vss
rload vdd vss 16.363636k
rm9 ibias vss 10k
rm17 ibcm vss 10k
.ends flands_fd_int1

.subckt flands_fd_int2 inp inn vcm vrefp vrefn outp outn fbp fbn sump sumn cmfb vbcm ibias ibcm
+ p1 p1b p2 p2b p1d p1db p2d p2db d_vrefp d_vrefp_b d_vrefn d_vrefn_b rst_q rst_qb vdd vss
rload vdd vss 90k
rm9 ibias vss 10k
rm17 ibcm vss 10k
.ends flands_fd_int2

* square-law pFET without channel-length modulation for the project's bias mirror
.model pstub pmos level=1 vto=-0.5 kp=50u lambda=0
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8 d g s b pstub w={w*1e-6} l={l*1e-6}
.ends sky130_fd_pr__pfet_01v8

.subckt flands_fd_chop p2 ch1 ch1b ch2 ch2b vdd vss
rload vdd vss 1.285714meg
.ends flands_fd_chop

.subckt flands_comparator inp inn clk q qb vdd vss
rload vdd vss 7.2meg
.ends flands_comparator

.subckt flands_clockgen clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
rload vdd vss 1.125meg
.ends flands_clockgen

* dout high in every other counted cycle
.subckt flands_control p1d p2d p2 q tsel1 tsel0 rst
+ a_vin a_vin_b a_vcm a_vcm_b a_vrefp a_vrefp_b a_vrefn a_vrefn_b
+ b_vin b_vin_b b_vcm b_vcm_b b_vrefp b_vrefp_b b_vrefn b_vrefn_b
+ d_vrefp d_vrefp_b d_vrefn d_vrefn_b rst_q rst_qb dout vdd vss
rload vdd vss 3.6meg
vpattern pattern vss pulse(0 {vdd} {10u+4.5*976.5625n+100n} 1n 1n {976.5625n} {2*976.5625n})
rdout pattern dout 1k
.ends flands_control
