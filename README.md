# FLANDS

FLANDS is a second-order, single-bit switched-capacitor delta-sigma modulator on SKY130, for the housekeeping ADC of a low-power microcontroller. It comes in two versions that share the loop, clock, band, test mode, comparator, clock generator, switch control and decimator. The single-ended version, `flands_modulator`, is signed off and described first. The fully differential version, `flands_fd_modulator`, takes its input as vinp − vinn and aims at 86 dB; its integrators are drawn and every row of its limits file is met at the four corners, and the parts not built yet are listed in `signoff/pending` (see its results under Results and its design under Fully differential version).

The single-ended version converts an input of vcm ± 0.5 V in a 4 kHz band from a 1.024 MHz clock (oversampling ratio 128), aims at 80 dB SNDR, and runs from 1.6 to 1.98 V over −40 to 85 °C. You supply the mid-rail, the two references and a 10 µA bias current, and you read one bit a cycle on dout. Both integrators are drawn, and their rows are judged on their extracted layouts. A real-number SystemVerilog model (`model/`), whose parameters come from the block benches at each corner, judges the SNDR. In SystemVerilog, a sinc3 decimator (`rtl/flands_decimator.sv`) turns the bits into 24-bit words at R = 64, 128 or 256, and a test-mode controller (`rtl/flands_test_ctrl.sv`) screens a die in 3,162 cycles; together they form the digital block `flands_digital`, which a chip team takes as RTL. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the user's guide to the IP; [doc/test_mode.rst](doc/test_mode.rst) is the test engineer's.

```
 vin ──►[tsel mux]──►(+)─► z⁻¹/(1−z⁻¹) ─y1─►(+)─► z⁻¹/(1−z⁻¹) ─y2─┬─►[ StrongARM + SR ]──► dout
  vcm, vrefp, vrefn   −▲ ▲− a1 = 1/4          −▲ a2 = 1/4, b2 = 1/8 │      strobe = p1       │
                       │ └── g = 8.1·10⁻⁴ (resonator Cr) ◄──────────┘                         │
                       └─────── DAC: vrefp if bit, else vrefn ◄───────────────────────────────┘
 clk ──► clock generator ──► p1 p1d p2 p2d (+ inverses)      iref ──► bias ──► ibias1, ibias2
```

The fully differential version:

```
 vinp ─►[tsel]─►(+)─► int1 (chopped ota1) ─y1p─►(+)─► int2 (ota2) ─y2p─┬─►[ StrongARM + SR ]──► dout
 vinn ─►[tsel]─►(+)─► Cs1 8, Ci1 32 units ─y1n─►(+)─► Cs2 4, Ci2 16  ─y2n─┤     inp = y2p, inn = y2n
                 −▲ ▲− resonator Cr a side ◄───────────────────────────────┤
                  └── DAC: ±(vrefp − vrefn) by the bit ◄───────────────────┘
 clk ──► clock generator ──► p1 p1d p2 p2d ──► chopper clock (toggles on p2's fall) ──► ch1, ch2
 iref ──► fd bias ──► ibias1, ibcm1, ibias2, ibcm2        each OTA: adaptive tail, trim sinks on cmfb
```

## Results

Every row of the specification's limits file is listed, then the project's own rows. The integrators' figures come from their extracted layouts (Magic's extraction with merged fingers, see Layout); the bias, comparator, clock generator and control stay schematic, with junction areas and estimated wire loads. The SNDR rows come from the model, with parameters from the block benches at each corner on the extracted integrators; the logic rows from the RTL in Icarus; the flow rows from the routed digital block (controller and decimator) with the flow's own extraction. Each figure was printed by the CI run of 2026-12-27 on commit 24f9b59 (`.ci/run` on a clean clone, which runs `signoff run signoff/flands.toml`), whose configurations all ended `SIGNOFF PASS`: four corners, and 30 mismatch samples at ss_cold (at 1.6 V, and at 1.55 V for the stretch rows) or at tt for the offset rows.

| Row | Limit | Worst figure | At | Source | Bench |
|---|---|---|---|---|---|
| int1_gain | ≥ 40 dB | 45.05 dB | ss_hot | extracted | int1_ac |
| int2_gain | ≥ 40 dB | 41.50 dB | ss_hot | extracted | int2_ac |
| int1_pm | ≥ 55° | 75.2° | ff_hot | extracted | int1_ac |
| int2_pm | ≥ 55° | 77.3° | ff_hot | extracted | int2_ac |
| int1_pm_hold | ≥ 45° | 46.5° | ff_hot | extracted | int1_ac |
| int2_pm_hold | ≥ 45° | 51.6° | ff_hot | extracted | int2_ac |
| int1_settling | ≤ 0.1 % | 0.043 % | tt | extracted | int1_step |
| int2_settling | ≤ 0.1 % | 0.073 % | ff_hot | extracted | int2_step |
| int1_mc_saturation | ≥ 0 mV | 90.0 mV | ss_cold, sample 7 | extracted | int1_ac, 30 samples |
| int2_mc_saturation | ≥ 0 mV | 82.5 mV | ss_cold, sample 26 | extracted | int2_ac, 30 samples |
| int1_mc_gain | ≥ 40 dB | 45.65 dB | ss_cold, sample 29 | extracted | int1_ac, 30 samples |
| int2_mc_gain | ≥ 40 dB | 42.37 dB | ss_cold, sample 8 | extracted | int2_ac, 30 samples |
| int1_mc_saturation_1v55 | ≥ 0 mV (stretch) | 78.1 mV | ss_cold, 1.55 V, sample 11 | extracted | int1_ac, 30 samples |
| int2_mc_saturation_1v55 | ≥ 0 mV (stretch) | 61.6 mV | ss_cold, 1.55 V, sample 26 | extracted | int2_ac, 30 samples |
| int1_mc_gain_1v55 | ≥ 40 dB (stretch) | 45.37 dB | ss_cold, 1.55 V, sample 29 | extracted | int1_ac, 30 samples |
| int2_mc_gain_1v55 | ≥ 40 dB (stretch) | 42.06 dB | ss_cold, 1.55 V, sample 8 | extracted | int2_ac, 30 samples |
| offset_sigma | ≤ 4 mV | 1.68 mV | tt | extracted | ota_offset, 30 samples |
| function_tt | ≤ 5 counts from 160 | 0 (160 ones) | tt | extracted integrators | modulator |
| ones_count | ≤ 5 counts from 160 | 0 (160 ones at every corner) | all | extracted integrators | modulator |
| supply_current | ≤ 300 µA | 133.9 µA (138.4 µA at ff_hot) | tt | extracted integrators | modulator |
| model_agreement | ≤ 4 counts | 0 (model and transistors 160 at every corner) | all | model against the extracted integrators | modulator |
| sndr | ≥ 80 dB | 81.61 dB (83.15 dB at ss_cold) | ss_hot | model | model |
| sndr_stretch | ≥ 86 dB (stretch) | 81.61 dB, missed | ss_hot | model | model |
| logic_bench | 0 failures | 0 | register-transfer level | RTL of the controller and the decimator, and the model, in Icarus | logic |
| logic_reset | 0 unknown outputs | 0 | register-transfer level | RTL of flands_digital in Icarus | logic |
| flow_setup_slack | ≥ 0 ns | 381.68 ns | slow Liberty corner | routed digital block | flow |
| flow_hold_slack | ≥ 0 ns | 0.2143 ns | fast Liberty corner | routed digital block | flow |
| flow_violations | 0 | 0 | | routed digital block | flow |

Settling is read 200 ns after p2 rises, against the output 1 ns before p2 falls.

The same flow run places and routes the digital block, `flands_digital` (test-mode controller and decimator), in 2,280 cells and 18,787 µm² of cell area on a die of 200.5 × 200.5 µm (40,208 µm²), on sky130hd. No row limits its area.

The project adds these rows to `signoff/flands.toml`:

| Row | Limit | Worst figure | At | Source | Bench |
|---|---|---|---|---|---|
| decimated_sndr | ≥ 80 dB | 82.52 dB (84.10 dB at ss_cold) | ss_hot | model bits through the decimator's RTL | model |
| ota2_offset_sigma | ≤ 4 mV | 3.90 mV | tt | extracted | ota_offset, 30 samples |
| clock_gap | ≥ 5 ns | 9.25 ns | ff_hot | schematic | clockgen_tran |
| clock_lead | ≥ 1 ns | 3.17 ns | ff_hot | schematic | clockgen_tran |
| control_function | 0 failures | 0 of 391 samples | all | schematic | control_tran |
| control_overlap | ≤ 0 ns | −9.2 ns | ff_hot | schematic | control_tran |
| comparator_errors | 0 | 0 | all | schematic | comparator_tran |
| comparator_delay | ≤ 20 ns | 5.79 ns | ss_hot | schematic | comparator_tran |
| comparator_offset_sigma | ≤ 25 mV | 3.33 mV | tt | schematic | comparator_offset, 30 samples |
| dout_delay | ≤ 50 ns | 30.68 ns | ss_hot | schematic | comparator_tran |

### Fully differential version

`signoff/flands_fd.toml` judges the rows of its own locked limits file at the same four corners. Both integrators are drawn, and every transistor figure below comes from their merged extractions with the other blocks schematic (the SNDR rows from the model, with parameters from the fd block benches on those extractions). All figures are from the CI run of commit 24f9b59 (2026-12-27), whose `signoff/flands_fd.toml` ended `SIGNOFF PASS`.

| Row | Limit | Worst figure | At | Source | Bench |
|---|---|---|---|---|---|
| fd_function_tt | ≤ 5 counts from 160 | 0 (160 ones) | tt | extracted integrators | fd_modulator |
| fd_ones_count | ≤ 5 counts from 160 | 0 | all four corners | extracted integrators | fd_modulator |
| fd_model_agreement | ≤ 4 counts | 0 | all four corners | model against the extracted integrators | fd_modulator |
| fd_startup | ≤ 50 mV | 28.66 mV | ff_hot | extracted integrators | fd_modulator |
| fd_supply_current | ≤ 300 µA | 185.25 µA | tt | extracted integrators | fd_modulator |
| fd_int1_gain | ≥ 40 dB | 42.38 dB | ss_hot | extracted | fd_int1_ac |
| fd_int2_gain | ≥ 40 dB | 48.04 dB | ss_hot | extracted | fd_int2_ac |
| fd_int1_pm | ≥ 55° | 86.2° | ff_hot | extracted | fd_int1_ac |
| fd_int2_pm | ≥ 55° | 73.1° | ff_hot | extracted | fd_int2_ac |
| fd_int1_pm_hold | ≥ 45° | 68.5° | ff_hot | extracted | fd_int1_ac |
| fd_int2_pm_hold | ≥ 45° | 57.5° | ff_hot | extracted | fd_int2_ac |
| fd_int1_cm_pm | ≥ 45° | 99.0° | tt | extracted | fd_int1_ac |
| fd_int2_cm_pm | ≥ 45° | 94.0° | tt | extracted | fd_int2_ac |
| fd_int1_settling | ≤ 0.1 % | 0.032 % | ss_cold | extracted | fd_int1_step |
| fd_int2_settling | ≤ 0.1 % | 0.086 % | ss_cold | extracted | fd_int2_step |
| fd_int1_mc_saturation | ≥ 0 mV | 60.0 mV | ss_cold, sample 7 | extracted | fd_int1_ac, 30 samples |
| fd_int2_mc_saturation | ≥ 0 mV | 75.1 mV | ss_cold, sample 12 | extracted | fd_int2_ac, 30 samples |
| fd_int1_mc_gain | ≥ 40 dB | 43.15 dB | ss_cold, sample 22 | extracted | fd_int1_ac, 30 samples |
| fd_int2_mc_gain | ≥ 40 dB | 48.92 dB | ss_cold, sample 15 | extracted | fd_int2_ac, 30 samples |
| fd_int1_mc_saturation_1v55 | ≥ 0 mV (stretch) | 50.6 mV | ss_cold, 1.55 V, sample 14 | extracted | fd_int1_ac, 30 samples |
| fd_int2_mc_saturation_1v55 | ≥ 0 mV (stretch) | 69.4 mV | ss_cold, 1.55 V, sample 12 | extracted | fd_int2_ac, 30 samples |
| fd_int1_mc_gain_1v55 | ≥ 40 dB (stretch) | 42.88 dB | ss_cold, 1.55 V, sample 22 | extracted | fd_int1_ac, 30 samples |
| fd_int2_mc_gain_1v55 | ≥ 40 dB (stretch) | 48.64 dB | ss_cold, 1.55 V, sample 15 | extracted | fd_int2_ac, 30 samples |
| fd_offset_sigma | ≤ 4 mV | 2.56 mV | tt | extracted | fd_ota_offset, 30 samples |
| fd_sndr | ≥ 80 dB | 86.95 dB (87.63 dB at ss_cold) | ss_hot | model | fd_model |
| fd_sndr_stretch | ≥ 86 dB (stretch) | 86.95 dB, CI seed; 86.96 dB on the mean of eight seeds (`make sndr`) | ss_hot | model | fd_model |

Settling is read 200 ns after p2 rises, against the output 1 ns before p2 falls.

The project adds these rows to `signoff/flands_fd.toml`:

| Row | Limit | Worst figure | At | Source | Bench |
|---|---|---|---|---|---|
| fd_ota2_offset_sigma | ≤ 4 mV | 2.22 mV | tt | extracted | fd_ota_offset, 30 samples |
| fd_chop_function | 0 failures | 0 | all | schematic | fd_chop_tran |
| fd_chop_gap | ≥ 1 ns | 1.61 ns | ff_hot | schematic | fd_chop_tran |

`make sndr` gives 87.48 dB at ss_cold and 86.96 dB at ss_hot on the mean of eight seeds and start phases at −6 dBFS, so the 86 dB aim holds on the plan's measure at both slow corners (model, parameters from the extracted integrators, 2026-12-27; the datasheet has the level sweep, 0.9 of full scale and the words at each R). The whole-modulator transient runs from a 10 µs supply ramp with every node discharged, then 2 cycles of reset, 2 more, and 256 counted at +0.25 of the differential full scale, at reltol 3e-4 with gear integration and device bypass. A planted circuit fault, each side's resonator drawn and netlisted at three times its side, fails `fd_sndr` on the model, and a planted layout fault, one Ci1 unit of side p drawn on side n's plates, fails LVS of `flands_fd_int1`; both were caught in the CI run. The first integrator's step bench reaches 0.35 and 0.4 V from vcm a side in both chopper states; its sinks mirror the same B as its pushes, with fixed pushes feeding the trim fingers, so that a slewing step leaves the output common mode in place (`doc/design_notes.rst`). The fd benches and their design failures are in `doc/design_notes.rst`, and the faults that the plan's review found (22 to 26) in `doc/design_review.rst`. The version itself is described under [Fully differential version](#fully-differential-version-1).

Each drawn integrator also has its own configuration, `signoff/flands_int1.toml` and `signoff/flands_int2.toml`, whose one row (the integrating-phase phase margin at every corner, on Magic's own extraction) gives 75.2° and 77.3° worst at ff_hot. Both end `SIGNOFF PASS`.

After extraction `int1_settling` keeps 57 % of its limit and `int2_settling` 27 %, against about 65 % on the schematic, because extraction adds about 5 % to each capacitor array and 119 fF from Ci1's bottom plate to the substrate. The first integrator's worst step is the first falling one, whose input still moves after the settling sample; its falling steps that end 0.44 to 0.48 V below vcm read 0.015 % or less at every corner with ota1's adaptive tail, against 0.097 % at ss_cold without it (`doc/design_notes.rst`). `ota2_offset_sigma` read 2.74 mV in the CI run before this one: ota2 is unchanged, but the `ota_offset` deck holds both integrators, so ota1's new devices moved the 30 samples' draws; the sizing script estimates 3.64 mV.

Five planted faults are caught in CI: a length slip in ota2's output mirror, drawn and netlisted alike, fails `int2_gain` at every corner (38.16 to 39.33 dB); the resonator capacitor drawn and netlisted at three times its side moves the noise-transfer zeros out of the band and fails `sndr` on the model (67.85 dB at ss_hot, 69.40 dB at ss_cold); the +0.25 and −0.25 count windows of the test-mode controller swapped fail `logic_bench` (5 failures); the decimator's R = 64 words scaled by 2^4 instead of 2^5 fail `logic_bench` (56 failures); and a Cs1 unit drawn on group A's bottom plate instead of group B's fails LVS of `flands_int1`.

`signoff/pending`, which CI prints, lists rows not met, parts not built and open findings: today the fully differential version's crossings and DC-range records on its final circuits, the leaves and macro not yet drawn, the resonator's extracted g, and the pilot at the crossing ff_cold_rc_high, whose first integrator took the step of a 0 bit on some cycles whose bit was 1 (`doc/crossings.rst`). The comparator's offset row holds 4 sigma within 100 mV, which keeps y2's peak of 0.25 V at 0.9 of full scale inside the OTA's 0.35 V range; the loop refers that offset to the input about 300 times smaller.

## Layout

One klayout.db script, `layout/flands_layout.py`, draws both single-ended integrators whole (OTA, switches and capacitor array), and `make layout` writes them to `build/layout/`. Each OTA has a common-centroid input pair, interdigitated mirrors with dummies whose gate, source and drain are tied, a p+ ring round the nMOS and an n-well with an n+ ring round the pMOS. ota1's adaptive tail takes the ends of its pMOS mirror rows for its one-finger copies and three more nMOS rows for its copy diodes and sinks, its adaptive devices and its clamp followers. In the first integrator's capacitor array the 32 units of Ci1 surround groups A and B of Cs1, with Cr in the middle. In the second, the 16 units of Ci2 surround the two halves of Cs2 and its two output-load units. Every port is labelled on metal in the top cell.

| Block | Size | Devices (LVS) | Wiring capacitance | DRC (KLayout and Magic) | LVS |
|---|---|---|---|---|---|
| flands_int1 | 143.0 × 209.4 µm | 95 | 2135 fF | no violation | match |
| flands_int2 | 104.0 × 135.6 µm | 48 | 861 fF | no violation | match |
| flands_fd_int1 | 227.9 × 386.0 µm | 220 | 8544 fF | no violation | match |
| flands_fd_int2 | 197.9 × 265.4 µm | 130 | 3252 fF | no violation | match |

The rows are from the four drawn blocks' configurations (`signoff/flands_int1.toml`, `signoff/flands_int2.toml`, `signoff/flands_fd_int1.toml` and `signoff/flands_fd_int2.toml`) in the CI run of commit 24f9b59 (2026-12-27); all four end `SIGNOFF PASS`. Each of these configurations judges its block's integrating-phase phase margin at every corner on Magic's extraction. `signoff/flands.toml` simulates the same extraction with each device's fingers merged into one instance (`make extracted`, `tools/merge_fingers.py`), which keeps every capacitor and shortens the whole-modulator transient.

![First integrator layout](doc/layout_int1.png)

![Second integrator layout](doc/layout_int2.png)

A second script, `layout/flands_fd_layout.py`, draws the fully differential integrators with the same rows, rings and blocks. The two sides' capacitor arrays interleave column by column and mirror each other, so that each side's Ci1 (or Ci2) and each of its sampling groups have their centroids on the array's middle row, with groups A and B of both sides inside the integrating capacitors and the two resonator capacitors side by side at the centre. Each OTA's pair and mirrors are in common centroid over two rows with dummies, side p's switches take one row and side n's the mirrored next one, the chopper's switches are mirrored about the middle of their row, and both sides' common-mode feedback capacitors sit in one symmetric row. Their own configurations judge the integrating-phase phase margin on Magic's netlist: 86.24° (ff_hot) to 102.06° for the first and 72.99° (ff_hot) to 84.09° for the second (CI run of commit 24f9b59); `signoff/flands_fd.toml` simulates their merged extractions. A planted layout fault, one Ci1 unit of side p drawn on side n's plates, is caught by LVS of `flands_fd_int1`.

![First fully differential integrator layout](doc/layout_fd_int1.png)

![Second fully differential integrator layout](doc/layout_fd_int2.png)

## Design

Both integrators are parasitic-insensitive with bottom-plate sampling. Integrator 1 samples vin on Cs1 (8 units of 0.37 pF) in φ1 and connects Cs1 to the DAC level in φ2 (a1 = Cs1/Ci1 = 1/4). Integrator 2 samples y1 on both halves of Cs2 (4 units of 0.3 pF) and in φ2 returns one half to the DAC level and the other to vcm (a2 = 1/4, b2 = 1/8), so the noise transfer is (1 − z⁻¹)² for any comparator gain. A resonator capacitor Cr of 9.7 fF shares the top plate of Cs1. Its bottom plate sits at vcm in φ1 and at y2 in φ2, so each φ2 takes g·(y2 − vcm) out of y1 with g = Cr/Ci1 = 8.1·10⁻⁴, which moves the two noise-transfer zeros from DC to about 0.58 of the band edge. Integrator 1's unit capacitor is 1.25 times integrator 2's, because its sampled OTA thermal noise and its kT/C noise fall with the load and not with the OTA's current. Each integrator has its own symmetrical current-mirror OTA: an nfet_01v8_lvt pair, pfet_01v8 mirrors of ratio B and an nMOS output mirror. ota1 also has an adaptive tail (Degrauwe, Rijmenants, Vittoz and De Man, "Adaptive biasing CMOS amplifiers", IEEE JSSC 1982), as the fully differential OTAs do: one-finger copies of each pair current meet sinks of 1.5 copies, so at balance both subtraction nodes sit on their clamp followers and the tail stays at 40 µA, and while a step unbalances the pair the tail grows up to 4.7 times. A full-reference step slews about 0.9 V, first away from its final value with the summing node, so the slewing current sets most of the settling time at ss_cold.

The circuit is built around the headroom at 1.6 V, slow and −40 °C, where the pfet_01v8 mirrors need about 1.2 V of source-gate voltage and leave about 0.4 V for the input pair and its tail together. Three choices keep every OTA device saturated there. The loop is scaled (a2 = 1/4 and b2 = 1/8 rather than 1/2 and 1/4) so that both integrator outputs stay within ±0.4 V of vcm up to 0.9 of full scale (the model's run at 0.9 of full scale in `make sndr` gives 0.41 V and 0.33 V at ss_hot), and the OTAs need only a ±0.35 V output range. The first sampling array is split 5 to 3, so that the test-mode inputs of ±0.25 full scale come from the references themselves and no extra reference or wider range is needed. Each OTA is sized from device tables at the corner where it is weakest: headroom at ss_cold, with the mirrors in weak inversion at VSG ≤ 1.2 V and the pair's gm/ID chosen so that vcm − VGS splits the remaining 0.4 V between pair and tail, and speed and gain at ss_hot with high capacitors. The result is a least VDS − VDSAT of 90.0 mV (ota1, at a dead-zone sink of its adaptive tail) and 82.5 mV (ota2) over 30 mismatch samples at ss_cold with the outputs at vcm and vcm ± 0.35 V (extracted, the CI run of commit 24f9b59).

| Block | File | Contents |
|---|---|---|
| flands_ota1 | circuits/flands_ota1.spice | symmetrical OTA, B = 1, 40 µA tail, adaptive tail up to 4.7 times (A = 11/14) |
| flands_ota2 | circuits/flands_ota2.spice | symmetrical OTA, B = 2, 10 µA tail |
| flands_tg | circuits/flands_tg.spice | transmission gate, nfet_01v8_lvt and pfet_01v8_lvt |
| flands_int1 | circuits/flands_int1.spice | ota1, Cs1 = 8 units of 0.37 pF (groups of 5 and 3), Ci1 = 32 units, resonator Cr, switches, reset |
| flands_int2 | circuits/flands_int2.spice | ota2, Cs2 = 4 units, Ci2 = 16 units, 2 units of output load, switches, reset |
| flands_comparator | circuits/flands_comparator.spice | StrongARM latch and NAND SR latch |
| flands_clockgen | circuits/flands_clockgen.spice | non-overlapping two-phase clock with delayed bottom-plate phases |
| flands_control | circuits/flands_control.spice | tsel and rst registers, switch enables, dout buffer |
| flands_bias | circuits/flands_bias.spice | pFET mirror from iref to each OTA |
| flands_modulator | circuits/flands_modulator.spice | the top level |

The logic is synthesisable SystemVerilog:

| Block | File | Contents |
|---|---|---|
| flands_decimator | rtl/flands_decimator.sv | sinc3 cascaded integrator-comb filter, R = 64, 128 or 256 by osr, 24-bit words with drdy |
| flands_test_ctrl | rtl/flands_test_ctrl.sv | test-mode screen: reset, three inputs, counts and pass bit shifted out |
| flands_digital | rtl/flands_digital.sv | the decimator and the controller, the digital block a chip team takes as RTL |

![Integrator outputs and bits, first 64 cycles at tt](doc/modulator_tt.png)

The first 64 cycles of the whole modulator at tt with the input at +0.25 of full scale (extracted integrators, from the modulator bench of the CI run of 2026-12-25, drawn by `python3 tools/plot_modulator.py build/signoff/flands/spec/modulator/tt doc/modulator_tt.png`). The first cycles are in reset; y1 then stays within about ±0.25 V of vcm and y2 within about ±0.1 V.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | in | input, vcm ± 0.5 V |
| vcm | in | mid-rail, vdd/2 |
| vrefp, vrefn | in | references, vcm ± 0.5 V |
| iref | in | bias current, 10 µA drawn out of the pin |
| clk | in | 1.024 MHz clock; φ1 is clk high |
| rst | in | holds both integrators in reset; registered on the rising edge of p2 |
| tsel1, tsel0 | in | input select: 00 vin, 01 mid-rail, 10 +0.25 full scale, 11 −0.25 full scale; registered like rst |
| dout | out | the bit, valid from 50 ns after clk rises until the next rising edge (row `dout_delay`, see Results) |
| vdd, vss | supply | 1.6 to 1.98 V |

## Fully differential version

`flands_fd_modulator` is the second modulator of the IP. It keeps the loop, clock, band, test mode, comparator, clock generator, switch control and decimator of the single-ended version, and makes both integrators fully differential. Its input is vinp − vinn, each side vcm ± 0.5 V in antiphase, so full scale is ±1 V differential and the DAC levels are ±(vrefp − vrefn). Choose it when you need more than 80 dB: it aims at 86 dB on the model at both slow corners. Both its integrators are drawn (`layout/flands_fd_layout.py`) and its rows are judged on their extracted layouts with merged fingers; the chopper clock and the bias are schematic with estimated wire loads, and it shares the single-ended version's comparator, clock generator and control as schematics.

The diagram at the top of this page shows its loop. Three changes aim at 86 dB. Twice the signal on two sides gains 3 dB on every thermal share and cancels the even harmonics. ota1 is chopped at fs/2 by four switch pairs on its inputs and outputs, which moves its 1/f noise and offset out of the band. The first integrator's capacitors are twice the single-ended ones on each side (a unit of 0.76 pF). Each OTA keeps the symmetrical current-mirror structure on both outputs, with an adaptive tail (Degrauwe, Rijmenants, Vittoz and De Man, "Adaptive biasing CMOS amplifiers", IEEE JSSC 1982) that raises the tail up to about five times (ota1) and three times (ota2) its quiescent current while the pair is unbalanced, so that the slewing current grows without raising the hold loop's crossover. The common mode is set by switched-capacitor feedback on trim fingers at each output, precharged to vcm − vbcm while rst is high. In ota1 the trim fingers sit beside a sink that mirrors the same B = 9/8 as the push, and fixed pushes of their nominal current feed them, so that a slewing step pulls as hard as it pushes and leaves the common mode in place; in ota2 the trim is a quarter of each sink.

| Block | File | Contents |
|---|---|---|
| flands_fd_ota1 | circuits/flands_fd_ota1.spice | differential OTA, pushes and sinks B = 9/8, 40 µA quiescent tail, adaptive tail (A = 0.81) with clamped subtraction nodes, two trim fingers an output fed by fixed pushes, replica diode for vbcm |
| flands_fd_ota2 | circuits/flands_fd_ota2.spice | the same structure, B = 1, 10 µA quiescent tail (A = 0.69), trim a quarter of each sink, mirrors at L = 1 and 1.5 µm for its offset |
| flands_fd_int1 | circuits/flands_fd_int1.spice | ota1, on each side Cs1 = 8 units (groups of 5 and 3), Ci1 = 32 units, Cr; double-width switches; input and output choppers; common-mode feedback and its precharge |
| flands_fd_int2 | circuits/flands_fd_int2.spice | ota2, on each side Cs2 = 4 units of 0.3 pF, Ci2 = 16 units, 2 units of output load; common-mode feedback and its precharge |
| flands_fd_switch | circuits/flands_fd_switch.spice | chopper switch of ten times flands_tg's width, about 640 Ω at ss_cold |
| flands_fd_tg | circuits/flands_fd_tg.spice | transmission gate of twice flands_tg's width, for the doubled capacitors |
| flands_fd_chop | circuits/flands_fd_chop.spice | kit flip-flop toggled on p2's falling edge, two non-overlapping chopper phases and their inverses |
| flands_fd_bias | circuits/flands_fd_bias.spice | pFET mirror from iref to each OTA's bias diode and replica diode |
| flands_fd_modulator | circuits/flands_fd_modulator.spice | the top level, with flands_clockgen, flands_control and flands_comparator as they are |

Its ports are the single-ended version's, with vinp and vinn in place of vin:

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | input, each vcm ± 0.5 V in antiphase; full scale ±1 V differential |
| vcm, vrefp, vrefn, iref, clk, rst, tsel1, tsel0, dout, vdd, vss | | as the single-ended version; tsel = 10 gives +0.25 and 11 −0.25 of the differential full scale |

## Documents

| Document | For |
|---|---|
| `doc/datasheet.rst` | the IP's user guide: ports, pin timing, electrical characteristics, SNDR, supply current, area |
| `doc/test_mode.rst` | the test engineer: the screen, its frame and its timing |
| `doc/flow.rst` | the digital block's OpenROAD flow, its settings and results |
| `doc/supply.rst` | the supply current by block |
| `doc/crossings.rst` | the crossing corners and the DC-range runs |
| `doc/design_review.rst` | the faults found in the plan and what covers each |
| `doc/design_notes.rst` | the design failures met and their fixes |

## Running

You need ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A), Python 3 with numpy, scipy, pytest and matplotlib, a Python with the klayout module in `$PYTHON_EXE` (CI installs the klayout package where it is missing), GNU make, Icarus Verilog (CI installs it with apt where it is missing) for the model and the logic bench, OpenROAD and Yosys with the OpenROAD flow scripts at `$FLOW_HOME` for the digital block's flow (with KLayout, GNU time and PyYAML, which the flow uses), and the sign-off command `signoff`, which this project uses as it is installed and does not ship. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the unit tests and `signoff run` on each configuration in `signoff/`, side by side:

```
make test
```

`make test` first builds the device tables (`make tables`), the OTA sizing report (`make sizing`, in `build/sizing/report.txt`), the four integrator layouts (`make layout`) and their merged extractions (`make extracted`). The longer runs are make targets of their own, outside CI:

| Target | What it runs | Record |
|---|---|---|
| `make modulator` | the whole modulator at tt, 260 cycles, and the model over the same cycles | this page, run times |
| `make sndr` | the model at both slow corners: eight seeds at −6 dBFS, SNDR against level, 0.9 of full scale, ota1's allowed gain variation; the decimator's words at each R, at three tone frequencies inside each mode's band, at 21 DC inputs and at mid-rail; then the fully differential version's eight seeds with their words at each R, SNDR against level, 0.9 of full scale and the harmonics with the noise off; writes the datasheet's plots and the filter's response | this page, SNDR on the model; `doc/datasheet.rst` |
| `make supply` | both whole modulators at tt with one supply a block (after `make extracted`) | `doc/supply.rst` |
| `make pilot` | the 16-cycle pilot at ss_cold and ff_hot | this page, run times |
| `make fd-modulator` | the fully differential modulator from its supply ramp at tt, 260 cycles, and the model over the same cycles | `doc/design_notes.rst` |
| `make fd-pilot` | the fully differential 16-cycle pilot at ss_cold and ff_hot, side by side | `doc/design_notes.rst` |
| `make noise` | the noise estimate at ss_cold and ss_hot, in `build/noise/report.txt` | this page, noise estimate |
| `make crossings` | each block's shortest bench at the crossing corners of `crossings/flands_crossings.toml` | `doc/crossings.rst` |
| `make dcrange` | the whole modulator at DC inputs across the range, 512 counted cycles | `doc/crossings.rst` |
| `make fd-crossings` | each fully differential block's shortest bench at the crossing corners | this page, crossings and DC range |
| `make fd-dcrange` | the fully differential modulator at ±0.5 and ±0.9 of the differential full scale, ss_cold and ff_hot, 512 counted cycles, against the model | this page, crossings and DC range |

## Noise estimate

`make noise` adds the in-band noise at −6 dBFS (0.177 V rms) at both slow corners: quantization from a difference-equation run of the loop with the resonator, averaged as noise power over sixteen seeded start phases; kT/C of Cs1; ota1's sampled thermal noise from its `.noise` white floor with the integrating loop's β and load from an AC run of flands_int1; ota1's 1/f noise from 46.9 Hz (the lowest bin that the SNDR measurement counts) to 4 kHz; int2 and the comparator shaped by the loop; and the plan's 3 µV distortion budget. The figures are estimates from the schematic (`make tables && make noise`, 2026-12-25), not a measurement.

| Share | ss_cold | ss_hot |
|---|---|---|
| quantization | 6.60 µV | 6.60 µV |
| kT/C of Cs1 | 3.82 µV | 4.74 µV |
| ota1 thermal | 6.74 µV | 8.50 µV |
| ota1 1/f | 6.41 µV | 7.40 µV |
| int2 and comparator | 1.13 µV | 1.33 µV |
| distortion (budget) | 3.00 µV | 3.00 µV |
| total | 12.45 µV, 83.05 dB | 14.27 µV, 81.86 dB |

The aim of 82 dB is met at ss_cold and missed by 0.14 dB at ss_hot, after three recorded attempts (`doc/design_notes.rst`). The specification's row of 80 dB is judged on the model.

## SNDR on the model

The model (`model/flands_model.sv`, run in Icarus by `benches/model.py`) carries both integrators with the resonator, each one's summing-node error as a cubic of its output level, its slewing and settling in each phase, its offset, the kT/C of every sampling capacitor, one sample a φ2 of the OTA thermal noise left across each integrating capacitor, the summing nodes' 1/f noise as an in-band process, and the comparator's offset. Every parameter comes from the block benches at the bench's own corner, on the extracted integrators; the datasheet lists them. `make sndr` (`tools/sndr.py`, 2026-12-26, 2454 s on its three workers, load average about 3 from those alone), on the circuit before ota1's adaptive tail, gave the figures below. With the adaptive tail the same eight seeds' mean noise power reads 82.86 against 82.84 dB at ss_cold, their words 75.73, 83.53 and 83.33 dB at R = 64, 128 and 256 against 75.64, 83.48 and 83.21 dB, and the harmonics 2.13 against 2.76 µV (`python3 tools/sndr.py build/sndr --workers 7`, 2026-12-27, stopped during its ss_cold DC inputs, so neither the rest of ss_cold nor ss_hot ran), and 81.56 against 81.52 dB at ss_hot (`doc/design_notes.rst`):

| Figure | ss_cold | ss_hot |
|---|---|---|
| SNDR of the CI row (seed 1, −6 dBFS) | 83.69 dB | 82.43 dB |
| mean noise power of 8 seeds and start phases | 82.84 dB | 81.52 dB |
| single seeds | 82.20 to 83.32 dB | 80.93 to 82.16 dB |
| 0.9 of full scale: SNDR, peak y1 and y2 | 80.24 dB, 0.393 V, 0.320 V | 80.30 dB, 0.406 V, 0.331 V |
| harmonics without noise at −6 dBFS | 2.76 µV | 3.41 µV |
| ota1's nonlinear error terms that the 3 µV budget allows | 1.13 times the fitted | 0.79 times the fitted |

The model's figures sit near the noise estimate's (83.05 and 81.86 dB). The 82 dB aim is missed by 0.48 dB at ss_hot on the mean of eight seeds, and the second harmonic from ota1's asymmetric gain (47.3 dB at vcm, 45.0 dB at +0.35 V, ss_hot) takes the harmonics over the plan's 3 µV budget there; the specification's 80 dB holds at both corners. The SNDR against level and the spectrum are in the datasheet.

The same run passes each seed's bits through the decimator's RTL in Icarus at each R, over the same 65,536 cycles, and runs the words at 21 DC inputs (8,192 words each at R = 128, one seed) and at mid-rail:

| Figure (model bits through the decimator's RTL) | ss_cold | ss_hot |
|---|---|---|
| R = 64, 1,024 words, 0 to 8 kHz: mean of 8 seeds (single runs) | 75.64 dB (75.05 to 75.91) | 75.35 dB (74.84 to 75.83) |
| R = 128, 512 words, 0 to 4 kHz | 83.48 dB (82.81 to 84.16) | 82.33 dB (81.44 to 83.39) |
| R = 256, 256 words, 0 to 2 kHz | 83.21 dB (82.34 to 84.11) | 82.12 dB (80.80 to 83.56) |
| DC transfer at R = 128: gain, offset | 0.99709, −570 µV | 0.99707, −698 µV |
| INL from −0.9 to +0.9 of full scale, ppm of full scale | −410 to +378 | −425 to +375 |
| rms noise at mid-rail in 24-bit steps (noise-free bits), R = 64, 128, 256 | 431 (12.5), 243 (13.4), 201 (13.6) | 460 (12.4), 262 (13.2), 217 (13.5) |

At R = 128 the words read about 1 dB above the bits, because the filter's droop removes shaped noise near 4 kHz. The datasheet's table of the words' SNDR against the tone's frequency (Decimator, Decimated words; model, `make sndr`, 2026-12-26) shows the same droop costing the tone: at ss_hot the words fall under 80 dB at R = 128 from about 0.6 of the band (79.07 dB at 2,422 Hz), and at every tone at R = 64. R = 64 keeps a band up to 8 kHz that holds the modulator's shaped noise above 4 kHz, so it gives about 75 dB. The INL stays within about ±150 ppm up to ±0.63 of full scale and steepens past ±0.72, where a steady input drives the model's integrators beyond the swing the loop is scaled for (`doc/design_notes.rst`).

## Crossings and DC range

`doc/crossings.rst` gives every figure of each block's shortest bench at five crossings of process, supply, temperature and passives, and the whole modulator's ones count over 512 cycles at DC inputs of ±0.9 of full scale at ss_cold and ff_hot. These ran on the schematic, with the integrators' estimated wire loads, before the integrators were drawn. The DC runs at mid-rail ran on the drawn integrators. Every row holds at every crossing, and each DC count lies within one count of ideal. The runs at ±0.5 of full scale were not run. After ota1 took its adaptive tail, `int1_ac`, `int1_step` and the 16-cycle pilot ran again at the five crossings on the drawn integrators (2026-12-27): every row holds, but the pilot at ff_cold_rc_high counted 12 ones against the model's 8, as the drawn integrators before the change did on a smaller scale; its cause is not found and `signoff/pending` lists it. The other crossing benches and the DC range were not run again on the drawn circuits.

### Fully differential crossings and DC range

`crossings/flands_fd_crossings.toml` crosses the fully differential version at the same corners as `crossings/flands_crossings.toml` (a test keeps the two lists equal), with the cells and benches of `signoff/flands_fd.toml` and no rows of its own. `make fd-crossings` runs `fd_int1_ac`, `fd_int2_ac`, `fd_int1_step`, `fd_int2_step`, `fd_chop_tran` and `fd_ota_offset` once at each of the five crossings, two at a time, and judges every figure against the row that holds it in `signoff/flands_fd.limits.toml` or `signoff/flands_fd.toml` (`python3 crossings/run_crossings.py --config crossings/flands_fd_crossings.toml --out build/fd_crossings -j 2`). `make fd-dcrange` runs the whole modulator from its 10 µs supply ramp for 516 cycles (2 in reset, 2 to settle, 512 counted) at −0.9, +0.9, −0.5 and +0.5 of the differential full scale at ss_cold and ff_hot, two at a time, and sets each count against the ideal and against the model's count of the same 512 cycles with that corner's parameters (`python3 crossings/fd_dcrange.py -j 2`, tables in `build/fd_dcrange/table.md`; `--runs ff_hot:0.5` runs one, `--report` reads the runs already made). A gap to the model of more than `fd_model_agreement`'s 4 counts fails the run, although that row counts only 256 cycles. Both drivers write the state of `circuits/` (`git diff --stat`) and the load average beside each run.

The runs of 2026-12-26 used two sets of schematics. Commit 677f661's has the integrators' estimated wire loads. The working tree's, on the way to commit b3a6dff, had those loads taken out of `flands_fd_int1` and `flands_fd_int2` for their layout (which these runs did not extract, so they lack the wire loads), ota1's adaptive tail at 13 fingers (A = 0.81) in place of 11, and the resized ota2 (23 µm by 1 µm pair, B = 1, mirrors at L = 1 and 1.5 µm), but not yet ota1's ninth push finger and second trim finger. `crossings/flands_fd_crossings.toml` still lists the fully differential integrators by their schematics alone. Each run folder keeps the netlist that it simulated (`cells.spice`).

Crossings, 2026-12-26. Every row holds at every crossing, on both sets of circuits. The figures are from commit 677f661 (a clean export, `python3 crossings/run_crossings.py --config crossings/flands_fd_crossings.toml -j 2`, 09:30 to 09:38, 923 CPU-s for the 30 runs, load average 3.1 to 7.6 at their starts); in brackets are the working tree's where they differ (the same command in the work tree, 08:52 to 09:00, 958 CPU-s, load average 8.0 to 9.9). A run takes 3 to 31 CPU-s for an AC bench, 36 to 86 for a step bench, 43 to 51 for `fd_chop_tran` and 2 to 5 for `fd_ota_offset`. A dash is a figure that no row holds at these corners; the offset rows are mismatch rows and were left out (`--samples 0`), so `fd_ota_offset` gives the nominal offset, zero by symmetry, and the outputs' common mode.

| Bench | Figure | Row | Limit | ss_cold | ff_hot_1v6 | ff_cold_1v98 | ss_cold_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|---|
| fd_int1_ac | gain_db | fd_int1_gain | ≥ 40 dB | 44.7 | 43.219 (43.218) | 45.488 | 44.7 | 45.488 |
| fd_int1_ac | gain_spread_db | — | — | 0.903 | 1.212 | 0.446 | 0.903 | 0.446 |
| fd_int1_ac | pm_deg | fd_int1_pm | ≥ 55° | 111.97 (114.68) | 94.93 (96.03) | 93.7 (94.67) | 107.49 (110.26) | 96.24 (97.21) |
| fd_int1_ac | pm_hold_deg | fd_int1_pm_hold | ≥ 45° | 72.21 (67.09) | 77.63 (77.14) | 74.13 (72.81) | 70.1 (64.36) | 77.31 (76.63) |
| fd_int1_ac | cm_pm_deg | fd_int1_cm_pm | ≥ 45° | 99.2 (99.28) | 100.24 (100.22) | 100.37 (100.31) | 99.2 (99.26) | 100.25 (100.22) |
| fd_int1_ac | sat_margin_mv | — | — | 84.3 | 84.5 | 95.2 | 84.3 | 95.2 |
| fd_int2_ac | gain_db | fd_int2_gain | ≥ 40 dB | 42.621 (49.208) | 42.026 (47.896) | 44.159 (50.345) | 42.621 (49.208) | 44.159 (50.345) |
| fd_int2_ac | gain_spread_db | — | — | 0.859 (1.03) | 0.923 (1.4) | 0.405 (0.472) | 0.859 (1.029) | 0.405 (0.472) |
| fd_int2_ac | pm_deg | fd_int2_pm | ≥ 55° | 97.37 (90.8) | 86.36 (77.44) | 84.5 (75.2) | 94.93 (86.45) | 86.18 (78.67) |
| fd_int2_ac | pm_hold_deg | fd_int2_pm_hold | ≥ 45° | 72.87 (57.33) | 71.99 (53.73) | 70.87 (51.94) | 69.22 (51.6) | 74.25 (57.66) |
| fd_int2_ac | cm_pm_deg | fd_int2_cm_pm | ≥ 45° | 94.83 (92.41) | 94.21 (92.82) | 93.53 (92.4) | 95.03 (92.49) | 93.38 (92.3) |
| fd_int2_ac | sat_margin_mv | — | — | 107.4 (97.7) | 152.3 (83.6) | 161.2 (105.7) | 107.4 (97.7) | 161.2 (105.7) |
| fd_int1_step | settle_rise_pct | — | — | 0.06042 (0.04736) | 0.01764 (0.02088) | 0.01065 (0.01221) | 0.02143 (0.02354) | 0.01515 (0.01713) |
| fd_int1_step | settle_fall_pct | — | — | 0.05479 (0.04265) | 0.01256 (0.0148) | 0.00655 (0.00824) | 0.02133 (0.02221) | 0.00967 (0.01177) |
| fd_int1_step | settle_error_pct | fd_int1_settling | ≤ 0.1 % | 0.06042 (0.04736) | 0.01764 (0.02088) | 0.01065 (0.01221) | 0.02143 (0.02354) | 0.01515 (0.01713) |
| fd_int2_step | settle_rise_pct | — | — | 0.03954 (0.025) | 0.01502 (0.00911) | 0.00707 (0.00486) | 0.01577 (0.00922) | 0.0135 (0.00795) |
| fd_int2_step | settle_fall_pct | — | — | 0.02073 (0.017) | 0.00205 (0.00208) | 0.000 | 0.0028 (0.00277) | 0.00152 (0.00142) |
| fd_int2_step | settle_error_pct | fd_int2_settling | ≤ 0.1 % | 0.03954 (0.025) | 0.01502 (0.00911) | 0.00707 (0.00486) | 0.01577 (0.00922) | 0.0135 (0.00795) |
| fd_chop_tran | gap_ns | fd_chop_gap | ≥ 1 ns | 3.5496 | 2.6002 | 1.2998 | 3.5496 | 1.2998 |
| fd_chop_tran | lag_ns | — | — | 6.446 | 4.489 | 2.74 | 6.446 | 2.74 |
| fd_chop_tran | phi1_margin_ns | — | — | 13.483 | 13.245 | 6.3709 | 13.483 | 6.3709 |
| fd_chop_tran | edge_ns | — | — | 1.4106 | 0.94511 | 0.7432 | 1.4106 | 0.7432 |
| fd_chop_tran | toggles | — | — | 7 | 7 | 7 | 7 | 7 |
| fd_chop_tran | cycles | — | — | 7 | 7 | 7 | 7 | 7 |
| fd_chop_tran | failures | fd_chop_function | ≤ 0 count | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| fd_chop_tran | supply_ua | — | — | 0.73848 | 0.83501 | 1.002 | 0.73848 | 1.002 |
| fd_ota_offset | offset_mv | — | — | 0.061199 (0.000) | 0.000 | 0.000 | 0.060766 (0.000) | 0.000 |
| fd_ota_offset | offset2_mv | — | — | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| fd_ota_offset | common_mv | — | — | -133.47 (-10.387) | -18.609 (-18.586) | -31.143 | -135.25 (-10.387) | -31.143 |
| fd_ota_offset | common2_mv | — | — | -159.42 (-7.1192) | -6.0697 (-10.559) | -8.9303 (-12.874) | -164.97 (-7.1192) | -8.9303 (-12.874) |

Against the four signed-off corners (the CI run of a0cf5f3, on the same committed circuits), the crossings set these worst figures:

| Row | Limit | Worst at a crossing, 677f661 (working tree) | Crossing | Worst at the signed-off corners |
|---|---|---|---|---|
| fd_chop_gap | ≥ 1 ns | 1.30 ns (1.30 ns) | ff_cold_1v98, ff_cold_rc_high | 1.61 ns, ff_hot |
| fd_int1_gain | ≥ 40 dB | 43.22 dB (43.22 dB) | ff_hot_1v6 | 43.63 dB, ss_hot |
| fd_int2_pm | ≥ 55° | 84.5° (75.2°) | ff_cold_1v98 | 84.9°, ff_hot |
| fd_int1_pm_hold | ≥ 45° | 70.1° (64.4°) | ss_cold_rc_low | 72.2°, ss_cold |
| fd_int2_pm_hold | ≥ 45° | 69.2° (51.6°) | ss_cold_rc_low | 71.3°, ff_hot |
| fd_int2_cm_pm | ≥ 45° | 93.4° (92.3°) | ff_cold_rc_high | 94.2°, ff_hot |

The chopper's gap shrinks at fast, cold and 1.98 V, where the clock generator and the chopper's flip-flop are fastest, and keeps 0.30 ns over its limit. At ss_cold and ss_cold_rc_low, `fd_ota_offset` on commit 677f661 found no operating point (gmin and source stepping failed) and took ngspice's transient fallback, which left both OTAs' output common mode 133 to 165 mV under vcm; on the working tree it converged (7 to 10 mV under vcm). No row reads that figure at those corners.

DC range, 2026-12-26. Ones over the 512 counted cycles, against the ideal 512 (1 + x) / 2 and the model's count; each output's peak distance from vcm at the end of each cycle, over all 512 cycles and over cycles 104 to 515; the peak differential outputs; the bench's `cm_error_mv` (largest common-mode distance from vcm at the end of each phase); the mean supply current; and ngspice's CPU time. The first eight rows ran as `python3 crossings/fd_dcrange.py -j 2` (what `make fd-dcrange` runs, with another out folder) in the work tree from 06:43 to 08:52 (±0.9 on commit 677f661's circuits, −0.5 and +0.5 on the working tree's as they stood at 07:45 and 08:20), the last two on a clean export of commit 677f661 (`--runs ff_hot:0.5,ff_hot:-0.5`, 09:00 to 09:30). The load average was 1.5 to 7.9 at the starts of the ten runs and 3.4 to 9.5 at their ends, with other simulations beside them.

| Corner | Input | Circuits | Ones | Ideal | Error | Model | Gap | y1 peak (mV) | y2 peak (mV) | y1 late (mV) | y2 late (mV) | y1 differential (mV) | y2 differential (mV) | cm_error_mv | Supply (µA) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | −0.90 | 677f661 | 26 | 26 | +0 | 27 | 1 | 397 | 275 | 386 | 275 | 790 | 542 | 28.14 | 141.92 | 1865 |
| ss_cold | +0.90 | 677f661 | 486 | 486 | +0 | 486 | 0 | 397 | 313 | 362 | 203 | 791 | 617 | 26.42 | 141.91 | 1679 |
| ff_hot | −0.90 | 677f661 | 27 | 26 | +1 | 26 | 1 | 476 | 599 | 389 | 305 | 918 | 1118 | 47.56 | 153.99 | 1830 |
| ff_hot | +0.90 | 677f661 | 489 | 486 | +3 | 486 | 3 | 410 | 370 | 395 | 315 | 794 | 651 | 47.87 | 153.98 | 1542 |
| ss_cold | −0.50 | working tree, 07:45 | 129 | 128 | +1 | 128 | 1 | 340 | 140 | 340 | 140 | 680 | 260 | 16.01 | 155.15 | 1971 |
| ss_cold | +0.50 | working tree, 08:20 | 383 | 384 | −1 | 384 | 1 | 310 | 113 | 296 | 109 | 621 | 206 | 15.63 | 155.65 | 1730 |
| ff_hot | −0.50 | working tree, 07:45 | 132 | 128 | +4 | 128 | 4 | 347 | 168 | 347 | 168 | 667 | 254 | 42.54 | 166.60 | 2042 |
| ff_hot | +0.50 | working tree, 08:20 | 396 | 384 | +12 | 384 | 12, over 4 | 371 | 200 | 371 | 200 | 716 | 316 | 43.34 | 167.30 | 1628 |
| ff_hot | −0.50 | 677f661 | 138 | 128 | +10 | 128 | 10, over 4 | 328 | 159 | 328 | 159 | 628 | 224 | 48.00 | 157.96 | 1673 |
| ff_hot | +0.50 | 677f661 | 393 | 384 | +9 | 383 | 10, over 4 | 330 | 162 | 330 | 162 | 632 | 229 | 48.20 | 157.79 | 1597 |

At ss_cold every count lies within one of ideal and of the model. At ff_hot the transistors count more ones than ideal at every input, while the model stays within one of ideal: +1 and +3 at ±0.9, but +9 and +10 at ±0.5 on commit 677f661 (+4 and +12 on the working tree), 10 counts from the model where `fd_model_agreement` allows 4. Each extra one is a cycle in which `dout` reads 1 at the bench's sample point and falls to 0 later in the cycle: the comparator's latch held at its balance point by gear integration at the bench's `reltol=1e-3`, not a fault of the circuit (design notes, "Late comparator decisions at ff_hot: the integration method" and "Fully differential DC range: counts over ideal at ff_hot"). Rerun by hand from the same deck of commit 677f661, ff_hot at +0.5 counted 384 ones, the ideal, with no late decision, both at `reltol=1e-4` (3186 CPU-s) and at `reltol=3e-4 method=gear klu` (2432 CPU-s), the setting that the fully differential bench takes up for this reason. At the same setting ff_hot counted 128 ones at −0.5 (2381 CPU-s) and 486 at +0.9 (2254 CPU-s), the ideal and the model's count each. `make fd-dcrange` now runs at that setting through the bench; the other runs in the table were not repeated. At −0.9 and ff_hot the start from reset drives y1 to 0.48 V from vcm in the first counted cycle and y2 to 0.60 V (1.12 V differential) in cycle 17; y2 lies beyond 0.40 V in 22 cycles up to cycle 27 and beyond 0.35 V up to cycle 59. From cycle 104 on, every run keeps y2 within 0.32 V of vcm on either side, and y1 within 0.40 V: in each ±0.9 run y1 passes the 0.35 V that the headroom budget gives each output in 30 to 53 cycles, up to the last ones, with its count within 3 of ideal. The common-mode figure reaches 48.2 mV at ff_hot, against `fd_startup`'s 50 mV.

Each 516-cycle run took 1542 to 2042 CPU-s of ngspice (1690 to 2175 s of wall time with the model's block benches), about 3.0 to 4.0 CPU-s a cycle; the eight runs took 14,287 CPU-s of ngspice and 2 h 9 min of wall time two at a time.

Not run: the ss_cold runs and ff_hot at −0.9 at `reltol=3e-4` (and the working tree's circuits at it), the runs at 0 and +0.25 of full scale (the CI run counts +0.25 over 256 cycles), the DC range at the crossings, the whole-modulator pilot at the crossings, the mismatch rows at the crossings, and any run on the drawn fully differential integrators' extraction, which `crossings/flands_fd_crossings.toml` does not list yet.

## Run times

`make test` runs the unit tests and the configurations side by side, each configuration in its own folder under `build/signoff/`, with every line of their output marked with its configuration's name. A configuration runs its rows in the order of its limits file, so the four fully differential transients, CI's longest runs, start together only after that configuration's step and mismatch runs. `signoff/flands_fd.toml` therefore takes three quarters of the cores at the normal priority; `signoff/flands.toml` takes three eighths, each drawn block's configuration one and the unit tests one, at a lower priority (nice 5), so that they fill the cores that the fully differential configuration leaves idle. Every bench takes ngspice's KLU solver, which gives an AC bench's figures unchanged in half the CPU time and a step bench's within the scatter of its timesteps in about two thirds (the model's noise decks keep the default solver, which `.noise` needs). The single-ended whole-modulator transient runs with gear integration at reltol 1e-3, about half the CPU time of the configurations' reltol 1e-4, after every corner's ones count was shown within one of the reltol 1e-4 run; the fully differential one at reltol 3e-4, because gear at 1e-3 held the comparator's latch at its balance point through whole phases, with device bypass, which kept the 16-cycle pilot's timepoints in a fifth less CPU time. Each modulator bench runs the model's block benches beside its transient (`doc/design_notes.rst`).

A whole CI run (`.ci/run` on a clean clone of commit 24f9b59 with an empty HOME, 8 cores, timed by GNU time, 2026-12-27, no other work on the machine, load average 8 to 11 from its own runs) took 5836 s (97.3 minutes) of wall time and 38,481 CPU-s (641 CPU-minutes); every configuration ended `SIGNOFF PASS` and the unit tests passed (399). The single-ended configuration ended last, after 94 minutes of sign-off, and the fully differential one after 92. The single-ended transients took 1462, 1342, 1382 and 1434 CPU-s of ngspice at tt, ss_cold, ss_hot and ff_hot, with ota1's adaptive tail in the first integrator, and the fully differential ones 3794, 4072, 3707 and 3758 CPU-s. The margin to CI's two hours is about 23 minutes on this machine.

The CI run before it (`.ci/run` on a clean clone of commit 9f35ae5 with an empty HOME, 8 cores, timed by GNU time, 2026-12-27, no other work on the machine, load average 3 to 13 from its own runs) took 5575 s (92.9 minutes) of wall time and 37,426 CPU-s (624 CPU-minutes); every configuration ended `SIGNOFF PASS`. The fully differential transients started 14 minutes into their configuration's rows and the configuration ended after 90 minutes of sign-off; the single-ended one, at the lower priority, after 89. The four fully differential transients took 3765, 4037, 3573 and 3732 CPU-s of ngspice at tt, ss_cold, ss_hot and ff_hot, `fd_int1_step` 8.5 to 9.9 minutes a corner, and the fault run the last 6 minutes. The budget is 30 minutes on 8 cores and 200 CPU-minutes in all: both are exceeded about three times.

The CI run before that (`.ci/run` on a clean clone of commit 0d29b70 with an empty HOME, 8 cores, timed by GNU time, 2026-12-27, no other work on the machine) took 6817 s (113.6 minutes) of wall time and 39,667 CPU-s (661 CPU-minutes); every configuration ended `SIGNOFF PASS`, and its fully differential figures equal the tables' above but for `fd_int1_settling` (0.03208 % at ss_cold, before its bench took a 5 ns step limit; `doc/design_notes.rst`). It gave `signoff/flands_fd.toml` three quarters of the cores at the same priority as the rest and `signoff/flands.toml` a quarter: the fully differential rows and fault ended after 99 minutes of sign-off, and the single-ended configuration, on two cores, last, after 111.

| Run, CI run of commit 0d29b70 (load average 5 to 14) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| whole-modulator transient, 260 cycles, ngspice CPU-s | 1227 s | 1243 s | 1396 s | 1260 s |
| fully differential transient, 10 us ramp and 260 cycles, reltol 3e-4 with device bypass, ngspice CPU-s | 3667 s | 3913 s | 3484 s | 3680 s |
| `fd_int1_step`, 26 us of the whole chain at reltol 1e-4, wall time | 16.0 min | 17.2 min | 15.8 min | 15.7 min |
| `int1_step`, 21.5 us, wall time | 7.0 min | 7.5 min | 5.4 min | 5.3 min |

The fully differential transients started 20 minutes into their configuration's rows, after its step and mismatch runs, and its fault run took the last 9 minutes. The single-ended transients took about three times their time in the CI run of commit a0cf5f3 below, on the same circuits and settings; the cause was not found.

| Run, CI run of commit a0cf5f3 on a quiet machine | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| whole-modulator transient, 260 cycles, ngspice CPU-s | 442 s | 421 s | 437 s | 414 s |
| fully differential transient, 10 us ramp and 260 cycles, ngspice CPU-s | 792 s | 820 s | 756 s | 774 s |
| model bench: block benches, two 65,536-cycle model runs and the decimator's RTL (wall, CPU of its children) | | 105 s, 105 CPU-s | 107 s, 107 CPU-s | |
| fd model bench, the same for the fully differential version | | 145 s, 144 CPU-s | 134 s, 134 CPU-s | |

The whole-circuit transient is the longest run. With the extracted integrators it takes about 1.1 times the schematic's time in side-by-side 16-cycle pilots, after each device's fingers are merged (1.5 times before). The modulator bench allows 75 minutes a corner and the fully differential one 150, about twice its longest run without device bypass (4477 CPU-s of ngspice at ss_cold, `signoff run signoff/flands_fd.toml` of 2026-12-26 on 7 cores, load 4 to 7). The runs below were made on 2026-12-25 on a machine running several other simulations at once, which slowed each run by two to three times; they are kept as a record, not as the design's run time.

| Run, on a loaded machine | Cycles | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| 16-cycle pilot, merged extraction (`FLANDS_CYCLES=16 signoff sim` on a copy of the configuration, `--corner tt --samples 0`) | 16 | 155 s | | | |
| `signoff sim` copy of the configuration with a longer limit | 260 | 2092 s | | | |
| the modulator bench in the CI run of commit aaba43e | 260 | 2583 s | 2594 s | 2445 s | 2513 s |
| the modulator bench in the CI run of commit 39f8012 (the transient alone) | 260 | 2019 s | 2155 s | 2012 s | 2079 s |

The CI run of commit 39f8012 took 3026 s with `make sndr` running beside it for its first 18 minutes, and the configurations one after another.
