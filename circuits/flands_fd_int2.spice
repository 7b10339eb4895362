* FLANDS fully differential second integrator
.subckt flands_fd_int2 inp inn vcm vrefp vrefn outp outn fbp fbn sump sumn cmfb vbcm ibias ibcm
+ p1 p1b p2 p2b p1d p1db p2d p2db d_vrefp d_vrefp_b d_vrefn d_vrefn_b rst_q rst_qb vdd vss

* amplifier; the loop shapes its noise, so it is not chopped
xota sumn sump outp outn cmfb vbcm ibias ibcm vdd vss flands_fd_ota2

* unit of 0.3 pF as in the single-ended version: Cs2 of 1.2 pF a side stays above 1 pF at the low corner

* side p: DAC half of Cs2, 2 units
xcsa1_p topp botap sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xcsa2_p topp botap sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* side p: vcm half of Cs2, 2 units
xcsb1_p topp botbp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xcsb2_p topp botbp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* side p: Ci2, 16 units from the summing node to fb
xci1_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci2_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci3_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci4_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci5_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci6_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci7_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci8_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci9_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci10_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci11_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci12_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci13_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci14_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci15_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci16_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* side p: output load of 2 units, which keeps the hold loop near 25 MHz as in the single-ended version
xcl1_p outp vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xcl2_p outp vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* side n: DAC half of Cs2, 2 units
xcsa1_n topn botan sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xcsa2_n topn botan sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* side n: vcm half of Cs2, 2 units
xcsb1_n topn botbn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xcsb2_n topn botbn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* side n: Ci2, 16 units from the summing node to fb
xci1_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci2_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci3_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci4_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci5_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci6_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci7_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci8_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci9_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci10_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci11_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci12_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci13_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci14_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci15_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xci16_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* side n: output load of 2 units, which keeps the hold loop near 25 MHz as in the single-ended version
xcl1_n outn vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xcl2_n outn vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* input switches, both halves sample y1 of their side in phi1
xsa_in_p inp botap p1d p1db vdd vss flands_tg
xsb_in_p inp botbp p1d p1db vdd vss flands_tg
xsa_in_n inn botan p1d p1db vdd vss flands_tg
xsb_in_n inn botbn p1d p1db vdd vss flands_tg

* DAC halves in phi2, side n with the references exchanged
xsa_vrefp_p vrefp botap d_vrefp d_vrefp_b vdd vss flands_tg
xsa_vrefn_p vrefn botap d_vrefn d_vrefn_b vdd vss flands_tg
xsa_vrefp_n vrefn botan d_vrefp d_vrefp_b vdd vss flands_tg
xsa_vrefn_n vrefp botan d_vrefn d_vrefn_b vdd vss flands_tg

* vcm halves in phi2
xsb_vcm_p vcm botbp p2d p2db vdd vss flands_tg
xsb_vcm_n vcm botbn p2d p2db vdd vss flands_tg

* top-plate switches
xst_vcm_p vcm topp p1 p1b vdd vss flands_tg
xst_sum_p topp sump p2 p2b vdd vss flands_tg
xst_vcm_n vcm topn p1 p1b vdd vss flands_tg
xst_sum_n topn sumn p2 p2b vdd vss flands_tg

* reset across each Ci2
xsrst_p sump fbp rst_q rst_qb vdd vss flands_tg
xsrst_n sumn fbn rst_q rst_qb vdd vss flands_tg

* common-mode feedback: Cc of 0.1 pF from each output to the trim gates
xcc_p fbp cmfb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc_n fbn cmfb sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* refresh capacitors of Cc/2: charged to vcm - vbcm in phi2, across Cc in phi1
xcr_cm_p rtopp rbotcmp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcr_cm_n rtopn rbotcmn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsc_vcm_p vcm rtopp p2 p2b vdd vss flands_tg
xsc_vbcm_p vbcm rbotcmp p2 p2b vdd vss flands_tg
xsc_out_p fbp rtopp p1 p1b vdd vss flands_tg
xsc_cmfb_p cmfb rbotcmp p1 p1b vdd vss flands_tg
xsc_vcm_n vcm rtopn p2 p2b vdd vss flands_tg
xsc_vbcm_n vbcm rbotcmn p2 p2b vdd vss flands_tg
xsc_out_n fbn rtopn p1 p1b vdd vss flands_tg
xsc_cmfb_n cmfb rbotcmn p1 p1b vdd vss flands_tg

* precharge while rst is high: Cc holds vcm - vbcm when rst falls
xsp_out_p vcm fbp rst_q rst_qb vdd vss flands_tg
xsp_out_n vcm fbn rst_q rst_qb vdd vss flands_tg
xsp_cmfb vbcm cmfb rst_q rst_qb vdd vss flands_tg
.ends flands_fd_int2
