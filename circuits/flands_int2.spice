* FLANDS second integrator
.subckt flands_int2 in vcm vrefp vrefn out fb sum ibias p1 p1b p2 p2b p1d p1db p2d p2db
+ d_vrefp d_vrefp_b d_vrefn d_vrefn_b rst_q rst_qb vdd vss

* amplifier
xota vcm sum out ibias vdd vss flands_ota2

* DAC half of Cs2, 2 units
xcsa1 top bota sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xcsa2 top bota sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* vcm half of Cs2, 2 units
xcsb1 top botb sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xcsb2 top botb sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* Ci2, 16 units: top plate on the summing node, bottom plate on fb
xci1 sum fb sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci2 sum fb sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci3 sum fb sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci4 sum fb sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci5 sum fb sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci6 sum fb sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci7 sum fb sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci8 sum fb sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci9 sum fb sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci10 sum fb sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci11 sum fb sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci12 sum fb sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci13 sum fb sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci14 sum fb sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci15 sum fb sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci16 sum fb sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* output load of 2 units: without it the hold loop, closed by Ci2 alone into the comparator, crosses unity near 90 MHz with 13 deg of margin
xcl1 out vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xcl2 out vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* input switches, both halves sample y1 in phi1
xsa_in in bota p1d p1db vdd vss flands_tg
xsb_in in botb p1d p1db vdd vss flands_tg

* DAC half in phi2
xsa_vrefp vrefp bota d_vrefp d_vrefp_b vdd vss flands_tg
xsa_vrefn vrefn bota d_vrefn d_vrefn_b vdd vss flands_tg

* vcm half in phi2
xsb_vcm vcm botb p2d p2db vdd vss flands_tg

* top-plate switches
xst_vcm vcm top p1 p1b vdd vss flands_tg
xst_sum top sum p2 p2b vdd vss flands_tg

* reset across Ci2
xsrst sum fb rst_q rst_qb vdd vss flands_tg
.ends flands_int2
