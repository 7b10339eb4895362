FLANDS fully differential supply current by block
.param period=976.5625n
.param ramp=10u
.param start={ramp+period/2}
.param release={start+2*period+period/4}
.param first={start+4*period}
.param fraction=0.25
.param vcm={vdd/2}
.option reltol=3e-4 method=gear klu

* one supply a block, ramped from 0 V as in fd_modulator
vdd_int1 vdd_int1 0 pwl(0 0 {ramp} {vdd})
vdd_int2 vdd_int2 0 pwl(0 0 {ramp} {vdd})
vdd_bias vdd_bias 0 pwl(0 0 {ramp} {vdd})
vdd_chop vdd_chop 0 pwl(0 0 {ramp} {vdd})
vdd_comparator vdd_comparator 0 pwl(0 0 {ramp} {vdd})
vdd_clockgen vdd_clockgen 0 pwl(0 0 {ramp} {vdd})
vdd_control vdd_control 0 pwl(0 0 {ramp} {vdd})

* references and inputs through their source impedances
vcm_src vcm_s 0 pwl(0 0 {ramp} {vcm})
rcm vcm_s vcm 200
vrefp_src vrefp_s 0 pwl(0 0 {ramp} {vcm+0.5})
rrefp vrefp_s vrefp 200
vrefn_src vrefn_s 0 pwl(0 0 {ramp} {vcm-0.5})
rrefn vrefn_s vrefn 200
vinp_src vinp_s 0 pwl(0 0 {ramp} {vcm+fraction/2})
rinp vinp_s vinp 1k
vinn_src vinn_s 0 pwl(0 0 {ramp} {vcm-fraction/2})
rinn vinn_s vinn 1k
iref iref 0 pwl(0 0 {ramp} 10u)
rref iref 0 10meg

* clock after the ramp, phi2 first; reset asserted from the start for 2 cycles
vclk clk_s 0 pulse(0 {vdd} {start} 2n 2n {period/2-2n} {period})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+2n} 0)
rrst rst_s rst 50
vtsel1 tsel1_s 0 0
rtsel1 tsel1_s tsel1 50
vtsel0 tsel0_s 0 0
rtsel0 tsel0_s tsel0 50

* the modulator's blocks, connected as in its top level
xclock clk p1 p1b p1d p1db p2 p2b p2d p2db vdd_clockgen 0 flands_clockgen
xchop p2 ch1 ch1b ch2 ch2b vdd_chop 0 flands_fd_chop
xbias iref ibias1 ibcm1 ibias2 ibcm2 vdd_bias 0 flands_fd_bias
xcontrol p1d p2d p2 q tsel1 tsel0 rst
+ a_vin a_vin_b a_vcm a_vcm_b a_vrefp a_vrefp_b a_vrefn a_vrefn_b
+ b_vin b_vin_b b_vcm b_vcm_b b_vrefp b_vrefp_b b_vrefn b_vrefn_b
+ d_vrefp d_vrefp_b d_vrefn d_vrefn_b rst_q rst_qb dout vdd_control 0 flands_control
xint1 vinp vinn vcm vrefp vrefn y2p y2n y1p y1n y1p y1n sum1p sum1n cmfb1 vbcm1 ibias1 ibcm1
+ p1 p1b p2 p2b p1d p1db p2d p2db
+ a_vin a_vin_b a_vcm a_vcm_b a_vrefp a_vrefp_b a_vrefn a_vrefn_b
+ b_vin b_vin_b b_vcm b_vcm_b b_vrefp b_vrefp_b b_vrefn b_vrefn_b
+ ch1 ch1b ch2 ch2b rst_q rst_qb vdd_int1 0 flands_fd_int1
xint2 y1p y1n vcm vrefp vrefn y2p y2n y2p y2n sum2p sum2n cmfb2 vbcm2 ibias2 ibcm2
+ p1 p1b p2 p2b p1d p1db p2d p2db d_vrefp d_vrefp_b d_vrefn d_vrefn_b rst_q rst_qb vdd_int2 0 flands_fd_int2
xcomparator y2p y2n p1 q qb vdd_comparator 0 flands_comparator

* the input pin of the next stage on dout
cdout dout 0 20f

.control
save v(dout) v(vdd_int1) i(vdd_int1) i(vdd_int2) i(vdd_bias) i(vdd_chop) i(vdd_comparator) i(vdd_clockgen) i(vdd_control)
* the bias block's four outputs, which feed each OTA's M9 and replica diode
save @m.xbias.xout1.msky130_fd_pr__pfet_01v8[id] @m.xbias.xout2.msky130_fd_pr__pfet_01v8[id]
save @m.xbias.xcm1.msky130_fd_pr__pfet_01v8[id] @m.xbias.xcm2.msky130_fd_pr__pfet_01v8[id]
tran 10n 45.7u uic
let period = 976.5625e-9
let first = 10e-6 + period/2 + 4*period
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
meas tran chop avg i(vdd_chop) from=$&first to=$&last > /dev/null
meas tran comparator avg i(vdd_comparator) from=$&first to=$&last > /dev/null
meas tran clockgen avg i(vdd_clockgen) from=$&first to=$&last > /dev/null
meas tran control avg i(vdd_control) from=$&first to=$&last > /dev/null
let int1_ua = -int1*1e6
let int2_ua = -int2*1e6
let bias_ua = -bias*1e6
let chop_ua = -chop*1e6
let comparator_ua = -comparator*1e6
let clockgen_ua = -clockgen*1e6
let control_ua = -control*1e6
let total_ua = int1_ua + int2_ua + bias_ua + chop_ua + comparator_ua + clockgen_ua + control_ua

* the share of the bias supply that runs through each OTA's M9 and replica diode
let ibias1_current = @m.xbias.xout1.msky130_fd_pr__pfet_01v8[id]
let ibias2_current = @m.xbias.xout2.msky130_fd_pr__pfet_01v8[id]
let ibcm1_current = @m.xbias.xcm1.msky130_fd_pr__pfet_01v8[id]
let ibcm2_current = @m.xbias.xcm2.msky130_fd_pr__pfet_01v8[id]
meas tran m9_ota1 avg ibias1_current from=$&first to=$&last > /dev/null
meas tran m9_ota2 avg ibias2_current from=$&first to=$&last > /dev/null
meas tran m17_ota1 avg ibcm1_current from=$&first to=$&last > /dev/null
meas tran m17_ota2 avg ibcm2_current from=$&first to=$&last > /dev/null
let ibias1_ua = abs(m9_ota1)*1e6
let ibias2_ua = abs(m9_ota2)*1e6
let ibcm1_ua = abs(m17_ota1)*1e6
let ibcm2_ua = abs(m17_ota2)*1e6
echo "int1_ua = $&int1_ua"
echo "int2_ua = $&int2_ua"
echo "bias_ua = $&bias_ua"
echo "chop_ua = $&chop_ua"
echo "comparator_ua = $&comparator_ua"
echo "clockgen_ua = $&clockgen_ua"
echo "control_ua = $&control_ua"
echo "total_ua = $&total_ua"
echo "ibias1_ua = $&ibias1_ua"
echo "ibias2_ua = $&ibias2_ua"
echo "ibcm1_ua = $&ibcm1_ua"
echo "ibcm2_ua = $&ibcm2_ua"
rusage time
.endc
.end
