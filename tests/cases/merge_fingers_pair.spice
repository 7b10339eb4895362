* two-finger pair and a switch, written in the form Magic extracts
.subckt pair a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=2 ps=6 w=4.95 l=1
X1 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=3 pd=7 as=4 ps=8 w=4.95 l=1
X2 a vss b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=4.95 l=1
X3 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=4 l=1
X4 a b sky130_fd_pr__cap_mim_m3_1 l=13.64 w=13.64
C0 a vss 1.5f
.ends
