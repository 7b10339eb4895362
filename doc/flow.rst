Controller flow
===============

The test-mode controller ``flands_test_ctrl`` (``rtl/flands_test_ctrl.sv``) goes through the kit's stock
OpenROAD flow on sky130hd, from the SystemVerilog to a routed layout, by one script, ``benches/flow.py``.
The script prints the worst setup and hold slack of the routed controller over a slow and a fast corner,
and detailed routing's violation count::

    setup_slack_ns = X
    hold_slack_ns = X
    route_violations = N

These feed the specification's rows ``flow_setup_slack`` (at least 0 ns), ``flow_hold_slack`` (at least
0 ns) and ``flow_violations`` (0).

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
``logs/.../6_report.json``                 cell count and area, printed as a progress line
========================================== ===========================================================

A failed ``make``, a missing or empty report, an unparsed line, a corner missing or untimed, or a detailed
routing that did not complete makes the script exit with status 1 and print no figure. The run is bounded
by the flow's own steps (detailed routing stops after 64 iterations), not by a time-out of its own.

Settings
--------

``flow/config.mk`` and ``flow/constraint.sdc`` hold the settings.

========================================== =================================================================================
Setting                                    Value
========================================== =================================================================================
floorplan                                  30 % core utilisation, square, 4 µm core margin; placement density 0.60
clock                                      ``clk``, 976.5625 ns (1.024 MHz); uncertainty 0.2 ns setup, 0.05 ns hold
derate                                     ``set_timing_derate`` 0.95 early and 1.05 late, on cells and nets
corners                                    slow: ss, 1.60 V, -40 C; fast: ff, 1.95 V, -40 C (``CORNERS = slow fast``)
repair margins                             0.1 ns for hold and for setup
``dout``                                   arrives up to 50 ns after the rising edge of ``clk``, at the earliest at the edge
``test``, ``reset_n``                      arrive up to 100 ns after the falling edge, at the earliest at the rising edge
``rst``, ``tsel1``, ``tsel0``              needed 100 ns before the falling edge, at which the modulator registers them
``sdo``, ``sdo_valid``, ``done``, ``pass`` needed 195.3 ns (a fifth of the period) before the next rising edge
drivers and loads                          ``sky130_fd_sc_hd__buf_2`` on every input, 10 fF on every output
========================================== =================================================================================

The slow corner is cold: on the routed controller of the run below, its longest register-to-register path
takes 8.91 ns with the ss view at -40 C and 8.31 ns with the one at 100 C, both at 1.60 V. The fast corner is
cold too (hold slack 0.234 ns against 0.252 ns at 100 C, one corner loaded at a time). The kit has no fast
view at 1.98 V, so the fast corner is the one at 1.95 V.

The port delays count from the registers' mean clock arrival once the clock tree is built: the flow skips its own timing repair after the tree, and ``flow/post_cts.tcl`` reads the
constraints again with the tree in place and repairs setup and hold then. ``flow/corner_slack.tcl`` runs after
the flow's final report, on the routed design with the flow's own extracted parasitics, and writes the worst
setup and hold slack at each corner.

Results
-------

From ``HOME=$(mktemp -d) python3 benches/flow.py build/flow_run2`` on 2026-12-25, routed layout with the
flow's own extraction (OpenRCX), the RTL of the commit that added the controller:

======================== ============================ ==============================================
Figure                   Value                        Note
======================== ============================ ==============================================
setup_slack_ns           384.78 ns                    slow corner; 387.13 ns at fast
hold_slack_ns            0.2275 ns                    fast corner; 0.4575 ns at slow
route_violations         0                            164 after the first iteration
cells                    544                          143 tap cells among them, 1,156 fillers aside
area                     4,185 µm²                    fillers aside; core 11,614 µm², die 118 x 118 µm
run time                 221 s wall, 302 s CPU        two cores, on a machine running other jobs
======================== ============================ ==============================================

The bench ``flow``, run by ``signoff sim`` at tt (``--samples 0``) on a copy of the project's configuration
with the bench added, printed the same three figures on the same day in 228 s wall and 302 s CPU.

The worst setup path ends at the outputs to the modulator, which must settle within half a period less
100 ns; the longest register-to-register path takes under 9 ns of the 976.6 ns period. The worst hold path is
a counter bit's own feedback at the fast corner. The next is the removal check of ``reset_n`` (0.24 ns), which
arrives with no delay at the earliest and which the flow's repair after the clock tree mended with one delay
cell. With one corner loaded at a time, OpenSTA gives the fast corner 0.234 ns of hold slack, 6 ps more than
the flow's session with both.

=============================== ======= ===========
Cells                           Count   Area (µm²)
=============================== ======= ===========
sequential                      69      1,729.2
multi-input combinational       282     1,771.7
inverters                       9       33.8
clock buffers and inverters     15      247.7
timing-repair buffers           26      224.0
tap cells                       143     178.9
=============================== ======= ===========
