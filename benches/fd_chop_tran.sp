FLANDS chopper clock transient
.param period=976.5625n

* supplies and bench clock
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk_source 0 pulse(0 {vdd} 20n 2n 2n {period/2-2n} {period})
rclk clk_source clk 50
vmid mid_source 0 {vdd/2}
rmid mid_source mid 200

* the chopper clock has a supply of its own for its current
vddc vddc 0 {vdd}

xclockgen clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss flands_clockgen
xdut p2 ch1 ch1b ch2 ch2b vddc vss flands_fd_chop

* load each output with the gates of four chopper switches, 40 um nMOS and 80 um pMOS, at vcm
* junction areas of one 0.29 um strip a side
xn1_1 mid ch1 mid vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xn1_2 mid ch1 mid vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xn1_3 mid ch1 mid vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xn1_4 mid ch1 mid vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xp1_1 mid ch1b mid vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
xp1_2 mid ch1b mid vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
xp1_3 mid ch1b mid vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
xp1_4 mid ch1b mid vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
xn2_1 mid ch2 mid vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xn2_2 mid ch2 mid vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xn2_3 mid ch2 mid vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xn2_4 mid ch2 mid vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
xp2_1 mid ch2b mid vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
xp2_2 mid ch2b mid vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
xp2_3 mid ch2b mid vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=160.6 ps=160.6
xp2_4 mid ch2b mid vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=160.6 ps=160.6

.control
save v(vdd) v(clk) v(p1) v(p2) v(ch1) v(ch1b) v(ch2) v(ch2b) v(xdut.state) i(vddc)
tran 0.2n 6.2u
let supply = v(vdd)[length(v(vdd))-1]
let period = 976.5625n
let half = supply/2
let low = supply*0.1
let high = supply*0.9
let gap = 1
let lag = 0
let margin = 1
let failures = 0

* each p2 fall: one set turns off, the other on
* A set is off once its nMOS gate is below 10 % and its pMOS gate above 90 % of the supply, on from the first of the two crossings.
let k = 1
while k <= 6
  let p2f = -1
  meas tran p2f when v(p2)=$&half fall=$&k > /dev/null
  if p2f lt 0
    let failures = failures + 1
  else
    let ch1_off = -1
    let ch2_off = -1
    meas tran ch1_off when v(ch1)=$&low fall=1 td=$&p2f > /dev/null
    meas tran ch2_off when v(ch2)=$&low fall=1 td=$&p2f > /dev/null
    let window = p2f + period/2
    let off_p = -1
    let on_n = -1
    let on_p = -1
    let last_n = -1
    let last_p = -1
    if ch1_off gt 0 and ch1_off lt window
      let off_n = ch1_off
      meas tran off_p when v(ch1b)=$&high rise=1 td=$&p2f > /dev/null
      meas tran on_n when v(ch2)=$&low rise=1 td=$&p2f > /dev/null
      meas tran on_p when v(ch2b)=$&high fall=1 td=$&p2f > /dev/null
      meas tran last_n when v(ch2)=$&half rise=1 td=$&p2f > /dev/null
      meas tran last_p when v(ch2b)=$&half fall=1 td=$&p2f > /dev/null
    else
      let off_n = ch2_off
      meas tran off_p when v(ch2b)=$&high rise=1 td=$&p2f > /dev/null
      meas tran on_n when v(ch1)=$&low rise=1 td=$&p2f > /dev/null
      meas tran on_p when v(ch1b)=$&high fall=1 td=$&p2f > /dev/null
      meas tran last_n when v(ch1)=$&half rise=1 td=$&p2f > /dev/null
      meas tran last_p when v(ch1b)=$&half fall=1 td=$&p2f > /dev/null
    end
    let p1r = -1
    meas tran p1r when v(p1)=$&half rise=1 td=$&p2f > /dev/null
    let bad = off_n lt 0 or off_n gt window or off_p lt 0 or off_p gt window or on_n lt 0 or on_n gt window
    let bad = bad or on_p lt 0 or on_p gt window or last_n lt 0 or last_p lt 0 or p1r lt 0
    if bad
      let failures = failures + 1
    else
      let gap = min(gap, min(on_n, on_p) - max(off_n, off_p))
      let lag = max(lag, max(last_n, last_p) - p2f)
      let margin = min(margin, p1r - max(last_n, last_p))
    end
  end
  let k = k + 1
end

* count the state's flips and p2's falls from the first p2 fall
meas tran first_fall when v(p2)=$&half fall=1 > /dev/null
let count = length(time)
let inside = time[1,count-1] gt first_fall - 5n
let level = v(xdut.state) gt half
let toggles = mean(abs(level[1,count-1] - level[0,count-2]) * inside)*(count-1)
let level = v(p2) gt half
let cycles = mean((level[0,count-2] - level[1,count-1] gt 0.5) * inside)*(count-1)

* time the edges of every output, 10 to 90 percent
let edge = 0
foreach name ch1 ch1b ch2 ch2b
  meas tran rise_time trig v($name) val=$&low rise=2 targ v($name) val=$&high rise=2 > /dev/null
  meas tran fall_time trig v($name) val=$&high fall=2 targ v($name) val=$&low fall=2 > /dev/null
  let edge = max(edge, max(rise_time, fall_time))
end

* chopper clock supply over the last four cycles
meas tran chop_current avg i(vddc) from=2.2u to=6.1u > /dev/null

* a missed edge fails every timing figure
if failures gt 0
  let gap = -1
  let lag = 1
  let margin = -1
end
let gap_ns = gap*1e9
let lag_ns = lag*1e9
let margin_ns = margin*1e9
let supply_ua = -chop_current*1e6
echo "gap_ns = $&gap_ns"
echo "lag_ns = $&lag_ns"
echo "phi1_margin_ns = $&margin_ns"
let edge_ns = edge*1e9
echo "edge_ns = $&edge_ns"
echo "toggles = $&toggles"
echo "cycles = $&cycles"
echo "failures = $&failures"
echo "supply_ua = $&supply_ua"
.endc
.end
