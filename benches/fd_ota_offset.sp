* FLANDS fd_ota_offset: each fully differential OTA in unity feedback through its integrator, chopper held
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

* phi1 levels, chopper held in ch1
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* bias and device under test
xbias iref ibias1 ibcm1 ibias2 ibcm2 vdd 0 flands_fd_bias
xdut vinp vinn vcm vrefp vrefn y2p y2n outp outn outp outn sump sumn cmfb vbcm ibias1 ibcm1
+ p1 p1b p2 p2b p1 p1b p2 p2b
+ p1 p1b lo hi p2 p2b lo hi
+ p1 p1b lo hi p2 p2b lo hi
+ hi lo lo hi lo hi vdd 0 flands_fd_int1

* differential unity feedback at DC, the summing nodes' common mode at vcm as their charge holds it
bclose_p closep 0 v = v(vcm) + (v(outp) - v(outn))/2
lclose_p closep sump 1g
bclose_n closen 0 v = v(vcm) - (v(outp) - v(outn))/2
lclose_n closen sumn 1g

* common-mode DC closure: Cc's steady charge, vcm - vbcm, applied through 1 GH
rave_p outp average 1g
rave_n outn average 1g
bcm cmset 0 v = v(vbcm) + v(average) - v(vcm)
lcm cmset cmfb 1g

* next stage: int2 sampling y1 in phi1, held in reset so its own loop has a DC point
xload outp outn vcm vrefp vrefn y2p y2n y2p y2n y2sump y2sumn cmfb2 vbcm2 ibias2 ibcm2
+ p1 p1b p2 p2b p1 p1b p2 p2b
+ p2 p2b lo hi hi lo vdd 0 flands_fd_int2
xcmp y2p y2n p1 q qb vdd 0 flands_comparator

* second OTA closed the same way, with its own bias and the comparator as its load
iref2 iref2 0 10u
rref2 iref2 0 10meg
xbias2 iref2 ibias1u ibcm1u ibias2u ibcm2u vdd 0 flands_fd_bias
vbias1u ibias1u 0 0.7
vbcm1u ibcm1u 0 0.7
xint2 y1p2 y1n2 vcm vrefp vrefn out2p out2n out2p out2n sum2p sum2n cmfb2u vbcm2u ibias2u ibcm2u
+ p1 p1b p2 p2b p1 p1b p2 p2b
+ lo hi lo hi lo hi vdd 0 flands_fd_int2
ry1p2 vcm y1p2 1k
ry1n2 vcm y1n2 1k
bclose2_p close2p 0 v = v(vcm) + (v(out2p) - v(out2n))/2
lclose2_p close2p sum2p 1g
bclose2_n close2n 0 v = v(vcm) - (v(out2p) - v(out2n))/2
lclose2_n close2n sum2n 1g
rave2_p out2p average2 1g
rave2_n out2n average2 1g
bcm2 cmset2 0 v = v(vbcm2u) + v(average2) - v(vcm)
lcm2 cmset2 cmfb2u 1g
xcmp2 out2p out2n p1 q2 qb2 vdd 0 flands_comparator

* start the operating point from mid-rail outputs: the closed loops also hold an all-off solution
* The trim gates start near their replica level too: without them one mismatch sample of the drawn integrators
* found no operating point at all.
.nodeset v(outp)={vcm} v(outn)={vcm} v(out2p)={vcm} v(out2n)={vcm} v(cmfb)=0.65 v(cmfb2u)=0.6

.control
op
let offset1 = 1000*(v(outp) - v(outn))
let offset2 = 1000*(v(out2p) - v(out2n))
let common1 = 1000*((v(outp) + v(outn))/2 - v(vcm))
let common2 = 1000*((v(out2p) + v(out2n))/2 - v(vcm))
echo "offset_mv = $&offset1"
echo "offset2_mv = $&offset2"
echo "common_mv = $&common1"
echo "common2_mv = $&common2"
.endc
.end
