FLANDS clock generator transient
.param period=976.5625n

* supplies and bench clock
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk_source 0 pulse(0 {vdd} 20n 2n 2n {period/2-2n} {period})
rclk clk_source clk 50
vmid mid_source 0 {vdd/2}
rmid mid_source mid 200

* integrator 2 output at the comparator
vlevel level 0 {vdd/2+10m}
rlevel level y2 20k
cy2 y2 0 0.5p

xdut clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss flands_clockgen

* load the top-plate phases with the integrators' switches and the comparator
.include "circuits/flands_tg.spice"
xs1_1 mid mid p1 p1b vdd vss flands_tg
xs1_2 mid mid p1 p1b vdd vss flands_tg
xs1_3 mid mid p1 p1b vdd vss flands_tg
xs1_4 mid mid p1 p1b vdd vss flands_tg
xs1_5 mid mid p1 p1b vdd vss flands_tg
xs1_6 mid mid p1 p1b vdd vss flands_tg
xs1_7 mid mid p1 p1b vdd vss flands_tg
xs1_8 mid mid p1 p1b vdd vss flands_tg
xcomparator y2 mid p1 bit bitb vdd vss flands_comparator
xs2_1 mid mid p2 p2b vdd vss flands_tg
xs2_2 mid mid p2 p2b vdd vss flands_tg
xs2_3 mid mid p2 p2b vdd vss flands_tg
xs2_4 mid mid p2 p2b vdd vss flands_tg
xs2_5 mid mid p2 p2b vdd vss flands_tg
xs2_6 mid mid p2 p2b vdd vss flands_tg
xs2_7 mid mid p2 p2b vdd vss flands_tg
xs2_8 mid mid p2 p2b vdd vss flands_tg

* load the bottom-plate phases with direct switches and control inputs
xs1d_1 mid mid p1d p1db vdd vss flands_tg
xs1d_2 mid mid p1d p1db vdd vss flands_tg
xs2d_1 mid mid p2d p2db vdd vss flands_tg
xs2d_2 mid mid p2d p2db vdd vss flands_tg
xin_p1d_1 p1d vss vss vdd vdd in_p1d_1 sky130_fd_sc_hd__inv_1
xin_p1d_2 p1d vss vss vdd vdd in_p1d_2 sky130_fd_sc_hd__inv_1
xin_p1d_3 p1d vss vss vdd vdd in_p1d_3 sky130_fd_sc_hd__inv_1
xin_p1d_4 p1d vss vss vdd vdd in_p1d_4 sky130_fd_sc_hd__inv_1
xin_p1d_5 p1d vss vss vdd vdd in_p1d_5 sky130_fd_sc_hd__inv_1
xin_p1d_6 p1d vss vss vdd vdd in_p1d_6 sky130_fd_sc_hd__inv_1
xin_p1d_7 p1d vss vss vdd vdd in_p1d_7 sky130_fd_sc_hd__inv_1
xin_p1d_8 p1d vss vss vdd vdd in_p1d_8 sky130_fd_sc_hd__inv_1
xin_p1d_9 p1d vss vss vdd vdd in_p1d_9 sky130_fd_sc_hd__inv_1
xin_p1d_10 p1d vss vss vdd vdd in_p1d_10 sky130_fd_sc_hd__inv_1
xin_p1d_11 p1d vss vss vdd vdd in_p1d_11 sky130_fd_sc_hd__inv_1
xin_p1d_12 p1d vss vss vdd vdd in_p1d_12 sky130_fd_sc_hd__inv_1
xin_p1db_1 p1db vss vss vdd vdd in_p1db_1 sky130_fd_sc_hd__inv_1
xin_p1db_2 p1db vss vss vdd vdd in_p1db_2 sky130_fd_sc_hd__inv_1
xin_p1db_3 p1db vss vss vdd vdd in_p1db_3 sky130_fd_sc_hd__inv_1
xin_p1db_4 p1db vss vss vdd vdd in_p1db_4 sky130_fd_sc_hd__inv_1
xin_p1db_5 p1db vss vss vdd vdd in_p1db_5 sky130_fd_sc_hd__inv_1
xin_p1db_6 p1db vss vss vdd vdd in_p1db_6 sky130_fd_sc_hd__inv_1
xin_p1db_7 p1db vss vss vdd vdd in_p1db_7 sky130_fd_sc_hd__inv_1
xin_p1db_8 p1db vss vss vdd vdd in_p1db_8 sky130_fd_sc_hd__inv_1
xin_p1db_9 p1db vss vss vdd vdd in_p1db_9 sky130_fd_sc_hd__inv_1
xin_p1db_10 p1db vss vss vdd vdd in_p1db_10 sky130_fd_sc_hd__inv_1
xin_p1db_11 p1db vss vss vdd vdd in_p1db_11 sky130_fd_sc_hd__inv_1
xin_p1db_12 p1db vss vss vdd vdd in_p1db_12 sky130_fd_sc_hd__inv_1
xin_p2d_1 p2d vss vss vdd vdd in_p2d_1 sky130_fd_sc_hd__inv_1
xin_p2d_2 p2d vss vss vdd vdd in_p2d_2 sky130_fd_sc_hd__inv_1
xin_p2d_3 p2d vss vss vdd vdd in_p2d_3 sky130_fd_sc_hd__inv_1
xin_p2d_4 p2d vss vss vdd vdd in_p2d_4 sky130_fd_sc_hd__inv_1
xin_p2d_5 p2d vss vss vdd vdd in_p2d_5 sky130_fd_sc_hd__inv_1
xin_p2d_6 p2d vss vss vdd vdd in_p2d_6 sky130_fd_sc_hd__inv_1
xin_p2d_7 p2d vss vss vdd vdd in_p2d_7 sky130_fd_sc_hd__inv_1
xin_p2d_8 p2d vss vss vdd vdd in_p2d_8 sky130_fd_sc_hd__inv_1
xin_p2d_9 p2d vss vss vdd vdd in_p2d_9 sky130_fd_sc_hd__inv_1
xin_p2d_10 p2d vss vss vdd vdd in_p2d_10 sky130_fd_sc_hd__inv_1
xin_p2d_11 p2d vss vss vdd vdd in_p2d_11 sky130_fd_sc_hd__inv_1
xin_p2d_12 p2d vss vss vdd vdd in_p2d_12 sky130_fd_sc_hd__inv_1
xin_p2db_1 p2db vss vss vdd vdd in_p2db_1 sky130_fd_sc_hd__inv_1
xin_p2db_2 p2db vss vss vdd vdd in_p2db_2 sky130_fd_sc_hd__inv_1
xin_p2db_3 p2db vss vss vdd vdd in_p2db_3 sky130_fd_sc_hd__inv_1
xin_p2db_4 p2db vss vss vdd vdd in_p2db_4 sky130_fd_sc_hd__inv_1
xin_p2db_5 p2db vss vss vdd vdd in_p2db_5 sky130_fd_sc_hd__inv_1
xin_p2db_6 p2db vss vss vdd vdd in_p2db_6 sky130_fd_sc_hd__inv_1
xin_p2db_7 p2db vss vss vdd vdd in_p2db_7 sky130_fd_sc_hd__inv_1
xin_p2db_8 p2db vss vss vdd vdd in_p2db_8 sky130_fd_sc_hd__inv_1
xin_p2db_9 p2db vss vss vdd vdd in_p2db_9 sky130_fd_sc_hd__inv_1
xin_p2db_10 p2db vss vss vdd vdd in_p2db_10 sky130_fd_sc_hd__inv_1
xin_p2db_11 p2db vss vss vdd vdd in_p2db_11 sky130_fd_sc_hd__inv_1
xin_p2db_12 p2db vss vss vdd vdd in_p2db_12 sky130_fd_sc_hd__inv_1
.control
tran 0.5n 4.3u
let half = v(vdd)[length(v(vdd))-1]/2
let low = half*0.2
let high = half*1.8
let gap = 1
let lead = 1
let skew = 0
let edge = 0
let latency = 0
let k = 2
while k <= 4
  meas tran p1r when v(p1)=$&half rise=$&k > /dev/null
  meas tran p1f when v(p1)=$&half fall=$&k > /dev/null
  meas tran p1dr when v(p1d)=$&half rise=$&k > /dev/null
  meas tran p1df when v(p1d)=$&half fall=$&k > /dev/null
  meas tran p2r when v(p2)=$&half rise=$&k > /dev/null
  meas tran p2f when v(p2)=$&half fall=$&k > /dev/null
  meas tran p2dr when v(p2d)=$&half rise=$&k > /dev/null
  meas tran p2df when v(p2d)=$&half fall=$&k > /dev/null
  meas tran p1br when v(p1b)=$&half rise=$&k > /dev/null
  meas tran p1bf when v(p1b)=$&half fall=$&k > /dev/null
  meas tran p1dbr when v(p1db)=$&half rise=$&k > /dev/null
  meas tran p1dbf when v(p1db)=$&half fall=$&k > /dev/null
  meas tran p2br when v(p2b)=$&half rise=$&k > /dev/null
  meas tran p2bf when v(p2b)=$&half fall=$&k > /dev/null
  meas tran p2dbr when v(p2db)=$&half rise=$&k > /dev/null
  meas tran p2dbf when v(p2db)=$&half fall=$&k > /dev/null
  let gap = min(gap, min(p1r, p1dr) - max(p2f, p2df))
  let gap = min(gap, min(p2r, p2dr) - max(p1f, p1df))
  let lead = min(lead, min(p1df - p1f, p2df - p2f))
  let skew = max(skew, max(abs(p1r - p1bf), abs(p1f - p1br)))
  let skew = max(skew, max(abs(p1dr - p1dbf), abs(p1df - p1dbr)))
  let skew = max(skew, max(abs(p2r - p2bf), abs(p2f - p2br)))
  let skew = max(skew, max(abs(p2dr - p2dbf), abs(p2df - p2dbr)))

  * time the edges of every phase, 10 to 90 percent
  foreach name p1 p1b p1d p1db p2 p2b p2d p2db
    meas tran rise_time trig v($name) val=$&low rise=$&k targ v($name) val=$&high rise=$&k > /dev/null
    meas tran fall_time trig v($name) val=$&high fall=$&k targ v($name) val=$&low fall=$&k > /dev/null
    let edge = max(edge, max(rise_time, fall_time))
  end

  * delay from the bench clock to the strobe
  meas tran clk_rise when v(clk)=$&half rise=$&k > /dev/null
  let latency = max(latency, p1r - clk_rise)
  let k = k + 1
end
let gap_ns = gap*1e9
let lead_ns = lead*1e9
let skew_ns = skew*1e9
echo "gap_ns = $&gap_ns"
echo "lead_ns = $&lead_ns"
echo "skew_ns = $&skew_ns"
let edge_ns = edge*1e9
let latency_ns = latency*1e9
echo "edge_ns = $&edge_ns"
echo "latency_ns = $&latency_ns"
.endc
.end
