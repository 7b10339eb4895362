* FLANDS transmission gate of twice the width
.subckt flands_fd_tg a b en enb vdd vss
* twice flands_tg's widths in two fingers: the first integrator's capacitors are twice the single-ended ones,
* so this keeps each switch's RC time constant at its single-ended value
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends flands_fd_tg
