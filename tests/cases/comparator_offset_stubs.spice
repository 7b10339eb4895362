* Stand-ins with a known offset for the comparator offset deck
.param vdd=1.8
.param stub_offset=3.21m

.subckt flands_tg a b en enb vdd vss
r1 a b 1meg
.ends flands_tg

.subckt flands_clockgen clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
bp1 p1 vss v = v(clk)
bp1b p1b vss v = v(vdd) - v(clk)
bp2 p2 vss v = v(vdd) - v(clk)
bp2b p2b vss v = v(clk)
bp1d p1d vss v = v(clk)
bp1db p1db vss v = v(vdd) - v(clk)
bp2d p2d vss v = v(vdd) - v(clk)
bp2db p2db vss v = v(clk)
.ends flands_clockgen

.subckt flands_comparator inp inn clk q qb vdd vss
bdecide d vss v = v(inp) - v(inn) > stub_offset ? v(vdd) : 0
rq d q 1k
cq q vss 1p
bqb qb vss v = v(vdd) - v(q)
.ends flands_comparator

.subckt flands_control p1d p2d p2 q tsel1 tsel0 rst
+ a_vin a_vin_b a_vcm a_vcm_b a_vrefp a_vrefp_b a_vrefn a_vrefn_b
+ b_vin b_vin_b b_vcm b_vcm_b b_vrefp b_vrefp_b b_vrefn b_vrefn_b
+ d_vrefp d_vrefp_b d_vrefn d_vrefn_b rst_q rst_qb dout vdd vss
cq q vss 5f
rdout q dout 1k
.ends flands_control
