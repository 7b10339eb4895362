Supply current by block
=======================

FLANDS draws almost all of its current in the two OTAs, which run from a mirror of the 10 µA bias current: ota1 has a 40 µA tail with mirrors of ratio 1 and an adaptive tail that adds current only while a step unbalances its pair, ota2 a 10 µA tail with mirrors of ratio 2. The comparator, the clock generator and the control are CMOS logic and a StrongARM latch, which draw current only when they switch. This page shows you how the whole modulator's supply current splits between its blocks at the specification's typical corner (tt, 1.8 V, 27 C), against the shares in FLANDS architecture, section Budgets.

The bench
---------

``supply/flands_supply.sp`` is the whole modulator, built from its blocks and connected as in ``circuits/flands_modulator.spice``, but with one supply source for each block: ``vdd_int1``, ``vdd_int2``, ``vdd_bias``, ``vdd_comparator``, ``vdd_clockgen`` and ``vdd_control``. Its stimulus is the modulator bench's: references and input through their source impedances, a 1.024 MHz clock through 50 ohm with 2 ns edges, and the bench's 10 µA drawn out of ``iref``. It runs 2 cycles in reset, 2 more, and 32 counted cycles at +0.25 of full scale, and prints the mean current of each supply over the counted cycles, the current of each bias output, and the ones count of the counted cycles (ideal 20). Its configuration, ``supply/flands_supply.toml``, has the project configuration's cells and ``[spice]`` options and the tt corner alone. It is not part of CI. Build the extracted integrators first (``make extracted``), then run::

    make supply

which runs ``signoff sim supply/flands_supply.toml supply --corner tt --samples 0 -j 1 --out build/supply`` and prints the figures.

How to read each figure
-----------------------

- ``int1_ua``, ``int2_ua``: each OTA's input pair, pFET mirrors and output branch, and in ota1 its adaptive tail's copies, clamp followers and the extra tail current while it slews. The switches in each integrator take their gate charge from the clock generator and the control, not from this supply. The current that charges the capacitors comes from the input, the references and the OTA's own output.
- ``bias_ua``: the bias diode carries the bench's 10 µA from its own supply to the ``iref`` pin, and both mirror outputs carry each OTA's M9 current from the same supply through M9 to ground. So each OTA's M9 branch is in the bias supply's figure, not in its integrator's. ``ibias1_ua`` and ``ibias2_ua`` give the two mirror outputs.
- ``clockgen_ua``: the clock generator, with the charge of all eight phase lines: the top-plate and bottom-plate switch gates of both integrators and the comparator's clock input.
- ``control_ua``: the registers, the decoder and the enable drivers, with the charge of the sampling, reference and reset switch gates, and ``dout`` into its 20 fF load.
- ``comparator_ua``: the StrongARM latch, its strobe delay, its input sampling switches and the SR latch.

Results
-------

From ``make supply``'s single-ended run on 2026-12-27 at tt (commit 24f9b59): the integrators are Magic's extractions of the drawn layouts (fingers merged, as in the project's configuration); the bias, comparator, clock generator and control are schematic. The counted cycles gave 20 ones (ideal 20, no undecided bit). The run took 360 CPU-s, with the SNDR records beside it (load average about 6).

===================================================== ========= ======================================================= =====================
Block                                                 Current   Figures                                                 Budget
===================================================== ========= ======================================================= =====================
ota1 with its M9 branch                               90.57 µA  int1_ua 85.55 + ibias1_ua 5.02                          ≤ 85 µA: 5.57 µA over
ota2 with its M9 branch                               31.00 µA  int2_ua 28.49 + ibias2_ua 2.51                          ≤ 30 µA: 1.00 µA over
bias reference                                        10.05 µA  bias_ua 17.58 − ibias1_ua − ibias2_ua                   10 µA
comparator, clock generator, control and switch drive 1.79 µA   comparator_ua 0.26 + clockgen_ua 1.19 + control_ua 0.34 ≤ 30 µA
total                                                 133.41 µA total_ua                                                ≤ 150 µA
===================================================== ========= ======================================================= =====================

The total is 0.53 µA under the modulator bench's one-supply figure at tt (133.9 µA in the CI run of commit 24f9b59), which averages 256 counted cycles against these 32: ota1's adaptive tail adds current only while a step slews, so its mean follows the bits. The total is under the specification's 300 µA. Two shares are over the plan's budget. ota1 with its M9 branch is 5.57 µA over: its adaptive tail's four one-finger copies (about 1.4 µA each) and the clamp followers' shortfall draw about 7 µA at balance, the price of the first integrator's settling margin at ss_cold (``doc/design_notes.rst``). ota2 with its M9 branch is 1.0 µA over: its tail and mirrors draw 28.49 µA against 30 µA by design (10 µA tail, mirror ratio 2), and its M9 carries another 2.51 µA.

Fully differential version
--------------------------

``supply/flands_fd_supply.sp`` does the same for ``flands_fd_modulator``, with a seventh supply, ``vdd_chop``, for the chopper clock. It starts from the fully differential bench's 10 µs supply ramp with every node discharged, runs 2 cycles in reset, 2 more and 32 counted at +0.25 of the differential full scale (ideal 20 ones), at ``reltol=3e-4`` with gear integration as that bench, and also prints the currents into the two replica diodes, ``ibcm1_ua`` and ``ibcm2_ua``. Its configuration, ``supply/flands_fd_supply.toml``, has ``signoff/flands_fd.toml``'s cells. ``make supply`` runs it after the single-ended one, with ``signoff sim supply/flands_fd_supply.toml fd_supply --corner tt --samples 0 -j 1 --out build/fd_supply``.

From the run of 2026-12-27 at tt (both integrators Magic's extractions with merged fingers, the rest schematic; 644 CPU-s in all, with the fully differential SNDR records beside it, load average about 5): 20 ones, no undecided bit.

===================================================== ========= ======================================================= =====================
Block                                                 Current   Figures                                                 Budget
===================================================== ========= ======================================================= =====================
flands_fd_ota1 with its M9 branch                     134.24 µA int1_ua 129.21 + ibias1_ua 5.03                         ≤ 140 µA
flands_fd_ota2 with its M9 branch                     30.25 µA  int2_ua 27.73 + ibias2_ua 2.51                          ≤ 30 µA: 0.25 µA over
bias reference and replica diodes                     13.83 µA  bias_ua 21.37 − ibias1_ua − ibias2_ua                   ≤ 15 µA
comparator, clock generator, control, chopper clock   6.90 µA   comparator_ua 0.26 + clockgen_ua 3.74 + control_ua 1.89 ≤ 5 µA: 1.90 µA over
                                                                + chop_ua 1.01
total                                                 185.22 µA total_ua                                                ≤ 190 µA
===================================================== ========= ======================================================= =====================

The bias figure holds iref's 10 µA and the replica diodes' 2.51 and 1.26 µA, which the plan counts in the bias line. ota2 is 0.25 µA over its share since its resize for the offset row (a 10 µA tail with mirrors of ratio 1, ``doc/design_notes.rst``). The switch drive is 1.90 µA over: the clock generator and the control charge the doubled and chopper switch gates of the fully differential integrators (3.74 and 1.89 µA against 1.19 and 0.34 µA in the single-ended version). ota1's share holds the fixed pushes that feed its trim fingers and their diode, 15 µA. The total is inside the plan's 190 µA and under the specification's 300 µA.
