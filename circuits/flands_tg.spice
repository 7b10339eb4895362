* FLANDS transmission gate
.subckt flands_tg a b en enb vdd vss
* nMOS carries mid-rail at ss_cold 1.6 V, where the lvt pFET is off: 4 um holds the peak Ron near 6.4 kohm there
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pFET carries the upper reference; lvt minimum length
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends flands_tg
