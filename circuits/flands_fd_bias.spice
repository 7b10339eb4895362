* FLANDS fully differential bias mirror
.subckt flands_fd_bias iref ibias1 ibcm1 ibias2 ibcm2 vdd vss

* unit finger: w = 2 um, L = 2 um, 1.25 uA at 10 uA into the diode
* L = 2 um keeps the mirror's VA high and its offset low; every ratio is a finger count, so the fingers interdigitate in one row with dummies
* junction areas per finger: a drain strip of its own and half a shared source strip, 0.29 um wide

* diode on iref: eight fingers
xdiode iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=8 ad=4.64 as=2.32 pd=4.64 ps=2.32

* 5 uA to ota1's bias diode: four fingers
xout1 ibias1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 ad=2.32 as=1.16 pd=2.32 ps=1.16

* 2.5 uA to ota1's replica diode: two fingers
xcm1 ibcm1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=1.16 as=0.58 pd=1.16 ps=0.58

* 2.5 uA to ota2's bias diode: two fingers
xout2 ibias2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=1.16 as=0.58 pd=1.16 ps=0.58

* 1.25 uA to ota2's replica diode: one finger
xcm2 ibcm2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.29 pd=0.58 ps=0.29

* estimated wire loads: the bias lines run to both integrators
c_iref iref vss 10f
c_ibias1 ibias1 vss 20f
c_ibcm1 ibcm1 vss 20f
c_ibias2 ibias2 vss 30f
c_ibcm2 ibcm2 vss 30f
.ends flands_fd_bias
