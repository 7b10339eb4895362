* FLANDS int1_ac: first integrator loop gain, both phases, three output levels
.param ph2=1 shift=0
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

* phase levels: phi2 integrates with the bit at 1, phi1 samples vin
vp1 p1 0 {vdd*(1-ph2)}
vp1b p1b 0 {vdd*ph2}
vp2 p2 0 {vdd*ph2}
vp2b p2b 0 {vdd*(1-ph2)}
vhi hi 0 {vdd}
vlo lo 0 0

* bias and device under test
xbias iref ibias1 ibias2 vdd 0 flands_bias
xdut vin vcm vrefp vrefn y2 out fb sum ibias1 p1 p1b p2 p2b p1 p1b p2 p2b
+ p1 p1b lo hi p2 p2b lo hi
+ p1 p2 lo hi p2 p2b lo hi lo hi vdd 0 flands_int1

* loop-gain probe between out and fb, and DC closure from out to sum
vprobe out fb dc 0 ac 1
iprobe 0 out dc 0 ac 0
lclose out close 1g
vshift close sum {shift}

* next stage: int2 sampling y1 in phi1, held in reset so its own loop has a DC point
xload out vcm vrefp vrefn y2 y2fb y2sum ibias2 p1 p1b p2 p2b p1 p1b p2 p2b
+ p2 p2b lo hi hi lo vdd 0 flands_int2
vy2 y2 y2fb 0

.control
foreach phase 2 1
  if $phase = 2
    alterparam ph2 = 1
  else
    alterparam ph2 = 0
  end
  foreach level 0 0.35 -0.35
    alterparam shift = $level
    reset
    op
    echo "@@ op p{$phase} {$level}"
    show m : id vds vdsat
    alter @vprobe[acmag] = 1
    alter @iprobe[acmag] = 0
    ac dec 20 1k 1g
    wrdata ac_p{$phase}_{$level}_v.txt v(out) v(fb) v(sum) v(vcm) i(vprobe)
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 20 1k 1g
    wrdata ac_p{$phase}_{$level}_i.txt v(out) v(fb) v(sum) v(vcm) i(vprobe)
  end
end
.endc
.end
