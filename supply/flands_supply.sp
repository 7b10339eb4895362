FLANDS supply current by block
.param period=976.5625n
.param start={period/2}
.param release={start+2*period+period/4}
.param first={start+4*period}
.param fraction=0.25

* one supply a block
vdd_int1 vdd_int1 0 {vdd}
vdd_int2 vdd_int2 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_comparator vdd_comparator 0 {vdd}
vdd_clockgen vdd_clockgen 0 {vdd}
vdd_control vdd_control 0 {vdd}

* references and input through their source impedances
vcm_src vcm_s 0 {vdd/2}
rcm vcm_s vcm 200
vrefp_src vrefp_s 0 {vdd/2+0.5}
rrefp vrefp_s vrefp 200
vrefn_src vrefn_s 0 {vdd/2-0.5}
rrefn vrefn_s vrefn 200
vin_src vin_s 0 {vdd/2+fraction*0.5}
rin vin_s vin 1k
iref iref 0 10u
rref iref 0 10meg

* clock and controls: phi2 first, reset asserted for 2 cycles
vclk clk_s 0 pulse(0 {vdd} {start} 2n 2n {period/2-2n} {period})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 {vdd} {release} {vdd} {release+2n} 0)
rrst rst_s rst 50
vtsel1 tsel1_s 0 0
rtsel1 tsel1_s tsel1 50
vtsel0 tsel0_s 0 0
rtsel0 tsel0_s tsel0 50

* the modulator's blocks, connected as in its top level
xclock clk p1 p1b p1d p1db p2 p2b p2d p2db vdd_clockgen 0 flands_clockgen
xbias iref ibias1 ibias2 vdd_bias 0 flands_bias
xcontrol p1d p2d p2 q tsel1 tsel0 rst
+ a_vin a_vin_b a_vcm a_vcm_b a_vrefp a_vrefp_b a_vrefn a_vrefn_b
+ b_vin b_vin_b b_vcm b_vcm_b b_vrefp b_vrefp_b b_vrefn b_vrefn_b
+ d_vrefp d_vrefp_b d_vrefn d_vrefn_b rst_q rst_qb dout vdd_control 0 flands_control
xint1 vin vcm vrefp vrefn y2 y1 y1 sum1 ibias1 p1 p1b p2 p2b p1d p1db p2d p2db
+ a_vin a_vin_b a_vcm a_vcm_b a_vrefp a_vrefp_b a_vrefn a_vrefn_b
+ b_vin b_vin_b b_vcm b_vcm_b b_vrefp b_vrefp_b b_vrefn b_vrefn_b rst_q rst_qb vdd_int1 0 flands_int1
xint2 y1 vcm vrefp vrefn y2 y2 sum2 ibias2 p1 p1b p2 p2b p1d p1db p2d p2db
+ d_vrefp d_vrefp_b d_vrefn d_vrefn_b rst_q rst_qb vdd_int2 0 flands_int2
xcomparator y2 vcm p1 q qb vdd_comparator 0 flands_comparator

* the input pin of the next stage on dout
cdout dout 0 20f

.control
save v(dout) v(vdd_int1) i(vdd_int1) i(vdd_int2) i(vdd_bias) i(vdd_comparator) i(vdd_clockgen) i(vdd_control)
* the bias block's two outputs, which feed each OTA's M9
save @m.xbias.xout1.msky130_fd_pr__pfet_01v8[id] @m.xbias.xout2.msky130_fd_pr__pfet_01v8[id]
tran 10n 35.7u
let period = 976.5625e-9
let first = period/2 + 4*period
let last = first + 32*period
let half = v(vdd_int1)[length(v(vdd_int1))-1]/2

* count ones over the 32 counted cycles, 300 ns after each clock rise
let ones = 0
let undecided = 0
let k = 0
while k lt 32
  let t_bit = first + k*period + 300e-9
  meas tran bit find v(dout) at=$&t_bit > /dev/null
  let ones = ones + (bit gt half)
  let undecided = undecided + ((bit gt 0.4*half) & (bit lt 1.6*half))
  let k = k + 1
end
echo "ones = $&ones"
echo "undecided_bits = $&undecided"

* mean current of each supply over the counted cycles
meas tran int1 avg i(vdd_int1) from=$&first to=$&last > /dev/null
meas tran int2 avg i(vdd_int2) from=$&first to=$&last > /dev/null
meas tran bias avg i(vdd_bias) from=$&first to=$&last > /dev/null
meas tran comparator avg i(vdd_comparator) from=$&first to=$&last > /dev/null
meas tran clockgen avg i(vdd_clockgen) from=$&first to=$&last > /dev/null
meas tran control avg i(vdd_control) from=$&first to=$&last > /dev/null
let int1_ua = -int1*1e6
let int2_ua = -int2*1e6
let bias_ua = -bias*1e6
let comparator_ua = -comparator*1e6
let clockgen_ua = -clockgen*1e6
let control_ua = -control*1e6
let total_ua = int1_ua + int2_ua + bias_ua + comparator_ua + clockgen_ua + control_ua

* the share of the bias supply that runs through each OTA's M9
let ibias1_current = @m.xbias.xout1.msky130_fd_pr__pfet_01v8[id]
let ibias2_current = @m.xbias.xout2.msky130_fd_pr__pfet_01v8[id]
meas tran m9_ota1 avg ibias1_current from=$&first to=$&last > /dev/null
meas tran m9_ota2 avg ibias2_current from=$&first to=$&last > /dev/null
let ibias1_ua = abs(m9_ota1)*1e6
let ibias2_ua = abs(m9_ota2)*1e6
echo "int1_ua = $&int1_ua"
echo "int2_ua = $&int2_ua"
echo "bias_ua = $&bias_ua"
echo "comparator_ua = $&comparator_ua"
echo "clockgen_ua = $&clockgen_ua"
echo "control_ua = $&control_ua"
echo "total_ua = $&total_ua"
echo "ibias1_ua = $&ibias1_ua"
echo "ibias2_ua = $&ibias2_ua"
rusage time
.endc
.end
