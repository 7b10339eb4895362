* FLANDS noise case: first integrator capacitors as built
.subckt flands_int1_case top bota botb sum fb rbot
xcsa1 top bota sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xcsa2 top bota sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xcsa3 top bota sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xcsa4 top bota sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xcsa5 top bota sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xcsb1 top botb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xcsb2 top botb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
xcsb3 top botb sky130_fd_pr__cap_mim_m3_1 w=13.64 l=13.64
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
xcr top rbot sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
.ends flands_int1_case
