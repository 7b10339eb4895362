* FLANDS chopper clock of the fully differential first integrator
.subckt flands_fd_chop p2 ch1 ch1b ch2 ch2b vdd vss

* toggle on the falling edge of p2
* The state has no defined start: either sign is a valid chopper phase.
xclock p2 vss vss vdd vdd p2_bar sky130_fd_sc_hd__inv_1
xstate p2_bar state_bar vss vss vdd vdd state state_bar sky130_fd_sc_hd__dfxbp_1

* enable each phase once the other set is off
xenable1 state_bar hold2 vss vss vdd vdd enable1 sky130_fd_sc_hd__nor2_1
xenable2 state hold1 vss vss vdd vdd enable2 sky130_fd_sc_hd__nor2_1

* drive the switch gates
* strength 4: each output carries four switch gates of up to 40 um nMOS or 80 um pMOS, with 10 to 90 % edges of 0.8 ns at tt and 1.4 ns at ss_cold
xdrive1 enable1 vss vss vdd vdd ch1 sky130_fd_sc_hd__buf_4
xdrive1b enable1 vss vss vdd vdd ch1b sky130_fd_sc_hd__inv_4
xdrive2 enable2 vss vss vdd vdd ch2 sky130_fd_sc_hd__buf_4
xdrive2b enable2 vss vss vdd vdd ch2b sky130_fd_sc_hd__inv_4

* sense each set at its own gates
* A set counts as on while its nMOS gate is high or its pMOS gate is low, so the skew between the pair cannot eat the gap.
xsense1 ch1 vss vss vdd vdd ch1_bar sky130_fd_sc_hd__inv_1
xon1 ch1_bar ch1b vss vss vdd vdd on1 sky130_fd_sc_hd__nand2_1
xsense2 ch2 vss vss vdd vdd ch2_bar sky130_fd_sc_hd__inv_1
xon2 ch2_bar ch2b vss vss vdd vdd on2 sky130_fd_sc_hd__nand2_1

* delay the release for the gap
* L = 2 um pairs: about 1 ns more gap at ff_hot than the gates give, measured at 10 % and 90 % of the supply on the switch gates; pFET twice as wide to even the edges
xdelay1n delay1 on1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay1p delay1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold1n hold1 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold1p hold1 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay2n delay2 on2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2p delay2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold2n hold2 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2p hold2 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* estimated wire loads
cw_p2_bar p2_bar vss 2f
cw_state state vss 2f
cw_state_bar state_bar vss 3f
cw_enable1 enable1 vss 3f
cw_enable2 enable2 vss 3f
cw_ch1_bar ch1_bar vss 2f
cw_ch2_bar ch2_bar vss 2f
cw_on1 on1 vss 2f
cw_on2 on2 vss 2f
cw_delay1 delay1 vss 2f
cw_hold1 hold1 vss 2f
cw_delay2 delay2 vss 2f
cw_hold2 hold2 vss 2f
cw_ch1 ch1 vss 20f
cw_ch1b ch1b vss 20f
cw_ch2 ch2 vss 20f
cw_ch2b ch2b vss 20f
.ends flands_fd_chop
