FLANDS comparator transient
.param period=976.5625n

* supplies and bench clock
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk_source 0 pulse(0 {vdd} {period/2-1n} 2n 2n {period/2-2n} {period})
rclk clk_source clk 50

* integrator 2 output: +1 mV, -1 mV, +0.2 V, -0.2 V, +1 mV, -1 mV, stepped in the middle of phi2
vlevel level 0 pwl(0 {vdd/2+1m}
+ {1.25*period} {vdd/2+1m} {1.25*period+2n} {vdd/2-1m}
+ {2.25*period} {vdd/2-1m} {2.25*period+2n} {vdd/2+0.2}
+ {3.25*period} {vdd/2+0.2} {3.25*period+2n} {vdd/2-0.2}
+ {4.25*period} {vdd/2-0.2} {4.25*period+2n} {vdd/2+1m}
+ {5.25*period} {vdd/2+1m} {5.25*period+2n} {vdd/2-1m})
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
.ic v(q)=0 v(qb)={vdd}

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
* Tighten reltol: at the default, integration error on the latch nodes is near a millivolt and decides small inputs.
option reltol=1e-5
tran 0.2n 6.36u
let half = v(vdd)[length(v(vdd))-1]/2
let period = 976.5625e-9
let errors = 0
let delay = 0
let dout_delay = 0
let kick = 0
let previous = 1
let disturbance = v(inp) - v(level)
let k = 1
while k le 6
  meas tran tclk when v(p1)=$&half rise=$&k > /dev/null
  let expected = k - 2*floor(k/2)
  let good = 1

  * sample the bit 20 ns after the strobe, late in phi1 and late in phi2
  let t_resolve = tclk + 20e-9
  let t_phi1 = tclk + period/2 - 30e-9
  let t_phi2 = tclk + period - 30e-9
  meas tran q_resolve find v(q) at=$&t_resolve > /dev/null
  meas tran q_phi1 find v(q) at=$&t_phi1 > /dev/null
  meas tran q_phi2 find v(q) at=$&t_phi2 > /dev/null
  meas tran qb_phi2 find v(qb) at=$&t_phi2 > /dev/null
  if (q_resolve gt half) ne expected
    let good = 0
  end
  if (q_phi1 gt half) ne expected
    let good = 0
  end
  if (q_phi2 gt half) ne expected
    let good = 0
  end
  if (qb_phi2 gt half) eq expected
    let good = 0
  end
  let errors = errors + 1 - good

  * time the decision where both this bit and the last are right
  if good * previous eq 1
    let t_end = tclk + period/2
    meas tran tq when v(q)=$&half cross=1 from=$&tclk to=$&t_end > /dev/null
    meas tran tqb when v(qb)=$&half cross=1 from=$&tclk to=$&t_end > /dev/null
    let delay = max(delay, max(tq, tqb) - tclk)
    meas tran tdout when v(dout)=$&half cross=1 from=$&tclk to=$&t_end > /dev/null
    meas tran tbench when v(clk)=$&half rise=$&k > /dev/null
    let dout_delay = max(dout_delay, tdout - tbench)
  end
  let previous = good
  let decided = q_resolve gt half
  echo "cycle $&k: expected $&expected, decided $&decided"

  * watch inp until the next step of its level
  let t_from = tclk - 5e-9
  let t_to = tclk + 0.7*period
  meas tran kick_high max disturbance from=$&t_from to=$&t_to > /dev/null
  meas tran kick_low min disturbance from=$&t_from to=$&t_to > /dev/null
  let kick = max(kick, max(abs(kick_high), abs(kick_low)))
  let k = k + 1
end
let delay_ns = delay*1e9
let kick_mv = kick*1e3
echo "delay_ns = $&delay_ns"
echo "errors = $&errors"
echo "kick_mv = $&kick_mv"
let dout_ns = dout_delay*1e9
echo "dout_ns = $&dout_ns"
.endc
.end
