* FLANDS first integrator
.subckt flands_int1 vin vcm vrefp vrefn res out fb sum ibias p1 p1b p2 p2b p1d p1db p2d p2db
+ a_vin a_vin_b a_vcm a_vcm_b a_vrefp a_vrefp_b a_vrefn a_vrefn_b
+ b_vin b_vin_b b_vcm b_vcm_b b_vrefp b_vrefp_b b_vrefn b_vrefn_b rst_q rst_qb vdd vss

* amplifier
xota vcm sum out ibias vdd vss flands_ota1

* unit of 0.37 pF, 1.25 times int2's: ota1's sampled thermal noise and kT/C fall with the load, not with Gm

* group A of Cs1, 5 units: top plate to the shared top node, bottom plate to its switches
xcsa1 top bota sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xcsa2 top bota sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xcsa3 top bota sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xcsa4 top bota sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xcsa5 top bota sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64

* group B of Cs1, 3 units
xcsb1 top botb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xcsb2 top botb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xcsb3 top botb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64

* Ci1, 32 units: top plate on the summing node, bottom plate on fb
xci1 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci2 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci3 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci4 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci5 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci6 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci7 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci8 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci9 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci10 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci11 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci12 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci13 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci14 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci15 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci16 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci17 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci18 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci19 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci20 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci21 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci22 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci23 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci24 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci25 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci26 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci27 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci28 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci29 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci30 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci31 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xci32 sum fb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64

* resonator: Cr = g Ci1 with g = 8.1e-4 puts the NTF zeros near 0.58 of the band edge
xcr top rbot sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* resonator bottom plate: vcm in phi1, y2 in phi2
xsr_vcm vcm rbot p1d p1db vdd vss flands_tg
xsr_res res rbot p2d p2db vdd vss flands_tg

* group A bottom-plate switches
xsa_vin vin bota a_vin a_vin_b vdd vss flands_tg
xsa_vcm vcm bota a_vcm a_vcm_b vdd vss flands_tg
xsa_vrefp vrefp bota a_vrefp a_vrefp_b vdd vss flands_tg
xsa_vrefn vrefn bota a_vrefn a_vrefn_b vdd vss flands_tg

* group B bottom-plate switches
xsb_vin vin botb b_vin b_vin_b vdd vss flands_tg
xsb_vcm vcm botb b_vcm b_vcm_b vdd vss flands_tg
xsb_vrefp vrefp botb b_vrefp b_vrefp_b vdd vss flands_tg
xsb_vrefn vrefn botb b_vrefn b_vrefn_b vdd vss flands_tg

* top-plate switches, two gates each: their resistance sits inside the integrating loop
xst_vcm1 vcm top p1 p1b vdd vss flands_tg
xst_vcm2 vcm top p1 p1b vdd vss flands_tg
xst_sum1 top sum p2 p2b vdd vss flands_tg
xst_sum2 top sum p2 p2b vdd vss flands_tg

* reset across Ci1
xsrst sum fb rst_q rst_qb vdd vss flands_tg
.ends flands_int1
