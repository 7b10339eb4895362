Design notes
============

Each entry is a failure met while the first circuit was designed, with its cause and the fix. Figures are from the schematic unless an entry says otherwise.

Second integrator's hold loop at 13 degrees
-------------------------------------------

``int2_ac`` printed ``pm_hold_deg`` of 12.4 to 13.6 deg at all four corners, with the hold loop crossing unity near 90 MHz. In phi1, Ci2 alone closes the loop and the only load is the comparator's input and about 0.1 pF of wiring, while the plan assumed 0.7 pF. Two MIM units (0.6 pF) from the output to vss now sit inside ``flands_int2``. The hold loop crosses near 25 MHz with 57 to 63 deg, and the integrating loop still settles to 0.02 % in ``int2_step`` at ss_hot.

Loop gain at 180 degrees at the bottom of the sweep
---------------------------------------------------

The first ``int1_ac`` run failed in the phase-margin reader, which found the loop gain at 180 deg at 10 Hz. The 1 GH inductor that closes the loop at DC resonates with the integrating capacitor between 1 and 30 Hz, so the loop gain is not yet the amplifier's there. The AC sweeps now start at 1 kHz, where the loop gain equals the OTA gain times the capacitive feedback factor within 1 %.

Table gm against the model's gm
-------------------------------

The table script's self-check found the terminal gm 8.6 % below the model's gm in triode and strong inversion, where the diffusion resistance matters. The check now covers saturation in weak and moderate inversion, where the two agree within 2.5 %, and the tables use d ln(ID)/dVGS as the sizing method does.

Early voltage between body-bias points
--------------------------------------

VA came out 10 % wrong between body-bias points because gds was interpolated linearly while ID was interpolated on a log scale. ID, gm and gds are now all interpolated on a log scale.

1/f noise of the output mirror
------------------------------

With nfet_01v8 for M7 and M8, ota1's in-band 1/f noise was 12.6 to 13 uV. That device's flicker coefficients are several times those of nfet_01v8_lvt. M7 and M8 are now nfet_01v8_lvt at L = 3 um, which gives 6.4 to 7.3 uV (still above the 6 uV share, see below).

Input pair loading the summing node
-----------------------------------

A pair of L = 2 um and W = 78 um put about 0.5 pF on the summing node and cut the feedback factor. The sizing script caps the pair's estimated input capacitance at 0.25 pF, which gives L = 1 um and about 0.19 pF.

Tail current short at ss_cold
-----------------------------

With L = 1 um, ota1's tail gave 37.2 uA at ss_cold because M10 sits at VDS = 0.2 V against M9's 0.63 V. At L = 2 um the tail gives 37.6 uA, which keeps B * Itail above the 36 uA that slewing needs.

Failed ngspice writes pass silently
-----------------------------------

ngspice exits 0 after a failed ``write``. The table and sizing scripts now scan the log for errors and check the raw file before they read it.

Comparator kicked its own input
-------------------------------

The first StrongARM decided +1 mV wrongly. The input pair's channel charge pulled the second integrator's output, an OTA with 0.5 pF and feedback, down by up to 57 mV during the decision. Both inputs are now sampled onto 0.13 pF MIM capacitors while clk is low, and a long-channel stage delays the strobe by 2 to 4 ns, so the inputs are isolated before the latch fires and reconnected only after it has reset.

Residual kick at reconnection
-----------------------------

A 6 to 11 mV kick remained when the inputs reconnected, because the floating tail recharged slowly through the still-conducting pair. A pFET now precharges the tail as well, so the pair is fully off and its charge returns to the sampling capacitors. The kick is 0.8 to 1.1 mV in ``comparator_tran``.

Comparator repeated its last bit at ff_hot
------------------------------------------

At ff_hot a +/-0.2 mV input repeated the previous decision, because a NAND input's load depends on the bit it holds and so unbalanced the latch. A ``buf_1`` now sits between each latch node and the SR latch.

Small decisions set by the simulator
------------------------------------

At ngspice's default tolerance the integration error near the decision is about 1 mV, so a +/-0.2 mV input was decided by the solver. ``comparator_tran`` runs at ``reltol=1e-5``. The project runs every other bench at ``reltol=1e-4``, so the whole-modulator deck resolves the comparator to a few hundred microvolts, which acts like a small extra comparator noise.

Late p1 from the clock generator
--------------------------------

p1 first came about 24 ns after clk at tt, because p2 fell only after passing both delay chains. The gap delay now acts only on rising edges and the lead delay only on falling edges, each through a NAND with a delayed copy of itself.

Gap at fast, cold and high supply
---------------------------------

A one-off run at ff, 1.98 V and -40 C, outside the locked corners, gave a non-overlap gap of 5.7 ns. The delay stages went from L = 4 and 2 um to 4.5 and 2.5 um, which gives 6.7 ns there.

Enable pulses in the control bench
----------------------------------

The control bench's bit first changed 12 ns after clk, before p2d had fallen, and made real pulses on the DAC enables. It now changes 30 ns after clk, once p1 has risen, as the comparator's bit does. The overlap check also missed a pulse on a switch that had just opened; it now checks both the opening and the closing switch.

Open: sampled thermal noise of ota1
-----------------------------------

The plan's noise table assumed an excess noise factor of 2/3. The kit's thermal noise model gives 1.2 to 2.0, so the white floor from ``.noise`` puts ota1's sampled thermal noise at 8.45 uV in band at ss_hot, against the 5.8 uV share. The figure does not fall with current, so sizing cannot mend it. It is carried to the model, where ``sndr`` will show whether the 1.8 dB of margin holds. The lever named by the plan is the resonator, and a larger Cs1 and Ci1 is the other.

Open: 1/f noise and mirror poles of ota1
----------------------------------------

ota1's in-band 1/f noise is 6.4 to 7.3 uV against a 6 uV share, and the mirror poles sit at 2.0 times the hold loop's unity-gain frequency (2.5 times for ota2) against the plan's 3 times. Longer mirrors lower the 1/f noise and lower the poles further, so both stand. The hold loops still show 49.5 deg or more in ``int1_ac`` and ``int2_ac``.

Pilot stopped after its first corner
------------------------------------

``make pilot`` ran ss_cold and then stopped, because ``signoff sim`` exits 1 while the row ``model_agreement`` has no figure, and make ends a recipe at the first failing line. The pilot now runs both corners, prints each corner's ngspice CPU time, and returns the worst exit status at the end; ``make modulator`` prints its CPU time before returning the status.

Noise estimate short of 82 dB at ss_hot
---------------------------------------

The noise table of ``make noise`` (2026-12-25; schematic ``.noise`` and AC runs with the difference-equation loop, nothing extracted) must reach 82 dB at both slow corners. Three attempts were recorded.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss_cold
     - ss_hot
     - Outcome
   * - Resonator, and Cs1, Ci1 and Cr scaled by 1.25 through a 13.64 um unit, ota1 unchanged
     - 83.05 dB
     - 81.86 dB (81.98 dB with the schematic's estimated wire loads)
     - taken
   * - Also ota1's M3 to M8 at 1.5 times the gate area (scaled copies, ``.noise``)
     - 83.25 dB
     - 82.06 dB
     - rejected: the hold loop's pole ratio falls from 1.99 to 1.50 and its estimated margin by 6 deg, while ``int1_ac`` already measures about 6 deg under the estimate, so ``int1_pm_hold`` would fall under 45 deg
   * - Also the pair, M1 to M8 at 1.5 times
     - 83.50 dB
     - 82.45 dB
     - rejected: the same, and the pair's input capacitance rises to 271 fF

The best figure kept is 81.86 dB at ss_hot, 0.14 dB under the aim and 1.86 dB over the specification's 80 dB. The cause is ota1's sampled thermal noise (8.50 uV) and 1/f noise (7.40 uV), which no lever moves by more than a few tenths of a decibel without costing the hold loop's margin. The distortion row is the plan's 3 uV budget, not a measurement, and the mean of sixteen seeded runs has a standard error of 0.16 dB. The model's multi-seed SNDR run will judge the design.

Tap-ring contacts at the corners
--------------------------------

The first layout of ``flands_int1`` broke licon.2 and ct.2 in both decks (14 places in KLayout's): the contacts of a ring's horizontal and vertical sides overlapped at the corners. The vertical sides now start their contacts 1 um from each corner. Run: ``signoff run signoff/flands_int1.toml --only drc,lvs``, 2026-12-25.

Third-metal notch at the array escapes
--------------------------------------

m3.2 and met3.2 failed at the summing-node escape under the capacitor array, where a 0.4 um drop met the 0.5 um pads of its via stack and left a 0.05 um notch. The drops from the array are now as wide as the pads.

Latch-up distance in the four-row nMOS group
--------------------------------------------

Magic's LU.2 (n-diffusion within 15 um of a p-tap) failed in 16 places in ota1's nMOS group, whose four rows sat inside one ring. A tap strip now runs between every two rows of a group, joined to the ring at both ends.

Saturation margin on the extracted netlist
------------------------------------------

``int_ac.py`` demanded exactly the OTA's ten devices and stopped on the extracted ``flands_int1`` with 93, one for each finger (``signoff sim signoff/flands_int1.toml int1_ac --corner ss_cold``, 2026-12-25). It now also accepts the finger total that it reads from the OTA's schematic netlist (93 for ota1, 25 for ota2), and nothing else; the switches and the shorted dummies carry no current and stay out. The extracted margin is 104.2 mV at ss_cold.

Bias and load cells in the drawn configurations
-----------------------------------------------

Listing ``flands_bias`` and the load integrator as cells without a layout made ``int1_pm`` read "met on the schematic" and fail. The configurations of the drawn integrators now give the bias, the load integrator and the comparator (with the kit's gate netlists) as SPICE includes, so that the row judges the drawn block alone.

Resonator wiring beside the summing node
----------------------------------------

The first extraction of ``flands_int1`` coupled the resonator's bottom plate to the summing node by 4.3 fF and y2's input to the sampling top plate by 4.1 fF, both through neighbouring tracks and columns in the switch block. Both charges reach the summing node in phi2, as Cr's does, so they would have added about 8 fF to the resonator's 10 fF. The switch block now orders its tracks and columns so that ``res`` and ``rbot`` run far from ``sum`` and ``top``; both couplings are now under 1.5 fF (``signoff run signoff/flands_int1.toml --only drc,lvs,pex``, 2026-12-25).

Open: settling margin lost on extraction
----------------------------------------

The extracted integrators settle 4 to 5 times worse than their schematics, though both rows still hold. The step is slew-limited at ss_cold, and the extraction adds load on the OTA's output in phi2: the MIM units' plate-edge capacitance (608 fF from fb to sum, 146 fF from the Cs bottom plates to their top plate, each about 5 % of its array, so the coefficients keep their ratios) and 119 fF from the Ci bottom plates to the substrate. Removing any one of these from the extracted netlist gives back only part of the margin (0.087, 0.069 and 0.079 %). The wiring inside the OTA costs nothing measurable.

.. list-table:: Settling error, 200 ns into phi2 (``settle_error_pct``)
   :header-rows: 1

   * - Block
     - Schematic, ss_cold
     - Extracted, ss_cold
     - Extracted, ss_hot
   * - flands_int1
     - 0.0208 %
     - 0.0900 %
     - 0.0514 %
   * - flands_int2
     - 0.0152 %
     - 0.0804 %
     - 0.0724 %

Schematic: ``signoff sim signoff/flands.toml BENCH --corner ss_cold --samples 0`` with the wire loads removed; extracted: the same on a copy of that configuration with both integrators' layout keys, 2026-12-25. The specification's limit is 0.1 %. The lever is the OTAs' slew current; no device size was changed.

Hold margin needs the drawn output load
---------------------------------------

Without its estimated wire loads, the schematic of ``flands_int1`` gives ``pm_hold_deg`` of 43.4 deg at ss_cold, under the specification's 45 deg: the 195 fF on fb and 22 fF on out had been loading the hold loop. The extracted block gives 50.1 deg there, with 119 fF from fb to the substrate and its wiring. The integrators' rows are only meaningful on the drawn blocks from now on.

Clock and comparator benches lost the switch cell
-------------------------------------------------

Once the integrators became cells with their OTA and switch files, ``flands_tg`` was no cell of its own, and ``clockgen_tran`` and ``comparator_tran``, which load the phases with it, stopped with "unknown subckt" at every corner. Both decks now include ``circuits/flands_tg.spice``, as ``control_tran`` does. Both then ran at all five crossing corners with every row met, for example ``clock_gap`` 14.87 ns and ``comparator_delay`` 5.30 ns at ss_cold (schematic, ``python3 crossings/run_crossings.py -j 2``, 2026-12-25).

Extracted modulator transient 1.5 times slower
----------------------------------------------

The 16-cycle modulator pilot at tt took 197 s with Magic's extraction of both integrators against 133 s on the schematic (``rusage all`` in copies of the pilot's deck, three runs side by side, 2026-12-25). Both runs took the same 46,000 Newton iterations over 8,400 accepted timepoints, so the cost lay in each iteration: matrix load 140 s against 99 s and factorisation 29 s against 15 s. Magic gives every finger its own instance (135 MOSFETs in ``flands_int1`` instead of 40), each with its own internal nodes, which add 600 equations (2921 against 2321), and the 447 wiring capacitors add matrix entries (2254 fill-ins against 1870). ``tools/merge_fingers.py`` now merges the parallel fingers of each device into one instance with ``nf`` and the summed junctions, and keeps every capacitor. The same pilot then took 147 s, 10 % over the schematic, with 2351 equations, and ``int1_ac`` moved by 0.4 deg of hold margin (49.73 against 50.14 deg at ss_cold). The drawn configurations still simulate Magic's own netlist.

Whole-modulator bench past its 30 minutes
-----------------------------------------

With the extracted integrators the 260-cycle ``modulator`` run at tt timed out at the bench's 30 minutes, twice, while three DC-range runs shared the machine. A copy of the configuration with a longer limit (``signoff sim build/scratch_long.toml modulator --corner tt --samples 0``, 2026-12-25) finished in 2092 CPU-s with 159 ones. Side by side, the extracted pilot with merged fingers costs 10 % more than the schematic's (see above), so most of the growth from the 952 s recorded earlier is the machine's load: the previous design's own 16-cycle pilot took 107 s here against 54 to 64 s when it was first recorded. The bench now allows 75 minutes, about twice the measured run.

Summing-node noise counted eight times over
-------------------------------------------

The model's first noise run integrated the summing node's ``.noise`` against vcm over 10 Hz to 1 GHz in the integrating phase of ``flands_int1``, and gave 174 uV a sample at ss_hot, which would have put the sampled thermal share near 15 uV in band and the SNDR under 80 dB. Most of it lay above 10 MHz, from the switches and the 200 ohm source of vcm, and moves both plates of Ci1 together: it leaves no charge behind when phi2 ends. The model now takes the thermal sample from the noise across Ci1 (``v(out,sum)``), 22.6 uV a sample at ss_hot, and keeps the summing node's own spectrum for the 1/f part alone. Referred to the input, the sample gives 8.0 uV in band, against the 8.50 uV of the noise estimate (``benches/model.py`` on ``signoff sim signoff/flands.toml model --corner ss_hot --samples 0``, extracted integrators, 2026-12-25).

Integrator steps start from the far side of a jump
--------------------------------------------------

Fitting an exponential tail to ``int1_step`` failed: at the phase edge the output jumps about 0.76 V against its final direction with the summing node, slews about 1 V at 11 V/us and overshoots by 0.1 % before it settles, so no clean tail lies between 3 % and 0.1 % of the net change. The fit now takes the slewing excursion from the far end of the jump (4.2 times the net change for int1 and 3.0 times for int2 at ss_hot), the slew rate as the steepest 5 ns slope after the jump, and the time constant from the times at which the output first comes within 3 % and 0.1 % of that excursion. The model slews over the same multiple of each step.

Icarus mis-executes a case over a string
----------------------------------------

The model's parameter reader first matched each name with ``case (name)``. Icarus Verilog 13 reports ``%cmp/u operand width mismatch``, takes the first branch for every line, sets only ``vdd`` and exits with status 0, so the logic bench's offset die ran as a good die. The names are now compared one by one with ``if``, an unknown name stops the run with ``$fatal``, and ``tests/test_model.py`` checks both.

Second harmonic over its budget at ss_hot
-----------------------------------------

With every noise source off, the model at ss_hot leaves 3.41 uV of in-band harmonics at -6 dBFS against the plan's 3 uV distortion budget (2.76 uV at ss_cold). Most of it is the second harmonic from the quadratic term of ota1's summing-node error: the single-ended OTA's gain is 47.3 dB at vcm and 45.0 dB at +0.35 V but 46.4 dB at -0.35 V. Scaling that term, the budget allows 0.79 times the fitted nonlinearity at ss_hot (``make sndr``, model, 2026-12-25). The SNDR row keeps 2.4 dB on the CI seed and 1.5 dB on the mean of eight seeds, so no circuit was changed. More output resistance in ota1's output branch, or a smaller y1 swing, would be the levers.

Every decimator output unknown in the stream bench
--------------------------------------------------

The first run of the decimator's stream bench reported an unknown output after every clock edge, while a monitor showed ``data`` and ``drdy`` at 0 from the first edge in reset. Icarus Verilog 13 can return 1 from ``$isunknown`` on a concatenation of known signals: it did on ``{drdy, data}`` in the bench's automatic task, and in a small test on a known bit and word from an initial block and from a static task, though not from an automatic one. It also returned 1 for known bits selected by a computed index such as ``v[8 - i]`` in the digital block's decimator bench. The stream bench now tests each signal on its own, the decimator bench indexes its output bits directly from bit 0, and the test-mode benches keep their per-bit loops.

Decimated SNDR floored by the window
------------------------------------

The first run of the model bench through the decimator printed 81.15 dB at R = 128 and ss_hot, 1.3 dB under the bits of the same run, although the filter's droop should leave the words slightly better. The symmetric Blackman window that the 65,536-bit measurement uses leaks a coherent tone into every bin about 85 dB down on a 512-word record (79 dB on 256 words), which floors the measurement near the figure itself. The words' record now takes the periodic Blackman window, which leaves a noiseless tone 140 dB above its floor, and ``decimated_sndr_db`` reads 83.47 dB on the same run (``signoff sim signoff/flands.toml model --corner ss_hot --samples 0``, model, 2026-12-26). The bits keep their window, so ``sndr_db`` did not move.

Stream bench started the filter one bit late
--------------------------------------------

``decimate()`` first wrote a held line ahead of the stream. The stream's first line then changed ``osr`` from the held code, which is itself a restart, so the filter started with the stream's second bit, and n·R bits gave n − 4 flagged words instead of n − 3. The RTL and the reference agreed, because both saw the same stimulus. The line ahead of the stream now carries the stream's own ``osr``, so the restart falls on it, and a test checks the word count from the stream's first bit.

Open: words' linearity past 0.72 of full scale
----------------------------------------------

The DC transfer of the words at R = 128 bows by about ±140 ppm of full scale within ±0.63 of full scale and steepens to about ±400 ppm at ±0.9 (``make sndr``, model and decimator RTL, 2026-12-26). A 65,536-cycle DC run of the model at −0.9 of full scale takes y2 to 0.600 V, the model's assumed output limit, and y1 to 0.460 V, beyond the ±0.4 V that the loop's scaling was set for, which holds only for a sine of 0.9 of full scale. No row judges DC linearity, so no circuit was changed. A steady input beyond about ±0.7 of full scale is outside the range in which the datasheet's linearity holds.

Flow stopped under the side-by-side sign-off
--------------------------------------------

The first CI run with the configurations side by side (``.ci/run`` on a clean clone of commit 23f73eb, 2026-12-26) failed the three flow rows. ``make test`` now starts the configurations with ``make -j``, whose ``MAKEFLAGS`` (jobs and jobserver) passed through ``signoff`` to the stock flow's own ``make``, which then stopped at once on ``No rule to make target ... 2_1_floorplan.sdc``. ``benches/flow.py`` now starts the flow's ``make`` without the caller's ``MAKEFLAGS``, ``MFLAGS`` and ``MAKELEVEL``, and a test runs it under a calling ``-j`` and jobserver. The flow bench, started from a ``make -j 3`` recipe, then routed the block as before (setup slack 381.6760 ns, hold slack 0.2143 ns, no violation).

Fully differential OTAs: adaptive tail on at balance
----------------------------------------------------

The first flands_fd_ota1 drew 152 uA at tt against its 140 uA budget, and its tail carried 46 uA at balance instead of about 40 uA (schematic, plain ngspice bench). In each subtraction node the pMOS copy of one side sees about 1.3 V across it against its diode's 1.05 V, and the nMOS copy sees about 0.5 V against its diode's 0.7 V; at L = 0.5 um and L = 1 um that gives the source about 20 % more than the sink, so both nodes won at once and each adaptive diode fed about 2.5 uA into the tail. The nMOS copy's finger is now 1.5 times the width of its mirror's finger, a dead zone: at balance both nodes lose, sit on their clamps and the adaptive tail carries nothing, and at 0.3 V of input the tail still rises to 2.1 to 3.2 times its quiescent value. The feeds into the nMOS diodes also carry half a side, and ota1 now draws 107 to 114 uA at the four corners.

Fully differential OTAs: pull-down short of the slewing current
---------------------------------------------------------------

With A = 0.5625 (9 adaptive fingers) flands_fd_ota1 gave 74 uA of push and 68.5 uA of pull on its outputs at ss_cold with 0.3 V of input (schematic), against 80 uA a side. The adaptive tail reaches about 0.9 of its ideal ceiling I0/(1 − A), and the pull-down is only the 7 main fingers of each sink, because the trim finger's gate sits at the common-mode feedback's level and keeps its quiescent current. The adaptive tail device now has 11 fingers, A = 0.69 in both OTAs, which gives 84 uA of pull at ss_cold (1.55 V) to 111 uA at ff_hot in ota1, and 20.9 to 29.1 uA in ota2 against its 20 uA.

Fully differential OTAs: mirrors 3.5 times off in a bench without per-finger binning
------------------------------------------------------------------------------------

A first plain ngspice bench of flands_fd_ota2 put 41 uA in one output sink and 1.2 uA in its diode, and the kit's model check failed outright ("Dsub is negative") on some nfet_01v8 instances such as 1.15 um fingers at L = 1 um in 4 fingers. Without ``set ngbehavior=hsa`` ngspice picks a model bin from the total width, so a multi-finger device of narrow fingers gets the parameters of a wide one. The project's own runs and signoff set that behaviour; the scratch benches now do so too, every mirror's current per W/L then agrees within 0.1 % across finger counts, and the netlists were left as sized. A bench of the fully differential blocks must set it too.

Whole-modulator transient at half the CPU time
----------------------------------------------

The ``modulator`` deck now carries ``.option reltol=1e-3 method=gear klu`` after its includes, which overrides the configuration's ``reltol=1e-4`` for this deck alone. Each corner's ones count over the 256 counted cycles stays within one of the ``reltol=1e-4`` run, and ngspice takes about half the CPU time. The bits themselves part after some tens of cycles, because a decision resting on microvolts can go either way, so compare counts, not bits. Trapezoidal integration at ``reltol=1e-3`` put y1 0.5 V off: if you loosen reltol, keep gear.

Runs of 2026-12-26, extracted integrators (merged fingers) with the other blocks schematic, 260 cycles at +0.25 of full scale. The new setting ran as ``signoff sim signoff/flands.toml modulator --corner CORNER --samples 0 --out /tmp/fd_tol/CORNER``; the ``reltol=1e-4`` reruns ran ngspice by hand on a copy of the same generated ``modulator.sp`` without the option line. Other simulations shared the 8-core machine throughout, two of these runs at a time beside them (``uptime`` load average 0.4 when the first run started, 2.3 to 4.9 at the later starts and ends), so the CPU times compare with each other and not with CI's quiet-machine figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ones, ``reltol=1e-4``
     - CPU-s, ``reltol=1e-4``
     - Ones, ``reltol=1e-3 method=gear klu``
     - CPU-s, ``reltol=1e-3 method=gear klu``
   * - tt
     - 159 (rerun; CI: 159)
     - 890 (rerun); CI: 800, quiet
     - 160
     - 443
   * - ss_cold
     - 160 (CI, commit 77cf89e)
     - CI: 785, quiet
     - 160
     - 442
   * - ss_hot
     - 160 (rerun)
     - 784 (rerun); CI: 761, quiet
     - 160
     - 390
   * - ff_hot
     - 159 (CI, commit 77cf89e)
     - CI: 796, quiet
     - 159
     - 397

First fully differential integrator settling 1.26 % at ss_cold
--------------------------------------------------------------

The first ``fd_int1_step`` at every corner (``signoff sim signoff/flands_fd.toml fd_int1_step``, schematic, 2026-12-26) settled to 1.26 % at ss_cold and 0.43 % at ss_hot against 0.1 %. Two causes showed in the waveforms. The adaptive tail's diode and tail devices were fingers of M9's unit at L = 2 um, about 1 pF on each subtraction node, which a copy of an eighth of a side charged at about 5 mV/ns, so the adaptive current arrived some 100 ns into the slew. They now keep M9's W/L at L = 0.5 um, a sixteenth of the gate area, and the slew reaches about 82 uA a side within a few ns (0.67 % at ss_cold). The switches were then the rest. The first integrator's capacitors are twice the single-ended ones while its switches were single ``flands_tg`` gates, so each switch's RC in the integrating loop had doubled, and the settling tail ran with a 34 ns time constant. The bottom-plate and top-plate switches are now ``flands_fd_tg`` gates of twice the width (0.111 % at ss_cold, 0.053 % at ss_hot), and the summing-node side of the top plate takes three of them (0.060 % at ss_cold).

The same setting on the fully differential modulator
----------------------------------------------------

``fd_modulator`` builds its deck with the same option line. Before it was adopted there, each corner ran once with it (in ``signoff run signoff/flands_fd.toml -j 4``) and once at the configuration's ``reltol=1e-4`` (the same bench through a scratch copy of the configuration whose command left the option line out), 2026-12-26, schematic, 10 us supply ramp, then 260 cycles at +0.25 of the differential full scale. The eight runs and the rest of the configuration shared the 8-core machine (load average 7.4 to 8.1), so the CPU times compare with each other only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ones, ``reltol=1e-4``
     - CPU-s, ``reltol=1e-4``
     - Ones, ``reltol=1e-3 method=gear klu``
     - CPU-s, ``reltol=1e-3 method=gear klu``
   * - tt
     - 160
     - 2125
     - 160
     - 1083
   * - ss_cold
     - 160
     - 2188
     - 160
     - 1173
   * - ss_hot
     - 160
     - 1967
     - 160
     - 1011
   * - ff_hot
     - 160
     - 1925
     - 161
     - 1148

Every count lies within one of the ``reltol=1e-4`` run. The common-mode figure ``cm_error_mv`` moves by up to 6 mV between the two settings (52.38 against 57.61 mV at ss_hot), because it is read at single instants of a waveform that each setting steps differently; read it with that spread in mind.

Fully differential pilot
------------------------

``make fd-pilot`` (16 cycles after the 10 us ramp, schematic, 2026-12-26, the two corners side by side on an otherwise idle machine) took 66 CPU-s of ngspice at ss_cold and 56 CPU-s at ff_hot, and 3.6 and 3.1 minutes in all with the model's block benches. The whole 260 cycles then took 1011 to 1173 CPU-s under a load of eight (table above), about twice the single-ended transient under the same setting. ``fd_modulator`` allows 60 minutes a corner.

Operating points of the closed fully differential benches
---------------------------------------------------------

In ``signoff run signoff/flands_fd.toml`` three of the 30 offset samples at tt and 10 of the 30 samples of ``fd_int2_ac`` at 1.55 V failed their operating point ("Transient op failed"), and ngspice's transient fallback carried others. With both outputs fed back to the inputs through the 1 GH closures, the benches also hold an all-off solution, with the outputs and the tail near 0 V. ``fd_ota_offset`` now starts from ``.nodeset`` values at mid-rail on the outputs, and ``fd_int1_ac`` and ``fd_int2_ac`` from the outputs' levels and 0.65 V on ``cmfb``; the 30 offset samples converge (sigma 2.86 mV for ota1 at tt), and so do all 60 samples of ``fd_int1_ac``.

This is not yet mended for ``fd_int2_ac``: three of its 30 samples at ss_cold (sample 13 among them, at 1.6 and at 1.55 V) still land on the all-off solution, where only M9 conducts, and the saturation-margin reader refuses them, so ``fd_int2_mc_saturation`` and ``fd_int2_mc_gain`` have no figure. In the circuit the switched-capacitor feedback is precharged to vcm during reset and cannot reach that state; the state belongs to the bench's DC closures, which tie the summing nodes' common mode to the outputs'. A closure that held the summing nodes' common mode at vcm through behavioural sources was tried and dropped: it converged at the nominal point but left 25 of 30 samples on railed, non-physical operating points (outputs above vdd), a sign that ngspice's gmin stepping failed on it.

Second fully differential OTA out of common-mode trim
-----------------------------------------------------

In the same run 16 of 30 mismatch samples of ``fd_int2_ac`` at ss_cold stopped in the saturation-margin reader, which found only 20 or 21 of ota2's always-on devices conducting. The two trim fingers had fallen to about 1 % of the largest current: with one finger in eight on ``cmfb``, the common-mode loop had used up its range against the push and sink mismatch that the pMOS and nMOS mirrors' differing VDS leave at L = 0.5 um, and the output common mode sat 26 to 45 mV low at the four corners even without mismatch (``fd_ota_offset``'s ``common2_mv``). A quarter of each sink now trims (six fingers on the mirror, two on ``cmfb``, one 8-finger sink in all). The common mode sits 12 to 21 mV low at ff_hot and ss_hot, and ``fd_int2_step`` still settles to 0.040 % at ss_cold, where the smaller mirror share slows the pull-down.

Second fully differential OTA's offset over its row
---------------------------------------------------

``fd_ota_offset`` gives ota2 an offset of 8.45 mV sigma over 30 samples at tt (``signoff run signoff/flands_fd.toml``, schematic, 2026-12-26) against the project's 4 mV row, which the single-ended ota2 meets at 2.74 mV. The fully differential ota2 runs a 5 uA tail, half of the single-ended one's, and its pair of 11.5 um by 1 um was sized for gm and its mirrors at L = 0.5 um for their poles, so both the pair's and the mirrors' mismatch grow. The offset only shifts y2's centre, which the comparator's own 25 mV row bounds at the same node, and ota1 carries the offset row of the specification (2.85 mV). The row stays open in ``signoff/pending`` with its figure; a pair of four times the area would halve the pair's share.

Fully differential bench slips
------------------------------

Two slips in the first fd benches were caught on their first runs at tt (schematic, 2026-12-26). ``fd_int1_ac`` stopped on "vector d is not available": ngspice's control language reads ``if $mode = d`` as a comparison with a vector named d, so the probe modes are now numbered (1 differential, 2 common mode). ``fd_ota_offset`` printed an output common mode 214 mV under vcm because, with the AC bench's probe sources removed, nothing tied each output to its integrating capacitor's feedback node; the deck now passes the outputs as the fb ports, and the common mode reads 25 mV under vcm at tt.

Fully differential integrators' layout
--------------------------------------

``layout/flands_fd_layout.py`` draws ``flands_fd_int1`` and ``flands_fd_int2`` with the single-ended script's rows, rings and blocks. The notes below are the failures met while drawing them, each with its cause and fix. Unless a note says otherwise, the runs are ``signoff run`` on copies of ``signoff/flands_fd_int1.toml`` and ``signoff/flands_fd_int2.toml`` whose OTA and integrator schematics lacked the estimated wire loads and whose post script read the extracted netlist, before both were mended (see "Wire loads and the saturation reader on the drawn blocks").

.. list-table:: Drawn fully differential integrators (CI run of commit b3a6dff, 2026-12-26, Magic's netlist)
   :header-rows: 1

   * - Block
     - Size
     - Devices (LVS)
     - Wiring capacitance
     - ``pm_deg``: tt, ss_cold, ss_hot, ff_hot
   * - flands_fd_int1
     - 227.9 x 382.0 um
     - 216
     - 8423 fF
     - 90.64, 102.88, 95.34, 87.71 deg
   * - flands_fd_int2
     - 197.9 x 265.4 um
     - 130
     - 3252 fF
     - 74.86, 84.09, 79.04, 72.99 deg

Latch-up distance in the switch rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first layout of ``flands_fd_int1`` broke Magic's LU.2 in 80 places and LU.3 in 63, all in the switch block (``signoff run signoff/flands_fd_int1.toml --only drc,lvs``, 2026-12-26). Each ring held one row of all 69 switch fingers, with 13 gate tracks above it and 25 strip tracks below, so the diffusion lay more than 15 um from every tap. Side p's switches now take one row and side n's the next, mirrored, with a tap strip between them.

Gates of a row tied to ground by a second dummy
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first LVS of ``flands_fd_int2`` found ``cmfb``, ``ibcm`` and ``vss`` one net (``--only drc,lvs``, 2026-12-26). A row of ota2's mirrors began and ended with two dummies to centre it under the row above. The row drawer ties the gate of any dummy that is not its island's first finger to the island's last strip, so the second dummy's local-interconnect tie ran the length of the row across every gate pad. Each island now has at most one dummy at each end.

Coupling between the sides in the channels
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first extraction of ``flands_fd_int1`` (pex, 2026-12-26) coupled ``rbotn`` to ``sump`` by 3.6 fF against 0.5 fF from ``rbotp`` to ``sumn``: the array's channel ended with the resonator's buses, 3.2 um above the first bus of the blocks' channel, ``sump``. The top channel put ``fbn`` beside ``sump`` (28.4 fF, against 5.0 fF from ``fbp`` to ``sumn``). Each channel now keeps each pair of buses together and lets neighbouring pairs meet on the same side, with the resonator's and the bottom plates' buses between driven nodes. Each resonator bottom plate now couples 0.8 to 0.9 fF to its own summing node and 0.6 to 0.8 fF to the other one, and fb 4.0 and 13.7 fF to the other side's summing node, 0.06 % of Ci1 at most.

Hold margin of the second integrator on its extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted ``flands_fd_int2`` gave ``pm_hold_deg`` of 55.8 deg at ff_hot in ``fd_int2_ac``, against 71.3 deg on the schematic. ota2's mirror fingers are 0.45 and 0.55 um wide, and the block's third-metal verticals and second-metal tracks, which ran its whole height and width, put 70 fF on each diode node against a few fF of gates. The verticals now stop at their lowest via (``draw_block``'s ``trim``), which leaves 54 fF on each diode node and 56.9 deg at ff_hot; the row of 45 deg holds. Tracks cut to the fingers they serve would win more.

Wire loads and the saturation reader on the drawn blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``signoff run signoff/flands_fd_int1.toml --only drc,lvs`` (2026-12-26) failed LVS, and so did the second integrator's: "the schematic holds ideal elements, which can't be drawn". ``circuits/flands_fd_int1.spice``, ``flands_fd_ota1.spice``, ``flands_fd_int2.spice`` and ``flands_fd_ota2.spice`` still carried their estimated wire loads, which a drawn block loses; they are gone, and both layouts match.

``benches/fd_int_ac.py`` then stopped at every corner on the extraction ("no device name starts with 'm.xdut.xota.'"), because the flat extracted netlist names the OTA's devices ``m.xdut.x508`` and lists each finger apart. Like ``int_ac.py`` for the single-ended blocks, it now takes the prefix ``m.xdut.`` where the OTA's names are absent, and accepts the count of conducting devices in devices or in fingers (106 to 141 for ota1).

First fully differential integrator settling on its extraction
--------------------------------------------------------------

The drawn ``flands_fd_int1`` settled to 0.107 % at ss_cold in ``fd_int1_step`` against 0.1 % (``signoff sim signoff/flands_fd.toml fd_int1_step --corner ss_cold``, merged extraction, 2026-12-26), against 0.060 % on the schematic with estimated wire loads. The waveform showed both parts of the settling grown: the differential output slewed until about 100 ns after the phase edge and then settled with a time constant of about 21 ns, with the extracted bottom-plate and wiring capacitance on every node of the loop. The adaptive tail's ratio was the cheap lever, since it costs no quiescent current: 13 tail fingers on the adaptive diode's 2 (A = 0.81, a ceiling of 5.3 times the tail) instead of 11 (A = 0.69) gave 0.077 % at ss_cold, 0.051 % at ss_hot and 0.020 % at ff_hot on the extraction with the OTA's netlist changed alike, and 0.079 % at ss_cold once redrawn and re-extracted. 15 fingers (A = 0.94) gave 0.064 %, but leave the adaptive loop too near its gain of one.

Second fully differential OTA's offset: contributors and resizing
-----------------------------------------------------------------

The 8.45 mV of ota2's offset row (see "Second fully differential OTA's offset over its row") came mostly from its mirrors, not its pair. A deck of ota2 as ``fd_ota_offset`` closes it, at tt without mismatch, with a 1 mV source in series with each gate, gave each device's offset per volt of threshold shift: 0.99 for the pair, 0.53 for the pMOS diodes, 0.31 for the pushes, 0.24 for the feeds, 0.34 and 0.35 for the nMOS diodes and sinks, 0.10 for the trim fingers, and nothing from the adaptive tail, clamps or bias. With the kit's threshold mismatch the shares of the variance were: pMOS diodes 35 %, nMOS diodes 28 %, feeds 14 %, pair 10 %, pushes and sinks 6 % each, trim fingers 2 %. The kit scales nfet_01v8's mismatch by the width and length factors of its corner shift, which makes a 0.9 um by 0.5 um device's sigma 7.8 mV instead of the 5.0 mV that 3.356 mV um over the square root of its area gives; ``tools/sizing.py`` now takes that factor and each device's path into its offset estimate. The same sensitivities, times each device's threshold shift read from the 30 samples' netlists (``delvto``), reproduce every sample's offset within 1.3 mV (8.70 mV sigma against 8.45 mV), so the candidates below were ranked on the fixed samples before they were simulated.

The mirrors' poles set the trade. At a given ratio of the diode-node pole to the hold loop's crossover, the pMOS mirrors' share of the variance depends on the ratio of the mirrors' gm/ID to the pair's, on B, and on the diode node's gate load relative to the diode (1 + B + feed + copy), and not on the current; VSG stays at 1.2 V at ss_cold for the headroom, so lengthening the mirrors at B = 2 traded the offset against the hold margin nearly one for one. The attempts, each on a copy of the project with the candidate's netlist (``signoff sim signoff/flands_fd.toml fd_int2_ac fd_int2_step --corner tt,ss_cold,ss_hot,ff_hot --samples 0``, ``signoff sim signoff/flands_fd.toml fd_ota_offset --corner tt --samples 30``, and ``fd_int2_ac --corner ss_cold --samples 30`` for the last, schematic, 2026-12-26):

#. B = 2, the pMOS mirrors at L = 0.75 um and at L = 1 um, the rest as before: offset 7.07 and 6.40 mV (29 and 28 of 30 samples; ``fd_ota_offset`` found no operating point for the others), least gain 44.06 and 44.37 dB at ss_hot, ``pm_deg`` 80.2 and 74.0 deg, ``pm_hold_deg`` 61.5 and 51.0 deg and ``cm_pm_deg`` 92.7 and 92.6 deg at ff_hot. The nMOS mirrors and the pair kept the offset far over 4 mV.
#. B = 2, pMOS mirrors at L = 1 um, nMOS mirrors at L = 1.5 um with the pair at 15.75 um by 1.5 um, and at L = 2 um with the pair at 20.2 um by 2 um: offset 4.14 mV (29 of 30) and 3.67 mV, least gain 44.38 and 45.65 dB, ``pm_deg`` 69.5 and 66.1 deg, ``pm_hold_deg`` 44.1 and 40.4 deg at ff_hot, under the 45 deg row, with settling 0.030 and 0.028 % at ss_cold.
#. B = 1 on a 10 uA tail (M10:M9 = 4), the pair at 23 um by 1 um, pMOS mirrors at L = 1 um, nMOS mirrors, trim and replica at L = 1.5 um, one trim finger of four, clamp followers 4 um wide: offset 3.34 mV, least gain 48.05 dB (ss_hot), ``pm_deg`` 76.1 deg, ``pm_hold_deg`` 55.2 deg and ``cm_pm_deg`` 92.5 deg at worst, settling 0.027 % at ss_cold, least saturation margin 68.6 mV (ss_hot), and over the 30 samples at ss_cold 70.7 mV and 48.88 dB (65.5 mV and 48.57 dB at 1.55 V). B = 1 on twice the pair current keeps Gm near 190 uS at ss_hot and puts a third of B = 2's gate load on the diode node per unit of Gm. With the followers at 2 um, the longer nMOS copies into the subtraction nodes came within 35.6 mV of triode at ss_hot; 4 um lifts the clamp to 68.6 mV of margin and keeps it 164 mV under the adaptive diode's VGS.

The third is the design. Its hold-loop pole sits at 1.2 times the tables' crossover estimate, under the script's 3x rule, which stands for ota1; the tables put ota2's hold crossover near 48 MHz against 30 MHz in ``fd_int2_ac``, so ota2's hold loop is held to its simulated margin (``hold_pole_ratio`` 1). Its share of the supply rises from 18.3 to 27.4 uA from vdd at tt (``fd_int2_ac``'s operating point), and the sizing script's estimate with the bias and replica currents from 22.5 to 31.6 uA, over the plan's 30 uA for ota2; ``fd_modulator`` at tt takes 163.0 uA against 153.7 uA, inside the plan's 190 uA. The mirrors' gates now hold about 186 fF on each diode node, so the 54 fF of wiring that the drawn block put there (see "Hold margin of the second integrator on its extraction") lowers the diode-node pole by about a fifth instead of 2.6 times.

The whole modulator with the resized ota2 (``signoff sim signoff/flands_fd.toml fd_modulator --corner tt,ff_hot --samples 0`` on the schematic, then ``--corner ss_cold,ss_hot`` with the first integrator's extraction, which the configuration took up between the two runs, 2026-12-26) counts 160, 159, 160 and 165 ones at tt, ss_cold, ss_hot and ff_hot against the model's 160, takes 163.0, 158.4, 164.4 and 167.6 uA, and keeps the output common modes within 32.8, 17.8, 23.8 and 42.5 mV of vcm (47.8 mV at ff_hot before). ``fd_model`` on both integrators' extractions, the second drawn with the resized ota2, gives 87.69 dB at ss_cold and 87.53 dB at ss_hot. The five counts at ff_hot miss ``fd_model_agreement`` (at most 4; three counts before the change) and are each a cycle in which ``dout`` changes about 489 ns after the clock edge instead of 17 ns, at the next phase edge; see "Late comparator decisions at ff_hot: the integration method
-------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------

In the ``fd_modulator`` runs at ff_hot some cycles left ``dout`` at 1 through phi1 while the first integrator's DAC applied a 0 in phi2: three cycles in the CI run of a0cf5f3 and five in the run above, which were every count of their ones errors. In each, ``y2p - y2n`` stood between 2 and 7 mV at the strobe, and ``dout`` changed about 489 ns after the clock edge, when the strobe ended. A NAND latch holds both outputs at 1 while both of its inputs are low, so both latch nodes of the StrongARM staying low together read as a 1 on ``dout`` and leave the decision to the race at reset, which the DAC then uses. With both integrators drawn, the resized ota2 and the first OTA's adaptive ratio at 0.81, the same run at ff_hot (``signoff sim signoff/flands_fd.toml fd_modulator --corner ff_hot``, 2026-12-26) counted 254 ones against the model's 160: the latch stayed balanced in nearly every cycle.

A real latch leaves its balance point within nanoseconds, so the simulator was suspected. The comparator alone at ff (1.98 V, 85 C, plain ngspice, inputs of +2, -2, +4, -4, +7, -7, +1, -1, +3 and -3 mV through 20 kOhm and 0.5 pF, 50 mV and 0 mV above vcm) held ``on`` and ``op`` at 0.914 V together 250 ns into phi1 under ``reltol=1e-3 method=gear`` in the first cycle, and in five of ten cycles with the time step held under 0.3 ns, while ``reltol=1e-4`` (trapezoidal or gear), ``reltol=3e-4`` (trapezoidal or gear) decided every cycle within a few ns and correctly. Gear's second-order formula damps a growing mode once the step is long against its time constant, and at a loose tolerance it keeps the latch on its balance point. Trapezoidal integration at 1e-3 decided every cycle but took +1 and -1 mV the wrong way. The fully differential transient (and ``make supply``'s fully differential deck) now runs at ``reltol=3e-4 method=gear klu``; the single-ended transient keeps 1e-3, whose counts agreed within one of ``reltol=1e-4`` at every corner (see "Whole-modulator transient at half the CPU time"); its runs were not searched for such cycles.

Fully differential DC range: counts over ideal at ff_hot
--------------------------------------------------------

``make fd-dcrange`` (``crossings/fd_dcrange.py``, 516 cycles after the 10 us ramp, 512 counted, 2026-12-26) counted 9 and 10 ones over ideal at -0.5 and +0.5 of the differential full scale at ff_hot on the circuits of commit 677f661, and 4 and 12 on the working tree's circuits of that day, where the model counted within one of ideal: a gap of up to 12 counts against ``fd_model_agreement``'s 4. At ff_hot the ends of the range gave +1 (-0.9) and +3 (+0.9), and every ss_cold run lay within one of ideal and of the model. The transients ran at the bench's ``reltol=1e-3 method=gear klu``.

Every extra one is a late comparator decision. In each run at ff_hot, ``dout`` read 1 at the bench's sample point, 300 ns after the clock edge, and fell to 0 later in the same cycle, in as many cycles as the count's excess or one more: 1 and 3 at -0.9 and +0.9 and 10 and 9 at -0.5 and +0.5 on commit 677f661's circuits, and 5 (an excess of 4) and 12 at -0.5 and +0.5 on the working tree's. No ss_cold run had such a cycle. This is the latch held at its balance point by the integration method (see "Late comparator decisions at ff_hot: the integration method"). Half the full scale shows it most because it leaves the comparator more small decisions: 91 ns before the bench clock edge whose bit is read (where the sign of ``y2p - y2n`` best matches the bits), y2 lay within 7 mV of zero in 14 to 23 of the 512 cycles at -0.5 and +0.5 at ff_hot, and in 4 and 5 at -0.9 and +0.9.

The same deck of commit 677f661 at ff_hot and +0.5, rerun by hand in plain ngspice with signoff's start-up file (``SPICE_USERINIT_DIR``), counted 384 ones, the ideal, with no late decision, both at the configuration's ``reltol=1e-4`` (the option line taken out, trapezoidal; 3186 CPU-s) and at ``reltol=3e-4 method=gear klu``, the fully differential bench's new setting (2432 CPU-s), against 393 at ``reltol=1e-3 method=gear klu`` (1597 CPU-s); the model counted 383. The reruns began at 09:38 and 09:44 with a load average of 6.5 and 3.5 that rose to 11 during them. At ``reltol=3e-4 method=gear klu`` the same decks of commit 677f661 at ff_hot counted 128 ones at -0.5 (2381 CPU-s) and 486 at +0.9 (2254 CPU-s), the ideal and the model's count each, with no late decision (10:35 to 11:15, load average 8.1 at the start and 2 to 11 during them).

The other DC-range runs (ss_cold, ff_hot at -0.9, and the working tree's circuits) were not repeated at the new setting; the table in the README (Crossings and DC range) gives every run as made.

First fully differential integrator's output common mode at ff_hot
------------------------------------------------------------------

With both integrators drawn, ``fd_modulator`` at ff_hot kept y1's common mode 42 mV under vcm at the end of phi2 and 55 mV under it at the end of phi1, against 50 mV for ``fd_startup`` (56.68 mV; ``signoff sim signoff/flands_fd.toml fd_modulator --corner ff_hot``, merged extractions, 2026-12-26). The error was steady from the tenth cycle on and did not move with the adaptive ratio: 48-cycle runs at A = 11, 12 and 13 fingers gave 56.45, 56.8 and 56.36 mV. With two trim fingers in eight instead of one (the same total sink) it fell to 28.26 mV, so it is static: the one trim finger's current, an eighth of a side's, has too little transconductance for the push and sink mismatch of the drawn block. But two trim fingers in eight leave six to slew the pull-down, and ``fd_int1_step`` settled to 0.160 % at ss_cold (0.143 and 0.134 % with A raised to 14 and 15 fingers). The pushes now take a ninth finger (B = 9/8), which carries the second trim finger's current, so that the seven mirrored sink fingers still slew as before while two fingers trim; ota1 draws 5 uA more. In the CI run of commit b3a6dff the common mode stayed within 31.51 mV of vcm at every corner (ff_hot the worst), and ``fd_int1_settling`` read 0.096 % at ss_cold against 0.079 % with one trim finger: the ninth push finger loads the diode nodes, so the settling row now keeps only 4 % of its limit.

``fd_ota_offset`` on the drawn integrators
------------------------------------------

In the CI run of commit b3a6dff (2026-12-26) ``fd_ota_offset`` gave no figure in sample 13 at tt: on the integrators' merged extractions its operating point failed through dynamic gmin stepping, source stepping and ngspice's transient fallback ("Transient op failed, timestep too small"), and 11 of the other 29 samples needed true gmin stepping after dynamic gmin stepping failed. A row with a missing sample is not judged, so ``fd_offset_sigma`` and ``fd_ota2_offset_sigma`` were not measured; the other 29 samples gave 2.11 and 2.47 mV sigma. The deck nodeset only the outputs. With the trim gates ``cmfb`` and ``cmfb2u`` nodeset near their replica level as well (0.65 and 0.6 V), sample 13 converges (2.77 and -4.23 mV) and sample 1 reads as before (-0.747 and 0.043 mV); ``signoff sim signoff/flands_fd.toml fd_ota_offset --corner tt --samples 30`` then gives 2.16 mV for ota1 and 2.58 mV for ota2 over all 30 samples (2026-12-26, after that CI run; no whole CI run has followed).

First fully differential integrator's steps into the edge of its range
----------------------------------------------------------------------

Full-reference steps that end 0.35 and 0.4 V from vcm a side (0.7 and 0.8 V differential, the second the peak at 0.9 of full scale) settled to 0.114 % at ss_cold against the specification's 0.1 %, where the step from 0 to +0.5 V read 0.096 % (``fd_int1_step`` with those steps in both chopper states, ``signoff sim signoff/flands_fd.toml fd_int1_step --corner ss_cold``, merged extraction, 2026-12-26); the same steps read 0.041 % at tt. The sink's headroom was suspected first, but the waveform showed a slow tail instead: from 200 to 400 ns after the phase edge the error fell from 0.11 to 0.006 % with a time constant near 65 ns, and the outputs' common mode, lifted 55 to 85 mV during the slew, returned with it. Each output pushed 9/8 and pulled 7/8 of the pair current while it slewed, because the two trim fingers were carved out of the sink and kept their quiescent current, so about a quarter of the slewing current charged the common mode. The switched-capacitor feedback returns the common mode only through those trim fingers, slowly, and near the edge of the range the differential gain moves with the output level, so the differential error followed the common mode.

The attempts, each at ss_cold on a copy of the project with the merged extraction and the OTA's netlist changed alike (2026-12-26):

#. The nMOS mirrors' fingers (diodes, sinks, trim, replica and the subtraction copies) 1.39 and 1.74 times as wide, for the falling output's headroom: 0.1106 and 0.1082 %.
#. 14 adaptive tail fingers on the diode's 2 (A = 0.875): 0.1071 %.
#. Each sink mirrors the whole of B = 9/8 like its push (nine fingers on the four-finger diode), and fixed pushes of four fingers at 1.25 uA each, from a diode of the same fingers on a copy of the bias diode's 5 uA, feed the two trim fingers: 0.0318 %, with every corner at 0.032 % or less.

The third is the design, redrawn (the fixed pushes in an island beside each pMOS row, their two outputs' fingers in common centroid, and two more sink fingers in each nMOS mirror row) and re-extracted. ``signoff run signoff/flands_fd.toml`` on its merged extraction (2026-12-26, 5867 s for the rows on 7 cores) met every row: ``fd_int1_settling`` 0.0315 % at ss_cold, gain 42.38 dB at ss_hot (43.18 before: the fixed pushes and two more sink fingers load the outputs), phase margins 86.2 deg and 68.5 deg in the hold phase at ff_hot, 30 mismatch samples at ss_cold down to 60.0 mV of saturation margin and 43.15 dB, ota1's offset 2.56 mV sigma, ``fd_startup`` 29.7 mV at ff_hot, no count off ideal or the model, ``fd_sndr`` 86.95 dB at ss_hot and 87.14 dB at ss_cold on the model. The supply current at tt rose from 170.9 to 185.2 uA: the fixed pushes and their diode draw 15 uA. ``signoff run signoff/flands_fd_int1.toml`` on the redrawn block ended ``SIGNOFF PASS`` with ``fd_int1_pm_drawn`` 86.24 deg at ff_hot. The steps' input now moves 40 ns into the phi2 before its sample, ahead of the 200 ns reading, except in the first two steps, which are kept as they were.

First integrator's falling steps toward the low edge of its range
-----------------------------------------------------------------

``int1_step`` now also steps y1 into 0.35, 0.44 and 0.48 V below vcm and as far above it (the steady peak at -0.9 of full scale is 0.46 V). Without an adaptive tail, at ss_cold the falling steps read 0.0924, 0.0955 and 0.0970 % and the rising ones 0.006 % (``signoff sim signoff/flands.toml int1_step --corner ss_cold``, merged extraction, 2026-12-27): the row held by 3 %. The falling steps settle slowly after their slew, with a time constant near 19 ns against 14 ns for the rising ones, and the error grows a little as the step ends lower. Moving the next input 25, 40 or 120 ns into the phi2, or repeating the steps between -0.23 and -0.48 V, moved the worst by less than 0.001 % (0.0966 to 0.0979 %). The first step, whose input still moves 244 ns into phi2, reads 0.080 %; with its input moved early it reads 0.053 %, the rest being the input's coupling into the summing node after the settling sample.

Neither the solver nor the time step made the bench fail: the worst step read 0.0906 % at ngspice's default reltol and a 1 ns step, 0.0996 % at the default reltol and 0.5 ns, and 0.0973 % at reltol 1e-4 and 0.5 ns against 0.0970 % at 1 ns (2026-12-27). The reading falls by about 5 % a nanosecond at the 200 ns sample, so 0.102 % is the reading 0.9 ns earlier: the margin was under a nanosecond of settling at ss_cold.

Three changes that would widen the margin were tried on a copy of the project with the merged extraction and the OTA's netlist changed alike (``int1_ac`` at the four corners, ``int1_step`` at ss_cold, ``model`` at ss_hot; 2026-12-27), and none was taken:

#. The tail at 45 uA (nine fingers of M10 on the bias diode): 0.0537 %, but ``sndr`` 82.25 dB at ss_hot against 82.43 dB, and ``int1_pm_hold`` down to 46.1 deg at ss_cold.
#. The output nMOS mirror twice as wide (22.6 um at L = 3 um): 0.0880 %, but ``sndr`` 81.95 dB, the wider lvt mirror's 1/f noise, and ``int1_pm_hold`` 46.4 deg at ff_hot.
#. The output nMOS mirror at L = 4 um and the same W/L (15.07 um): 0.0866 % and ``sndr`` 82.60 dB, but ``int1_pm_hold`` 44.53 deg at ff_hot, under the specification's 45 deg, from the mirror pole that the longer gates lower.

These ``sndr`` figures are single runs at the CI bench's seed. Eight seeds and start phases at -6 dBFS and ss_hot (``tools/sndr.py``'s ``one_run``, 2026-12-27) spread single runs of one circuit over 80.93 to 82.16 dB, so differences of a few tenths between single runs say little about the circuit.

The step is slew-limited: at a falling phase edge the output first jumps about 0.6 V the wrong way with the summing node, then slews about 0.9 V at 11 V/us, and only the last 100 ns are linear settling. The fourth change, taken, is the adaptive tail that the fully differential OTAs already carry (Degrauwe's scheme): one-finger copies of each pair current (a fourteenth), subtraction nodes with a dead zone of 1.5, so that both sit on their clamp followers at balance, and 11 adaptive tail fingers on each adaptive diode's one (A = 0.79, a ceiling of 4.7 times the tail). The rest of the OTA is unchanged. With the netlist changed alone, the worst step read 0.0369 % and the falling edge steps 0.013 %; redrawn (two more nMOS rows and the copies at the ends of the pMOS rows, 143.0 x 209.4 um against 143.0 x 175.4 um) and re-extracted, ``int1_step`` reads 0.0282 % at ss_cold, the worst being the first step, whose input moves after the sample, with the edge steps at 0.0148 % or less, and 0.0390 % at ff_hot (``signoff sim``, merged extraction, 2026-12-27). ``int1_ac`` keeps its gain (45.05 dB at ss_hot) and gives ``int1_pm_hold`` 46.48 deg at ff_hot against 48.4 deg, the copies' gates and wiring on the diode nodes; ``int1_mc_saturation`` reads 90.0 mV at ss_cold against 99.2 mV, the least margin now at a dead-zone sink (M25) in one sample. The model at ss_hot gives 81.61 dB at the CI seed (82.43 dB before) and 81.56 dB on the mean noise power of the eight seeds above, against 81.52 dB before, and 81.51 against 81.37 dB on sixteen other seeds and start phases: the SNDR is unchanged and the CI seed's figure moved within its scatter. The copies and clamps draw about 7 uA.

In the CI run of commit 24f9b59 (2026-12-27) every configuration ended ``SIGNOFF PASS``. ``int1_settling`` read 0.043 % at worst, at tt, on the first falling step, whose input moves after the sample; the edge steps read 0.015 % or less at every corner. ``supply_current`` rose from 125.8 to 133.9 uA at tt, the ones counts read 160 at every corner on the transistors and the model, and the single-ended transients took 1342 to 1462 CPU-s a corner. ``ota2_offset_sigma`` read 3.90 mV against 2.74 mV before with ota2 unchanged: the ``ota_offset`` deck holds both integrators, so ota1's new devices moved the 30 samples' draws (the sizing script estimates 3.64 mV).

The pilot at the crossing ff_cold_rc_high
-----------------------------------------

The 16-cycle pilot at ff_cold_rc_high (ff, 1.98 V, -40 C, high passives) counted 12 ones against the model's 8 with ota1's adaptive tail, and 11 on the drawn integrators without it (``python3 crossings/run_crossings.py --benches modulator --corners ff_cold_rc_high,ff_cold_1v98``, 2026-12-27); the schematic run of 2026-12-25 counted 7. In both drawn runs, on some cycles whose bit was 1 (y2 above vcm at the strobe before), y1 rose by 0.155 V, the step of a 0 bit, instead of falling by 0.094 V (four cycles with the adaptive tail, two without), as if the first integrator's bottom plate had met vrefn while the bit was 1. The cause is not found; the control, the comparator and the clock generator are schematic with estimated wire loads, and the node waveforms that would show the race were not saved. At the four signed-off corners every 256-cycle count equals the model's. ``signoff/pending`` lists it.


CI over its two hours
---------------------

The CI run of commit a45ef81 stopped at CI's two-hour limit inside ``signoff/flands_fd.toml``. Its rows run in the order of the limits file, so the four fully differential transients wait for the step and mismatch runs. The longer ``fd_int1_step`` (26 us of the whole chain at reltol 1e-4) took 21 to 22 minutes a corner, and in the configuration's own run of 2026-12-26 on 7 cores the transients started 15 and 21 minutes into the rows and took 73 to 82 minutes each, with the model's block benches after them, before the fault run. These changes cut the run:

#. KLU for every bench, in each configuration's options. ``fd_int1_ac``'s sample 1 at ss_cold gave the same figures in 26.0 s against 51.8 s. ``fd_int1_step`` at ss_cold read 0.0321 % against 0.0315 % in about 30 % less time; single steps moved by up to 0.013 % of a step, the scatter of the timesteps at reltol 1e-4, and ``int1_step`` read 0.09703 % against 0.09704 %. ngspice's ``.noise`` refuses KLU ("Noise simulation is not (yet) supported with 'option KLU'"), which stopped the model's block benches in the first pilot with it; the model's noise decks take the sparse solver.
#. Device bypass in the fully differential transient. The 16-cycle pilot at tt (the 10 us ramp and 18 cycles, reltol 3e-4, gear, KLU) kept its timepoints (10,948 against 10,943) in 328 s against 410 s of CPU time, each beside five other runs. In the CI run of commit 0d29b70 the four corners took 3484 to 3913 CPU-s against 3926 to 4477 without bypass in the configuration's run of 2026-12-26, and counted 160 ones at each corner as that run did; the output common mode moved by at most 1.1 mV (28.66 against 29.72 mV at ff_hot) and the supply current by 0.01 uA.
#. The model's block benches run beside each whole-modulator transient instead of after it, 6 to 7 minutes at each corner.
#. The unit tests run beside the configurations.
#. A 5 ns step limit in ``fd_int1_step``: ngspice holds each step to the print step, 1 ns, unless told otherwise. The first 8 us at ss_cold took 206 against 294 CPU-s with half the timepoints. The whole bench at ss_cold (``signoff sim``, 2026-12-27) read 0.0003 to 0.0007 % lower on each of its 14 steps, worst 0.03181 against 0.03208 %, in about 10.5 minutes beside one other run, against 15.5 minutes beside five to seven with the 1 ns limit. ``int1_step`` keeps the 1 ns limit: with 5 ns its worst step read 0.09477 against 0.09703 %, and a setting that lowers a reading by 0.002 % is not taken where the row keeps only 3 % of its limit.

The CI run of commit 0d29b70, with the first four changes, took 113.6 minutes. It gave the fully differential configuration three quarters of the cores and the single-ended one a quarter, at one priority: the fully differential configuration ended after 99 minutes of sign-off, but the single-ended one, on two cores, ended after 111, 9 minutes from the limit. The single-ended configuration now takes three eighths of the cores at a lower priority (nice 5) and the fully differential one three quarters at the normal priority, so the single-ended runs fill the cores that the fully differential one leaves idle without slowing its transients. The CI run of commit 9f35ae5, with both changes and the step limit, took 92.9 minutes and 624 CPU-minutes: the fully differential transients started 14 minutes into their configuration's rows instead of 20, the fully differential configuration ended after 90 minutes of sign-off and the single-ended one after 89, every configuration ``SIGNOFF PASS``.

Other settings tried on the same pilot, each beside four to seven other runs, and not taken: reltol 1e-3 (281 s; the latch held at balance, see above), trtol 10 (356 s), trapezoidal integration at 3e-4 (298 s with fewer timepoints, not compared with the adopted setting), abstol 1e-10 (397 s), vntol 1e-5 (403 s), itl4 40 (361 s, with the same timepoints and rejections, so the rejections come from the truncation error, not from Newton's limit) and, on ``fd_int1_ac``, noopiter (52 s against 26 s, under a heavier load and not repeated). The transient's cost lies in its devices: 560 transistors, of which the switch control, clock generator and chopper clock hold 400, at about 5 ms of device evaluation a Newton iteration and 5.3 iterations an accepted timepoint.
