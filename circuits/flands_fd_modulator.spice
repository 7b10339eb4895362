* FLANDS fully differential modulator top level
.subckt flands_fd_modulator vinp vinn vcm vrefp vrefn iref clk rst tsel1 tsel0 dout vdd vss

* clocks, chopper clock, bias and switch control
xclock clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss flands_clockgen
xchop p2 ch1 ch1b ch2 ch2b vdd vss flands_fd_chop
xbias iref ibias1 ibcm1 ibias2 ibcm2 vdd vss flands_fd_bias
xcontrol p1d p2d p2 q tsel1 tsel0 rst
+ a_vin a_vin_b a_vcm a_vcm_b a_vrefp a_vrefp_b a_vrefn a_vrefn_b
+ b_vin b_vin_b b_vcm b_vcm_b b_vrefp b_vrefp_b b_vrefn b_vrefn_b
+ d_vrefp d_vrefp_b d_vrefn d_vrefn_b rst_q rst_qb dout vdd vss flands_control

* integrators, each with fb tied to out and its summing nodes and common-mode nodes left open; y2 drives int1's resonators
xint1 vinp vinn vcm vrefp vrefn y2p y2n y1p y1n y1p y1n sum1p sum1n cmfb1 vbcm1 ibias1 ibcm1
+ p1 p1b p2 p2b p1d p1db p2d p2db
+ a_vin a_vin_b a_vcm a_vcm_b a_vrefp a_vrefp_b a_vrefn a_vrefn_b
+ b_vin b_vin_b b_vcm b_vcm_b b_vrefp b_vrefp_b b_vrefn b_vrefn_b
+ ch1 ch1b ch2 ch2b rst_q rst_qb vdd vss flands_fd_int1
xint2 y1p y1n vcm vrefp vrefn y2p y2n y2p y2n sum2p sum2n cmfb2 vbcm2 ibias2 ibcm2
+ p1 p1b p2 p2b p1d p1db p2d p2db d_vrefp d_vrefp_b d_vrefn d_vrefn_b rst_q rst_qb vdd vss flands_fd_int2

* quantizer on the differential output, strobed by p1
xcomparator y2p y2n p1 q qb vdd vss flands_comparator
.ends flands_fd_modulator
