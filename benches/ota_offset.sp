* FLANDS ota_offset: both OTAs in unity feedback through the reset switches
.param vcm={vdd/2}

* supplies and references through their source impedances
vdd vdd 0 {vdd}
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 200
vrefp_src vrefp_s 0 {vcm+0.5}
rrefp vrefp_s vrefp 200
vrefn_src vrefn_s 0 {vcm-0.5}
rrefn vrefn_s vrefn 200
vin_src vin_s 0 {vcm}
rin vin_s vin 1k
iref iref 0 10u
rref iref 0 10meg

* phi1 levels with reset asserted
vhi hi 0 {vdd}
vlo lo 0 0

* both integrators in reset, int2 sampling y1 as in the modulator
xbias iref ibias1 ibias2 vdd 0 flands_bias
xint1 vin vcm vrefp vrefn y2 y1 y1 sum1 ibias1 hi lo lo hi hi lo lo hi
+ hi lo lo hi lo hi lo hi
+ hi lo lo hi lo hi lo hi hi lo vdd 0 flands_int1
xint2 y1 vcm vrefp vrefn y2 y2 sum2 ibias2 hi lo lo hi hi lo lo hi
+ lo hi lo hi hi lo vdd 0 flands_int2
xcmp y2 vcm lo q qb vdd 0 flands_comparator

.control
op
let offset1 = 1000*(v(y1) - v(vcm))
let offset2 = 1000*(v(y2) - v(vcm))
echo "offset_mv = $&offset1"
echo "offset2_mv = $&offset2"
.endc
.end
