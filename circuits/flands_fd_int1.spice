* FLANDS fully differential first integrator
.subckt flands_fd_int1 vinp vinn vcm vrefp vrefn resp resn outp outn fbp fbn sump sumn cmfb vbcm ibias ibcm
+ p1 p1b p2 p2b p1d p1db p2d p2db
+ a_vin a_vin_b a_vcm a_vcm_b a_vrefp a_vrefp_b a_vrefn a_vrefn_b
+ b_vin b_vin_b b_vcm b_vcm_b b_vrefp b_vrefp_b b_vrefn b_vrefn_b
+ ch1 ch1b ch2 ch2b rst_q rst_qb vdd vss

* amplifier, chopped at fs/2
xota inp_ota inn_ota outp_ota outn_ota cmfb vbcm ibias ibcm vdd vss flands_fd_ota1

* input chopper: sump on the inverting input in ch1, on the non-inverting one in ch2
xci_pp sump inn_ota ch1 ch1b vdd vss flands_fd_switch
xci_nn sumn inp_ota ch1 ch1b vdd vss flands_fd_switch
xci_pn sump inp_ota ch2 ch2b vdd vss flands_fd_switch
xci_np sumn inn_ota ch2 ch2b vdd vss flands_fd_switch

* output chopper: crossed in ch2, so each side keeps its sign
xco_pp outp_ota outp ch1 ch1b vdd vss flands_fd_switch
xco_nn outn_ota outn ch1 ch1b vdd vss flands_fd_switch
xco_pn outp_ota outn ch2 ch2b vdd vss flands_fd_switch
xco_np outn_ota outp ch2 ch2b vdd vss flands_fd_switch

* unit of 0.76 pF, twice the single-ended unit: kT/C and ota1's sampled thermal noise fall with the load on each side

* side p: group A of Cs1, 5 units
xcsa1_p topp botap sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xcsa2_p topp botap sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xcsa3_p topp botap sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xcsa4_p topp botap sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xcsa5_p topp botap sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35

* side p: group B of Cs1, 3 units
xcsb1_p topp botbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xcsb2_p topp botbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xcsb3_p topp botbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35

* side p: Ci1, 32 units from the summing node to fb
xci1_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci2_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci3_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci4_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci5_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci6_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci7_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci8_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci9_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci10_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci11_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci12_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci13_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci14_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci15_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci16_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci17_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci18_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci19_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci20_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci21_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci22_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci23_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci24_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci25_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci26_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci27_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci28_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci29_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci30_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci31_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci32_p sump fbp sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35

* side n: group A of Cs1, 5 units
xcsa1_n topn botan sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xcsa2_n topn botan sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xcsa3_n topn botan sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xcsa4_n topn botan sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xcsa5_n topn botan sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35

* side n: group B of Cs1, 3 units
xcsb1_n topn botbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xcsb2_n topn botbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xcsb3_n topn botbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35

* side n: Ci1, 32 units from the summing node to fb
xci1_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci2_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci3_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci4_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci5_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci6_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci7_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci8_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci9_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci10_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci11_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci12_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci13_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci14_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci15_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci16_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci17_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci18_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci19_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci20_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci21_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci22_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci23_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci24_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci25_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci26_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci27_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci28_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci29_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci30_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci31_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35
xci32_n sumn fbn sky130_fd_pr__cap_mim_m3_1 w=19.35 l=19.35

* resonator on each side: Cr = g Ci1 with g = 8.1e-4 is 19.7 fF; the kit's whole MIM model gives 18.2 fF at 2.87 um
* and the drawn coupling from rbot to top the rest (g = 8.8e-4 on the extraction at ss_hot)
xcr_p topp rbotp sky130_fd_pr__cap_mim_m3_1 w=2.87 l=2.87
xcr_n topn rbotn sky130_fd_pr__cap_mim_m3_1 w=2.87 l=2.87

* resonator bottom plates: vcm in phi1, y2 of the same side in phi2
xsr_vcm_p vcm rbotp p1d p1db vdd vss flands_tg
xsr_res_p resp rbotp p2d p2db vdd vss flands_tg
xsr_vcm_n vcm rbotn p1d p1db vdd vss flands_tg
xsr_res_n resn rbotn p2d p2db vdd vss flands_tg

* side p group A bottom-plate switches, double gates for the doubled capacitors
xsa_vin_p vinp botap a_vin a_vin_b vdd vss flands_fd_tg
xsa_vcm_p vcm botap a_vcm a_vcm_b vdd vss flands_fd_tg
xsa_vrefp_p vrefp botap a_vrefp a_vrefp_b vdd vss flands_fd_tg
xsa_vrefn_p vrefn botap a_vrefn a_vrefn_b vdd vss flands_fd_tg

* side p group B bottom-plate switches
xsb_vin_p vinp botbp b_vin b_vin_b vdd vss flands_fd_tg
xsb_vcm_p vcm botbp b_vcm b_vcm_b vdd vss flands_fd_tg
xsb_vrefp_p vrefp botbp b_vrefp b_vrefp_b vdd vss flands_fd_tg
xsb_vrefn_p vrefn botbp b_vrefn b_vrefn_b vdd vss flands_fd_tg

* side n group A: the references exchanged, so each enable gives side n the opposite level
xsa_vin_n vinn botan a_vin a_vin_b vdd vss flands_fd_tg
xsa_vcm_n vcm botan a_vcm a_vcm_b vdd vss flands_fd_tg
xsa_vrefp_n vrefn botan a_vrefp a_vrefp_b vdd vss flands_fd_tg
xsa_vrefn_n vrefp botan a_vrefn a_vrefn_b vdd vss flands_fd_tg

* side n group B
xsb_vin_n vinn botbn b_vin b_vin_b vdd vss flands_fd_tg
xsb_vcm_n vcm botbn b_vcm b_vcm_b vdd vss flands_fd_tg
xsb_vrefp_n vrefn botbn b_vrefp b_vrefp_b vdd vss flands_fd_tg
xsb_vrefn_n vrefp botbn b_vrefn b_vrefn_b vdd vss flands_fd_tg

* top-plate switches: their resistance sits inside the integrating loop, so the sum side takes three double gates
* against Cs1 of 6.1 pF, and the vcm side two
xst_vcm1_p vcm topp p1 p1b vdd vss flands_fd_tg
xst_vcm2_p vcm topp p1 p1b vdd vss flands_fd_tg
xst_sum1_p topp sump p2 p2b vdd vss flands_fd_tg
xst_sum2_p topp sump p2 p2b vdd vss flands_fd_tg
xst_sum3_p topp sump p2 p2b vdd vss flands_fd_tg
xst_vcm1_n vcm topn p1 p1b vdd vss flands_fd_tg
xst_vcm2_n vcm topn p1 p1b vdd vss flands_fd_tg
xst_sum1_n topn sumn p2 p2b vdd vss flands_fd_tg
xst_sum2_n topn sumn p2 p2b vdd vss flands_fd_tg
xst_sum3_n topn sumn p2 p2b vdd vss flands_fd_tg

* reset across each Ci1
xsrst_p sump fbp rst_q rst_qb vdd vss flands_tg
xsrst_n sumn fbn rst_q rst_qb vdd vss flands_tg

* common-mode feedback: Cc of 0.25 pF from each output to the trim gates, a tenth of the hold load
xcc_p fbp cmfb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcc_n fbn cmfb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* refresh capacitors of Cc/2: charged to vcm - vbcm in phi2, across Cc in phi1
xcr_cm_p rtopp rbotcmp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcr_cm_n rtopn rbotcmn sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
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
.ends flands_fd_int1
