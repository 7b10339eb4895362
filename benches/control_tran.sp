FLANDS switch control transient
.param period=976.5625n

* supplies and bench clock
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk_source 0 pulse(0 {vdd} {period/2-1n} 2n 2n {period/2-2n} {period})
rclk clk_source clk 50
vmid mid_source 0 {vdd/2}
rmid mid_source mid 200

* tsel changes in the middle of phi1, one cycle before the phi1 that uses it
vtsel1 tsel1_source 0 pwl(0 {vdd}
+ 732.422n {vdd} 733.422n 0 4638.672n 0 4639.672n {vdd})
vtsel0 tsel0_source 0 pwl(0 {vdd}
+ 732.422n {vdd} 733.422n 0 2685.547n 0 2686.547n {vdd} 4638.672n {vdd} 4639.672n 0
+ 6591.797n 0 6592.797n {vdd})
vrst rst_source 0 pwl(0 {vdd}
+ 2685.547n {vdd} 2686.547n 0 4638.672n 0 4639.672n {vdd} 6591.797n {vdd} 6592.797n 0
+ 7568.359n 0 7569.359n {vdd} 8544.922n {vdd} 8545.922n 0)
rtsel1 tsel1_source tsel1 1k
rtsel0 tsel0_source tsel0 1k
rrst rst_source rst 1k

* the bit changes 30 ns after clk rises, once p1 has risen at every corner, as the comparator's does
vq q_source 0 pwl(0 {vdd}
+ 1494.844n {vdd} 1495.844n 0 2471.406n 0 2472.406n {vdd} 3447.969n {vdd} 3448.969n 0
+ 4424.531n 0 4425.531n {vdd} 5401.094n {vdd} 5402.094n 0 6377.656n 0 6378.656n {vdd}
+ 7354.219n {vdd} 7355.219n 0 8330.781n 0 8331.781n {vdd})
rq q_source q 1k

xclock clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss flands_clockgen

xdut p1d p2d p2 q tsel1 tsel0 rst
+ a_vin a_vin_b a_vcm a_vcm_b a_vrefp a_vrefp_b a_vrefn a_vrefn_b
+ b_vin b_vin_b b_vcm b_vcm_b b_vrefp b_vrefp_b b_vrefn b_vrefn_b
+ d_vrefp d_vrefp_b d_vrefn d_vrefn_b rst_q rst_qb dout vdd vss flands_control

* load group A (5 units) with two switches each, group B and the DAC half with one
.include "circuits/flands_tg.spice"
xa_vin_1 mid mid a_vin a_vin_b vdd vss flands_tg
xa_vin_2 mid mid a_vin a_vin_b vdd vss flands_tg
xa_vcm_1 mid mid a_vcm a_vcm_b vdd vss flands_tg
xa_vcm_2 mid mid a_vcm a_vcm_b vdd vss flands_tg
xa_vrefp_1 mid mid a_vrefp a_vrefp_b vdd vss flands_tg
xa_vrefp_2 mid mid a_vrefp a_vrefp_b vdd vss flands_tg
xa_vrefn_1 mid mid a_vrefn a_vrefn_b vdd vss flands_tg
xa_vrefn_2 mid mid a_vrefn a_vrefn_b vdd vss flands_tg
xb_vin mid mid b_vin b_vin_b vdd vss flands_tg
xb_vcm mid mid b_vcm b_vcm_b vdd vss flands_tg
xb_vrefp mid mid b_vrefp b_vrefp_b vdd vss flands_tg
xb_vrefn mid mid b_vrefn b_vrefn_b vdd vss flands_tg
xd_vrefp mid mid d_vrefp d_vrefp_b vdd vss flands_tg
xd_vrefn mid mid d_vrefn d_vrefn_b vdd vss flands_tg

* load the reset with the switch across each integrating capacitor
xrst_1 mid mid rst_q rst_qb vdd vss flands_tg
xrst_2 mid mid rst_q rst_qb vdd vss flands_tg
cdout dout vss 50f

.control
tran 0.5n 9.57u
let half = v(vdd)[length(v(vdd))-1]/2
let period = 976.5625e-9
compose s1_cycle values 1 0 0 0 0 1 1 1 1
compose s0_cycle values 1 0 0 1 1 0 0 1 1
compose q_cycle values 1 0 1 0 1 0 1 0 1
compose rst_cycle values 1 1 0 0 1 1 0 1 0
set outputs = ( a_vin a_vcm a_vrefp a_vrefn b_vin b_vcm b_vrefp b_vrefn d_vrefp d_vrefn rst_q dout )
set enables = ( a_vin a_vcm a_vrefp a_vrefn b_vin b_vcm b_vrefp b_vrefn d_vrefp d_vrefn )
let failures = 0
let samples = 0

* sample every output in the middle of each phase; phi1 of the first cycle precedes the first register load
let k = 1
while k le 9
  let q = q_cycle[k-1]
  let phase = 1
  if k eq 1
    let phase = 2
  end
  while phase le 2
    let f1 = 2 - phase
    let f2 = phase - 1
    let s1 = s1_cycle[k-1]
    let s0 = s0_cycle[k-1]
    let t_sample = (k - 0.75 + 0.5*phase)*period
    let e_a_vin = f1*(1-s1)*(1-s0)
    let e_a_vcm = f1*(1-s1)*s0
    let e_a_vrefp = f1*s1*(1-s0) + f2*q
    let e_a_vrefn = f1*s1*s0 + f2*(1-q)
    let e_b_vin = e_a_vin
    let e_b_vcm = e_a_vcm
    let e_b_vrefp = f1*s1*s0 + f2*q
    let e_b_vrefn = f1*s1*(1-s0) + f2*(1-q)
    let e_d_vrefp = f2*q
    let e_d_vrefn = f2*(1-q)
    let e_rst_q = rst_cycle[k-2+phase-1]
    let e_dout = q
    foreach name $outputs
      meas tran level find v($name) at=$&t_sample > /dev/null
      let samples = samples + 1
      if (level gt half) ne e_$name
        let failures = failures + 1
        echo "cycle $&k phase $&phase: $name wrong"
      end
    end
    foreach name $enables
      meas tran level find v({$name}_b) at=$&t_sample > /dev/null
      let samples = samples + 1
      if (level gt half) eq e_$name
        let failures = failures + 1
        echo "cycle $&k phase $&phase: {$name}_b wrong"
      end
    end
    meas tran level find v(rst_qb) at=$&t_sample > /dev/null
    let samples = samples + 1
    if (level gt half) eq e_rst_q
      let failures = failures + 1
      echo "cycle $&k phase $&phase: rst_qb wrong"
    end
    let phase = phase + 1
  end
  let k = k + 1
end

* find, between successive phase middles, the switch of each group that opens and the one that closes
let overlap = -period
let skew = 0
let window = 3
while window le 19
  let t_start = (window/2 - 0.25)*period
  let t_stop = t_start + period/2
  let group = 1
  while group le 3
    if group eq 1
      set members = ( a_vin a_vcm a_vrefp a_vrefn )
    end
    if group eq 2
      set members = ( b_vin b_vcm b_vrefp b_vrefn )
    end
    if group eq 3
      set members = ( d_vrefp d_vrefn )
    end
    let opening = 0
    let closing = 0
    foreach name $members
      meas tran level_start find v($name) at=$&t_start > /dev/null
      meas tran level_stop find v($name) at=$&t_stop > /dev/null
      meas tran level_peak max v($name) from=$&t_start to=$&t_stop > /dev/null
      meas tran level_dip min v({$name}_b) from=$&t_start to=$&t_stop > /dev/null
      let on_start = level_start gt half
      let on_stop = level_stop gt half
      if on_start and (on_stop eq 0)
        let opening = 1
        set opening_name = $name
      end
      if on_stop and (on_start eq 0)
        let closing = 1
        set closing_name = $name
      end

      * a pulse on a switch that is open at both ends overlaps whatever is closed
      if (on_start eq 0) and (on_stop eq 0) and ((level_peak gt half) or (level_dip lt half))
        let overlap = max(overlap, period)
        echo "window $&window: $name pulses"
      end
    end
    if opening and closing
      meas tran en_fall when v($opening_name)=$&half fall=1 from=$&t_start to=$&t_stop > /dev/null
      meas tran enb_rise when v({$opening_name}_b)=$&half rise=1 from=$&t_start to=$&t_stop > /dev/null
      meas tran en_rise when v($closing_name)=$&half rise=1 from=$&t_start to=$&t_stop > /dev/null
      meas tran enb_fall when v({$closing_name}_b)=$&half fall=1 from=$&t_start to=$&t_stop > /dev/null
      let overlap = max(overlap, max(en_fall, enb_rise) - min(en_rise, enb_fall))
      let skew = max(skew, max(abs(en_fall - enb_rise), abs(en_rise - enb_fall)))

      * the opening switch must stay open, and the closing one open until it closes
      let t_open = max(en_fall, enb_rise) + 1e-9
      let t_close = min(en_rise, enb_fall) - 1e-9
      meas tran after_peak max v($opening_name) from=$&t_open to=$&t_stop > /dev/null
      meas tran after_dip min v({$opening_name}_b) from=$&t_open to=$&t_stop > /dev/null
      meas tran before_peak max v($closing_name) from=$&t_start to=$&t_close > /dev/null
      meas tran before_dip min v({$closing_name}_b) from=$&t_start to=$&t_close > /dev/null
      if (after_peak gt half) or (after_dip lt half) or (before_peak gt half) or (before_dip lt half)
        let overlap = max(overlap, period)
        echo "window $&window: $opening_name or $closing_name pulses"
      end
    end
    let group = group + 1
  end
  let window = window + 1
end
let overlap_ns = overlap*1e9
echo "failures = $&failures"
echo "samples = $&samples"
echo "overlap_ns = $&overlap_ns"
let pair_skew_ns = skew*1e9
echo "pair_skew_ns = $&pair_skew_ns"
.endc
.end
