Digital block flow
==================

The digital block ``flands_digital`` (``rtl/flands_digital.sv``) holds the test-mode controller
(``rtl/flands_test_ctrl.sv``) and the sinc3 decimator (``rtl/flands_decimator.sv``). Both run from ``clk`` and
share ``reset_n``, ``test`` and ``dout``. The block goes through the kit's stock OpenROAD flow on sky130hd, from
the SystemVerilog to a routed layout, by one script, ``benches/flow.py``. The script prints the worst setup and
hold slack of the routed block over a slow and a fast corner, and detailed routing's violation count::

    setup_slack_ns = X
    hold_slack_ns = X
    route_violations = N

These feed the specification's rows ``flow_setup_slack`` (at least 0 ns), ``flow_hold_slack`` (at least
0 ns) and ``flow_violations`` (0), which so judge all the logic.

Running it
----------

You need OpenROAD and Yosys (with its built-in ``read_slang``) on the path, the OpenROAD flow scripts at
``$FLOW_HOME``, the SKY130 kit at ``$PDK_ROOT``, GNU make and GNU time, KLayout (the flow merges the GDS with
it), Python 3 with PyYAML (the flow's own scripts read their variables with it) and ``signoff``, whose
``/opt/signoff/sdc.tcl`` the constraints source. Run it by hand into a folder of your own::

    python3 benches/flow.py build/flow

Under ``signoff`` the bench ``flow`` runs it in ``$SIGNOFF_DIR``. The script empties ``orfs/`` in that
folder, runs ``make -C $FLOW_HOME`` with ``DESIGN_CONFIG=flow/config.mk`` and ``WORK_HOME`` in that
folder on two cores, so nothing is written under ``$FLOW_HOME``, and prints one line for each step of the
flow. It then reads three of the flow's reports:

========================================== ===========================================================
Report (under ``orfs/``)                   What the script takes from it
========================================== ===========================================================
``reports/.../6_corner_slack.rpt``         setup and hold slack at each corner; the worst of each
``logs/.../5_2_route.log``                 the violation count at detailed routing's last completion
``logs/.../6_report.json``                 cell count, cell area and die area, printed as a progress line
========================================== ===========================================================

A failed ``make``, a missing or empty report, an unparsed line, a corner missing or untimed, a detailed
routing that did not complete or final metrics without a die area makes the script exit with status 1 and
print no figure. The run is bounded by the flow's own steps (detailed routing stops after 64 iterations), not
by a time-out of its own.

Settings
--------

``flow/config.mk`` and ``flow/constraint.sdc`` hold the settings.

========================================== =================================================================================
Setting                                    Value
========================================== =================================================================================
floorplan                                  45 % core utilisation, square, 4 µm core margin; placement density 0.60
clock                                      ``clk``, 976.5625 ns (1.024 MHz); uncertainty 0.2 ns setup, 0.05 ns hold
derate                                     ``set_timing_derate`` 0.95 early and 1.05 late, on cells and nets
corners                                    slow: ss, 1.60 V, -40 C; fast: ff, 1.95 V, -40 C (``CORNERS = slow fast``)
repair margins                             0.1 ns for hold and for setup
``dout``                                   arrives up to 50 ns after the rising edge of ``clk``, at the earliest at the edge
``test``, ``reset_n``                      arrive up to 100 ns after the falling edge, at the earliest at the rising edge
``osr[1:0]``                               as ``test``: a configuration register of the microcontroller, in the ``clk`` domain
``rst``, ``tsel1``, ``tsel0``              needed 100 ns before the falling edge, at which the modulator registers them
``sdo``, ``sdo_valid``, ``done``, ``pass`` needed 195.3 ns (a fifth of the period) before the next rising edge
``data[23:0]``, ``drdy``                   as ``sdo``: the microcontroller's logic samples them on the next rising edge
drivers and loads                          ``sky130_fd_sc_hd__buf_2`` on every input, 10 fF on every output
========================================== =================================================================================

The budget of ``osr`` is wider than a register launched on the rising edge needs, so the block takes it from
any register of the microcontroller that changes it with ``test``. The outputs to the microcontroller keep the
tester's fifth of a period for its own wiring and setup.

The port delays count from the registers' mean clock arrival once the clock tree is built: the flow skips its
own timing repair after the tree, and ``flow/post_cts.tcl`` reads the constraints again with the tree in place
and repairs setup and hold then. ``flow/corner_slack.tcl`` runs after the flow's final report, on the routed
design with the flow's own extracted parasitics, and writes the worst setup and hold slack at each corner.

The slow corner is cold. A routed block of the same RTL, synthesised with Yosys's own adders instead of the
stock map (see Adders) and loaded one view at a time in an OpenROAD session of its own with that run's final
database, constraints and parasitics (``6_final.odb``, ``6_final.sdc``, ``6_final.spef``, Fri Dec 25 23:54 UTC
2026), gives:

============================ ================= ====================== ====================
View                         Setup slack (ns)  Longest reg to reg     Hold slack (ns)
============================ ================= ====================== ====================
ss, 1.60 V, -40 C            381.6291          38.43 ns               0.4565
ss, 1.60 V, 100 C            382.3347          33.82 ns               0.6030
ff, 1.95 V, -40 C            386.1704          9.04 ns                0.2185
ff, 1.95 V, 100 C            386.1846          9.05 ns                0.2271
============================ ================= ====================== ====================

The longest path counts from the clock edge at the source, so it includes the clock tree's latency (1.4 ns at
the slow corner). The kit has no
fast view at 1.98 V, so the fast corner is the one at 1.95 V.

Adders
------

The decimator's three integrators and three differentiators are 25-bit adders and subtractors, which the
integrators run at the clock rate. The flow keeps the stock synthesis, which maps each adder's carry with a
Kogge-Stone tree. At 976.5625 ns the tree buys no slack that the block needs, and it costs area: with Yosys's
own adders (any value of ``SYNTH_OPERATIONS_ARGS``, which replaces the stock carry map) the synthesised block
is about a sixth smaller, and its longest register-to-register path still takes only about 37 ns at the slow
corner. No flag of the flow selects that map by name, so the flow does not use it. ``SYNTH_ARGS = -noabc``
keeps Yosys's generic gate mapping out before the flow extracts full adders and gives more cells here, so the
flow does not use it either.

==================================================== ======= ============ =========== ===========
Synthesis                                            Cells   Area (µm²)   Full adders Half adders
==================================================== ======= ============ =========== ===========
stock (the flow's)                                   1,745   16,678       50          259
``SYNTH_ARGS = -noabc``                              2,070   17,551       5           146
``SYNTH_OPERATIONS_ARGS = -booth``                   1,297   14,013       116         60
both                                                 1,739   16,774       61          164
==================================================== ======= ============ =========== ===========

These are the synthesised netlists (``synth_stat.txt``, before placement) of ``make -C $FLOW_HOME
DESIGN_CONFIG=flow/config.mk synth`` with each setting on the command line, Fri Dec 25 23:44 to 23:54 UTC 2026.
``-booth`` only recodes multipliers, of which the block has none, so it stands here for Yosys's own adders. The
synthesis check finds no problem in any of them, and none holds a latch.

Results
-------

From ``HOME=$(mktemp -d) python3 benches/flow.py build/flow_stock``, started Sat Dec 26 00:05:43 UTC 2026 on
the RTL of commit 09d5476, routed layout with the flow's own extraction (OpenRCX):

======================== ============================ ==============================================
Figure                   Value                        Note
======================== ============================ ==============================================
setup_slack_ns           381.6760 ns                  slow corner; 386.2668 ns at fast
hold_slack_ns            0.2143 ns                    fast corner; 0.4326 ns at slow
route_violations         0                            482 after the first pass of detailed routing
cells                    2,280                        468 tap cells among them, 3,239 fillers aside
area                     18,787 µm²                   fillers aside; core 36,610 µm², 51 % used
die                      200.5 x 200.5 µm             40,208 µm²
run time                 251 s wall, 401 s CPU        two cores; load average about 1 beside other work
======================== ============================ ==============================================

Detailed routing took 155 s of the wall time and global routing 41 s. The bench was not run under
``signoff`` for this record; the CI run's figures are in the README.

The worst setup path starts at ``osr[0]``, which arrives 588.3 ns after the edge by its budget, and ends at a
data register of the decimator through the restart and word logic. The longest register-to-register path runs
from ``integral1[0]`` through the adders to ``data[13]`` and arrives 31.75 ns after the edge at the slow corner.
The worst hold path is the decimator's ``count[0]`` feeding itself at the fast corner. These are from the flow's
own final report (``6_finish.rpt``) of the run above.

=============================== ======= ===========
Cells                           Count   Area (µm²)
=============================== ======= ===========
sequential                      256     6,413.7
multi-input combinational       1,186   9,143.8
inverters                       232     870.8
clock buffers and inverters     58      1,033.5
timing-repair buffers           80      739.5
tap cells                       468     585.6
=============================== ======= ===========

The flow synthesises the block flat, so its reports do not break the cells or the area down between the
controller and the decimator. The registers keep their names in the routed netlist: 187 are the decimator's
and 69 the controller's.

Some half adders of the synthesised netlist drive their sum outputs into nothing (``RSZ-0104`` at global
routing), because synthesis used them for their carry alone.
