* FLANDS fd_int1_ac: fully differential first integrator, differential and common-mode loop gain, both phases, three output levels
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
vinp_src vinp_s 0 {vcm}
rinp vinp_s vinp 1k
vinn_src vinn_s 0 {vcm}
rinn vinn_s vinn 1k
iref iref 0 10u
rref iref 0 10meg

* phase levels: phi2 integrates with the bit at 1, phi1 samples the input; chopper held in ch1
vp1 p1 0 {vdd*(1-ph2)}
vp1b p1b 0 {vdd*ph2}
vp2 p2 0 {vdd*ph2}
vp2b p2b 0 {vdd*(1-ph2)}
vhi hi 0 {vdd}
vlo lo 0 0

* bias and device under test
xbias iref ibias1 ibcm1 ibias2 ibcm2 vdd 0 flands_fd_bias
xdut vinp vinn vcm vrefp vrefn y2p y2n outp outn fbp fbn sump sumn cmfb vbcm ibias1 ibcm1
+ p1 p1b p2 p2b p1 p1b p2 p2b
+ p1 p1b lo hi p2 p2b lo hi
+ p1 p1b lo hi p2 p2b lo hi
+ hi lo lo hi lo hi vdd 0 flands_fd_int1

* differential and common-mode probes between each output and its feedback node
* Side n carries two sources in series, so mode 1 drives the sides in antiphase (differential) and mode 2 in phase.
vprobe_p outp fbp dc 0 ac 1
vprobe_cn outn midn dc 0 ac 0
vprobe_dn fbn midn dc 0 ac 1
iprobe_p 0 outp dc 0 ac 0
iprobe_cn 0 outn dc 0 ac 0
iprobe_dn outn 0 dc 0 ac 0

* DC closure from each output to its summing node, with the output level's shift
lclose_p outp closep 1g
vshift_p closep sump {shift}
lclose_n outn closen 1g
vshift_n closen sumn {-shift}

* common-mode DC closure: Cc's steady charge, vcm - vbcm, applied through 1 GH
rave_p fbp average 1g
rave_n fbn average 1g
bcm cmset 0 v = v(vbcm) + v(average) - v(vcm)
lcm cmset cmfb 1g

* next stage: int2 sampling y1 in phi1, held in reset so its own loop has a DC point
xload outp outn vcm vrefp vrefn y2p y2n y2p y2n y2sump y2sumn cmfb2 vbcm2 ibias2 ibcm2
+ p1 p1b p2 p2b p1 p1b p2 p2b
+ p2 p2b lo hi hi lo vdd 0 flands_fd_int2
xcmp y2p y2n p1 q qb vdd 0 flands_comparator

* start each operating point from its output levels: the closed loops also hold an all-off solution
.nodeset v(outp)={vcm+shift} v(outn)={vcm-shift} v(cmfb)=0.65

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
    foreach mode 1 2
      alter @vprobe_p[acmag] = 1
      alter @iprobe_p[acmag] = 0
      if $mode = 1
        alter @vprobe_dn[acmag] = 1
        alter @vprobe_cn[acmag] = 0
      else
        alter @vprobe_dn[acmag] = 0
        alter @vprobe_cn[acmag] = 1
      end
      alter @iprobe_dn[acmag] = 0
      alter @iprobe_cn[acmag] = 0
      ac dec 20 1k 1g
      wrdata ac_p{$phase}_{$level}_m{$mode}_v.txt v(outp) v(outn) v(fbp) v(fbn) v(sump) v(sumn) i(vprobe_p) i(vprobe_cn)
      alter @vprobe_p[acmag] = 0
      alter @vprobe_dn[acmag] = 0
      alter @vprobe_cn[acmag] = 0
      alter @iprobe_p[acmag] = 1
      if $mode = 1
        alter @iprobe_dn[acmag] = 1
      else
        alter @iprobe_cn[acmag] = 1
      end
      ac dec 20 1k 1g
      wrdata ac_p{$phase}_{$level}_m{$mode}_i.txt v(outp) v(outn) v(fbp) v(fbn) v(sump) v(sumn) i(vprobe_p) i(vprobe_cn)
    end
  end
end
.endc
.end
