* FLANDS chopper switch
.subckt flands_fd_switch a b en enb vdd vss
* nMOS carries mid-rail alone at ss_cold 1.6 V: ten times flands_tg's width for about 640 ohm, a tenth of ota1's input noise power
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* pFET evens the charge injection and helps above mid-rail; lvt minimum length, same width
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
.ends flands_fd_switch
