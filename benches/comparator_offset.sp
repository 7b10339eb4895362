FLANDS comparator offset
.param period=976.5625n
.param span=50m
.param test=0 previous=1

* supplies and bench clock
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk_source 0 pulse(0 {vdd} {period/2-1n} 2n 2n {period/2-2n} {period})
rclk clk_source clk 50

* integrator 2 output, stepped in the middle of phi2 from the side of the previous bit
vlevel level 0 pwl(0 {vdd/2+(2*previous-1)*span} {0.25*period} {vdd/2+(2*previous-1)*span} {0.25*period+2n} {vdd/2+test})
rlevel level inp 20k
cinp inp 0 0.5p
vvcm vcm_source 0 {vdd/2}
rvcm vcm_source inn 200
vmid mid_source 0 {vdd/2}
rmid mid_source mid 200

* clock generator with the top-plate switches on p1
.include "circuits/flands_tg.spice"
xclock clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss flands_clockgen
xs1_1 mid mid p1 p1b vdd vss flands_tg
xs1_2 mid mid p1 p1b vdd vss flands_tg
xs1_3 mid mid p1 p1b vdd vss flands_tg
xs1_4 mid mid p1 p1b vdd vss flands_tg
xs1_5 mid mid p1 p1b vdd vss flands_tg
xs1_6 mid mid p1 p1b vdd vss flands_tg
xs1_7 mid mid p1 p1b vdd vss flands_tg

xdut inp inn p1 q qb vdd vss flands_comparator

* the previous bit, held in the SR latch
.ic v(q)={previous*vdd} v(qb)={vdd-previous*vdd}

* switch control as the bit's load
rtsel1 tsel1 vss 1k
rtsel0 tsel0 vss 1k
rrst rst vss 1k
xcontrol p1d p2d p2 q tsel1 tsel0 rst
+ a_vin a_vin_b a_vcm a_vcm_b a_vrefp a_vrefp_b a_vrefn a_vrefn_b
+ b_vin b_vin_b b_vcm b_vcm_b b_vrefp b_vrefp_b b_vrefn b_vrefn_b
+ d_vrefp d_vrefp_b d_vrefn d_vrefn_b rst_q rst_qb dout vdd vss flands_control
cdout dout vss 50f

.control
* Tighten reltol as in the comparator's transient bench: the latch decides inputs of tens of microvolts here.
option reltol=1e-5
let low = -50e-3
let high = 50e-3
let undecided = 0

* halve the bracket ten times, to under 0.1 mV, with the previous bit a 0 and a 1 in turn
let trial = 0
while trial lt 10
  let probe = (low + high)/2
  let previous = trial - 2*floor(trial/2)
  alterparam test = $&probe
  alterparam previous = $&previous
  reset
  tran 1n 0.55u 0 5n

  * read the bit 30 ns after the strobe
  let half = v(vdd)[length(v(vdd))-1]/2
  meas tran t_strobe when v(p1)=$&half rise=1 > /dev/null
  let t_read = t_strobe + 30e-9
  meas tran q_read find v(q) at=$&t_read > /dev/null
  let decided = q_read gt half
  let undecided = undecided + (abs(q_read - half) lt 0.6*half)
  set bit = $&decided
  set run = $curplot
  setplot const
  destroy $run

  if $bit eq 1
    let high = probe
  else
    let low = probe
  end
  echo "trial $&trial: $&probe V after a $&previous gives $bit"
  let trial = trial + 1
end

* print only a trip point found inside the bracket from decided bits
let trip_mv = (low + high)/2*1e3
if (abs(trip_mv) lt 49.9) & (undecided eq 0)
  echo "offset_mv = $&trip_mv"
else
  echo "no trip point: $&trip_mv mV, $&undecided bits undecided"
end
.endc
.end
