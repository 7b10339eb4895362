* FLANDS modulator top level
.subckt flands_modulator vin vcm vrefp vrefn iref clk rst tsel1 tsel0 dout vdd vss

* clocks, bias and switch control
xclock clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss flands_clockgen
xbias iref ibias1 ibias2 vdd vss flands_bias
xcontrol p1d p2d p2 q tsel1 tsel0 rst
+ a_vin a_vin_b a_vcm a_vcm_b a_vrefp a_vrefp_b a_vrefn a_vrefn_b
+ b_vin b_vin_b b_vcm b_vcm_b b_vrefp b_vrefp_b b_vrefn b_vrefn_b
+ d_vrefp d_vrefp_b d_vrefn d_vrefn_b rst_q rst_qb dout vdd vss flands_control

* integrators, each with fb tied to out and sum left open; y2 drives int1's resonator
xint1 vin vcm vrefp vrefn y2 y1 y1 sum1 ibias1 p1 p1b p2 p2b p1d p1db p2d p2db
+ a_vin a_vin_b a_vcm a_vcm_b a_vrefp a_vrefp_b a_vrefn a_vrefn_b
+ b_vin b_vin_b b_vcm b_vcm_b b_vrefp b_vrefp_b b_vrefn b_vrefn_b rst_q rst_qb vdd vss flands_int1
xint2 y1 vcm vrefp vrefn y2 y2 sum2 ibias2 p1 p1b p2 p2b p1d p1db p2d p2db
+ d_vrefp d_vrefp_b d_vrefn d_vrefn_b rst_q rst_qb vdd vss flands_int2

* quantizer, strobed by p1
xcomparator y2 vcm p1 q qb vdd vss flands_comparator
.ends flands_modulator
