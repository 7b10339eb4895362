Design review
=============

The plan was reviewed before any circuit was designed, and again after it was revised. The table keeps each fault that a reviewer could show with a failing case, its severity, the fix, and the test or run that covers it now.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - At ss, -40 C, 1.6 V the pfet_01v8 mirrors need about 1.2 V of source-gate voltage, which left the pair or the tail in triode.
     - Mirrors in weak inversion with VSG at most 1.2 V, mirror length from the threshold and Early-voltage tables, no isolated p-well.
     - ``int1_mc_saturation`` and ``int2_mc_saturation`` (30 samples at ss_cold, outputs at vcm and vcm +/- 0.35 V); the headroom table of ``tools/sizing.py``
   * - 2
     - serious
     - A full-reference step makes the summing node jump by about 0.77 V, so the output slews about 1 V, not 0.25 V.
     - Settling budgeted by charge: B * Itail at least 36 uA for ota1, then seven time constants.
     - ``int1_settling`` and ``int2_settling`` at every corner, on rising and falling steps
   * - 3
     - serious
     - At ss, 85 C with high capacitors the pair's gm falls and the load grows, so settling and gain were short.
     - Gm and gain sized at ss_hot with high capacitors, headroom at ss_cold, phase margin rechecked at ff_hot with low capacitors.
     - ``int1_gain``, ``int2_gain``, ``int1_settling``, ``int2_settling`` at every corner
   * - 4
     - serious
     - The second integrator's hold loop is several times faster than the first integrator's integrating loop, so one OTA for both left the hold phase near 20 degrees of margin.
     - A separate, faster ota2; each OTA's mirror poles at least three times its fastest loop.
     - ``int1_pm``, ``int2_pm``, ``int1_pm_hold``, ``int2_pm_hold`` at every corner
   * - 5
     - serious
     - The OTA noise sampled on Cs1 does not fall with current, and integrating .noise over the signal band alone misses its folding.
     - Cs1 = 2.4 pF, B = 1 for ota1, the noise table rebuilt, one noise sample a cycle in the model.
     - the noise table of ``tools/sizing.py``; ``sndr`` at ss_cold and ss_hot, with one noise sample a phi2 from ``.noise`` across Ci1 over the whole loop bandwidth; the model's injection tests in ``tests/test_model.py``
   * - 6
     - serious
     - Mirror area large enough for a small 1/f share pulled the mirror pole below the loop's unity-gain frequency.
     - A 6 uV share of 1/f noise, mirrors sized for phase margin first, both shown by the sizing script.
     - the report of ``tools/sizing.py``; the four phase-margin rows; ``sndr``, with the 1/f noise of the summing node from ``.noise``
   * - 7
     - serious
     - Named VDSAT probes fail on an extracted netlist, a plain minimum picks up dummies, and an op at vcm alone never tests the swing.
     - The AC benches break the loop between out and fb, close it at DC through 1 GH with a shift to vcm and vcm +/- 0.35 V, and read the saturation margin from ngspice's device listing over the devices that carry current.
     - ``int1_ac`` and ``int2_ac`` at every corner, on the extracted integrators; ``tests/test_measure.py``, with a listing cut from the extracted ``flands_int1``
   * - 8
     - moderate
     - With a2 = 1/2 and b2 = 1/4 the second integrator swings beyond the OTA's range at 0.9 of full scale.
     - a2 = 1/4, b2 = 1/8 (Ci2 = 16 units).
     - ``tests/test_capacitors.py`` (capacitor ratios); the model run at 0.9 of full scale of ``make sndr``, with its peak swings in the datasheet
   * - 9
     - moderate
     - At ss, -40 C, 1.6 V only the nMOS of a transmission gate conducts near mid-rail.
     - Switches sized from the on-resistance table, switch capacitance counted in the loads.
     - the switch sweep of ``tools/tables.py``; ``int1_settling`` and ``int2_settling`` at ss_cold
   * - 10
     - moderate
     - A tone off an FFT bin caps the SNDR measurement near 42 dB.
     - The tone on bin 67 of 65,536.
     - the known-answer tests of the SNDR measurement in ``tests/test_model.py`` (a tone off its bin fails)
   * - 11
     - moderate
     - The whole-circuit transient repeated at every corner could take far longer than CI allows.
     - One command bench runs the whole circuit once per corner, delays come from a few long-channel stages, and a pilot sets the bench's minutes.
     - the pilot's recorded time and CI's duration in the README
   * - 12
     - moderate
     - With 0.25 pF units Cs2 fell under 1 pF at the low-capacitance corner.
     - 0.3 pF units: Cs1 = 2.4 pF and Cs2 = 1.2 pF nominal.
     - ``tests/test_capacitors.py``, which reads both from the netlists at the kit's low density

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 13
     - serious
     - A model with one constant OTA gain is linear. Integrator 1's gain changing with its output level adds a second harmonic that the model cannot show, so it could print 82 dB where the circuit gives 79 dB.
     - The model will take integrator 1's summing-node error as a curve of output level, fitted from ``int1_ac`` at five or more levels, and ota1's limit on gain variation will be derived from the 3 uV distortion budget.
     - ``sndr`` with the model, whose integrator errors follow a cubic fitted at nine output levels from ``int1_ac`` and ``int2_ac``; the gain-variation limit of ``make sndr``
   * - 14
     - serious
     - A settling figure divided by the node voltage, or signed, passes a slow amplifier.
     - ``settle_error_pct`` is 100 abs(v(200 ns) - v(end of phi2)) / abs(v(end of phi2) - v(before phi2)), the worse of a rising and a falling full-reference step.
     - ``int1_settling``, ``int2_settling``; the tests of ``settle_error_pct`` in ``tests/test_measure.py``
   * - 15
     - moderate
     - The offset limit was checked on ota1 alone, while the smaller ota2 was never measured.
     - ``ota_offset`` holds both integrators in reset and prints the second OTA's offset too.
     - ``offset_sigma`` and the project row ``ota2_offset_sigma`` (30 samples each)

Review of the resonator change
------------------------------

The noise table was rebuilt from the first circuit's figures, and the plan took a resonator and a larger first integrator. The change was reviewed on its own, with a difference-equation model of the loop.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 16
     - moderate
     - Scaling Cs1, Ci1 and ota1's current together raises Gm by 25 % while the hold load, mostly Cs2, grows 4 %. The hold loop's unity-gain frequency rises against fixed mirror poles, and ``int1_pm_hold`` falls to an estimated 42 to 44 deg.
     - Cs1, Ci1 and Cr are scaled by 1.25 through a larger unit (13.64 um square), with ota1's current and sizes left alone.
     - ``int1_pm_hold`` and ``int1_settling`` at every corner, on the schematic and on the extracted netlist
   * - 17
     - moderate
     - One fixed-seed run of the loop scatters by about 0.5 dB with start phase and seed, more than either noise lever is worth.
     - The 82 dB aim is judged on the mean noise power of at least eight seeds and start phases, outside CI. The CI row keeps its one seed.
     - the quantization row of ``make noise``; the eight-seed SNDR run of ``make sndr``

Review of the next phase
------------------------

With every row of the specification signed off, the plan took a sinc3 decimator, the drawn leaves and macro and, later, a fully differential version. The change was reviewed on its own, with a difference-equation model of the loop through the filter. It held for the decimated SQNR, the droop and bandwidth, capturing ``dout`` on the rising edge of ``clk``, three unflagged words after a change of ``osr``, the area aim, and the words' gain error from the resonator.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 18
     - serious
     - With the bit entering as +1 or -1 the filter reaches +R^3 on an all-ones window, which wraps to -2^24 in 25 bits at R = 256, and a 24-bit word cannot hold +2^23 at any R. Positive full scale would read as negative, and the loop gives all-ones windows near vrefp in normal use.
     - The bit enters as 0 or 1, so 25 bits hold 0 to R^3. The signed result 2y - R^3 is formed in 26 bits, scaled to +/-2^23 and saturated to 2^23 - 1 and -2^23.
     - the logic bench's all-ones and all-zeros cases at each R (2^23 - 1 and -2^23 exactly), and its bit-exact comparisons against the Python reference; the planted fault ``tests/faults/decimator_r64_scale_half.patch`` (the R = 64 words scaled by 2^4), caught by ``logic_bench``
   * - 19
     - serious
     - CI time. The plan halved a transient measured on a loaded machine, the configurations ran one after another, and the macro's flat extraction without merged fingers would cost about 1.4 times a merged run.
     - Run times recorded on a quiet machine with the load stated, the configurations run side by side in ``make test``, and the macro's run on a merged extraction that holds all of Magic's capacitance. Budget 30 minutes on 8 cores and 150 CPU-minutes in all.
     - CI's wall and CPU time in the README, with the machine's load; the side-by-side runs of ``make test``
   * - 20
     - moderate
     - The decimator did not see ``test``. During a screen at R = 64 ``drdy`` pulsed about 49 times with words of the test inputs, whatever ``vin`` was, and the words for about 200 cycles after the screen still mixed test bits.
     - While ``test`` is high the filter is held clear and ``drdy`` stays low. When ``test`` falls the filter restarts and its first three words are not flagged.
     - the logic bench's screen case on ``flands_digital`` around the model, which fails on any ``drdy`` during the screen or within three words after it and compares the words after those with the reference
   * - 21
     - moderate
     - A fully differential version with today's capacitors on each side gains only 3 dB on kT/C and sampled thermal noise, which leaves about 85.3 dB at ss_hot even with no 1/f noise and no distortion, under the 86 dB stretch figure.
     - The first integrator's capacitors grow about twice on each side, ota1's current only as far as settling needs, and 1/f noise is removed by chopping or correlated double sampling. The version gets its own plan and review.
     - the review of the fully differential version below, and ``fd_sndr_stretch`` on the model of ``flands_fd``, whose Cs1 and Ci1 are twice today's on each side

Review of the fully differential version
----------------------------------------

The plan for ``flands_fd`` was reviewed on its own, with the specification, the rest of the plan, its locked limits and the single-ended netlists and design notes. No circuit was simulated. It held for the test-mode fractions with side n's reference enables exchanged (640 and 384 counts), the DAC polarity on side n, the kT/C term, the noise table's total, the adaptive tail's ceiling (I0/(1 - A), about 84 uA, so it cannot latch), and ota1's current budget.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 22
     - serious
     - In each subtraction node of the adaptive bias one copy sources and the other sinks. Mismatch decides which loses, and in that branch the sink cannot get its current, so its node falls to tens of mV and the sink sits in triode in every mismatch sample. At vcm +/- 0.35 V one branch loses by construction.
     - An nMOS follower from vdd clamps each subtraction node about 100 mV above the sink's VDSAT and carries the shortfall. Its gate sits below the adaptive diode's VGS, so it never takes the excess. Checked at 1.98 V too.
     - ``sat_margin_mv`` of ``fd_int1_ac`` and ``fd_int2_ac`` over every OTA device above 1 % of the largest current, the clamps, copies and trim sinks included, at every corner; ``fd_int1_mc_saturation`` and ``fd_int2_mc_saturation`` (30 samples at ss_cold, 1.6 and 1.55 V)
   * - 23
     - serious
     - The hold loop's crossover nearly doubles. In phi1 int1 drives mostly Cs2, which stays 1.2 pF a side, while Gm doubles, so the loop crosses near 40 MHz against a pMOS diode-node pole that the extra gates pull near 35 MHz. The output chopper adds a pole near 100 MHz.
     - ota1's pMOS diode node and nMOS mirror are sized for poles at 80 MHz or more, with mirror L about 0.5 um (chopping removes the 1/f noise that set L = 1 um), VSG at most 1.2 V at ss_cold, and the output chopper's resistance counted.
     - ``fd_int1_pm_hold`` and ``fd_int1_gain`` at every corner
   * - 24
     - serious
     - The switched-capacitor common-mode feedback starts 0.35 to 0.55 V off. After the supply ramp Cc is discharged, so the outputs settle near vbcm, and each Cc/4 refresh keeps 0.8 of the error: 115 mV at the first counted phi1. The same start-up follows every test-mode reset.
     - Cc is precharged while rst is high (vcm on the outputs, which equal the summing nodes with Ci shorted, and vbcm on the trim gates), and the refresh capacitors are Cc/2.
     - ``fd_startup`` (``fd_modulator.cm_error_mv``) at every corner, from a supply ramp with every node discharged and a reset
   * - 25
     - serious
     - CI time. A whole fully differential transient costs about twice today's, and ``fd_modulator`` runs its block benches and the model after it on the same core, over CI's 30 minutes. A sparse solver alone gains about 15 %.
     - A 16-cycle pilot of ``flands_fd`` at ss_cold and ff_hot before the sizing is frozen sets the bench's minutes. The levers that cut device evaluations and Newton iterations are measured for run time and for their effect on the ones count, and adopted for the whole-modulator transients only once every corner counts within one of the reltol = 1e-4 run.
     - the pilot's record and the tolerance comparison in ``doc/design_notes.rst``; CI's wall and CPU time in the README
   * - 26
     - moderate
     - The input chopper's thermal noise was left out. Two ``flands_tg`` switches in series with ota1's gates (up to 6.4 kOhm each at vcm) nearly double ota1's input noise, which gives about 85.8 dB instead of 86.6 dB.
     - The input switches are sized for noise (``flands_fd_switch``, about 640 Ohm at ss_cold), and their capacitance and charge injection count in beta and in the offset.
     - ``fd_sndr_stretch`` on the model, whose thermal term comes from the ``.noise`` of ``fd_int1_ac``'s circuit with the chopper switches closed
   * - 27
     - serious
     - Steps ending 0.4 V from vcm a side, ss_cold: slewing pushed 9/8, pulled 7/8; the common mode rose 85 mV, returned slowly: 0.114 %.
     - Sinks mirror all of B; fixed pushes feed the trim.
     - ``fd_int1_settling``'s edge-of-range steps
   * - 28
     - moderate
     - ota1's falling steps to 0.48 V below vcm, ss_cold: slew-limited, 0.097 % against 0.1 %, under 1 ns of margin.
     - An adaptive tail as in the fd OTAs: dead zone 1.5, A = 0.79.
     - ``int1_settling``'s edge-of-range steps
