# FLANDS

FLANDS is a second-order, single-bit switched-capacitor delta-sigma modulator on SKY130, for the housekeeping ADC of a low-power microcontroller. It converts an input of vcm ± 0.5 V in a 4 kHz band from a 1.024 MHz clock (oversampling ratio 128), aims at 80 dB SNDR, and runs from 1.6 to 1.98 V over −40 to 85 °C. You supply the mid-rail, the two references and a 10 µA bias current, and you read one bit a cycle on dout.

```
 vin ──►[tsel mux]──►(+)─► z⁻¹/(1−z⁻¹) ─y1─►(+)─► z⁻¹/(1−z⁻¹) ─y2─►[ StrongARM + SR ]──► dout
  vcm, vrefp, vrefn     −▲ a1 = 1/4            −▲ a2 = 1/4, b2 = 1/8      strobe = p1     │
                         └─────── DAC: vrefp if bit, else vrefn ◄───────────────────────────┘
 clk ──► clock generator ──► p1 p1d p2 p2d (+ inverses)      iref ──► bias ──► ibias1, ibias2
```

## Design

Both integrators are parasitic-insensitive with bottom-plate sampling. Integrator 1 samples vin on Cs1 (8 units of 0.37 pF) in φ1 and connects Cs1 to the DAC level in φ2 (a1 = Cs1/Ci1 = 1/4). Integrator 2 samples y1 on both halves of Cs2 (4 units of 0.3 pF) and in φ2 returns one half to the DAC level and the other to vcm (a2 = 1/4, b2 = 1/8), so the noise transfer is (1 − z⁻¹)² for any comparator gain. A resonator capacitor Cr of 9.7 fF shares the top plate of Cs1. Its bottom plate sits at vcm in φ1 and at y2 in φ2, so each φ2 takes g·(y2 − vcm) out of y1 with g = Cr/Ci1 = 8.1·10⁻⁴, which moves the two noise-transfer zeros from DC to about 0.58 of the band edge. Integrator 1's unit capacitor is 1.25 times integrator 2's, because its sampled OTA thermal noise and its kT/C noise fall with the load and not with the OTA's current. Each integrator has its own symmetrical current-mirror OTA: an nfet_01v8_lvt pair, pfet_01v8 mirrors of ratio B and an nMOS output mirror.

The circuit is built around the headroom at 1.6 V, slow and −40 °C, where the pfet_01v8 mirrors need about 1.2 V of source-gate voltage and leave about 0.4 V for the input pair and its tail together. Three choices keep every OTA device saturated there. The loop is scaled (a2 = 1/4 and b2 = 1/8 rather than 1/2 and 1/4) so that both integrator outputs stay within ±0.4 V of vcm up to 0.9 of full scale (the plan's hand analysis; the model run that will show it is not built yet), and the OTAs need only a ±0.35 V output range. The first sampling array is split 5 to 3, so that the test-mode inputs of ±0.25 full scale come from the references themselves and no extra reference or wider range is needed. Each OTA is sized from device tables at the corner where it is weakest: headroom at ss_cold, with the mirrors in weak inversion at VSG ≤ 1.2 V and the pair's gm/ID chosen so that vcm − VGS splits the remaining 0.4 V between pair and tail, and speed and gain at ss_hot with high capacitors. The result is a least VDS − VDSAT of 98.6 mV (ota1) and 78.5 mV (ota2) over 30 mismatch samples at ss_cold with the outputs at vcm and vcm ± 0.35 V (schematic, `signoff sim signoff/flands.toml int1_ac --corner ss_cold` and the same for int2_ac, 2026-12-25).

| Block | File | Contents |
|---|---|---|
| flands_ota1 | circuits/flands_ota1.spice | symmetrical OTA, B = 1, 40 µA tail |
| flands_ota2 | circuits/flands_ota2.spice | symmetrical OTA, B = 2, 10 µA tail |
| flands_tg | circuits/flands_tg.spice | transmission gate, nfet_01v8_lvt and pfet_01v8_lvt |
| flands_int1 | circuits/flands_int1.spice | ota1, Cs1 = 8 units of 0.37 pF (groups of 5 and 3), Ci1 = 32 units, resonator Cr, switches, reset |
| flands_int2 | circuits/flands_int2.spice | ota2, Cs2 = 4 units, Ci2 = 16 units, 2 units of output load, switches, reset |
| flands_comparator | circuits/flands_comparator.spice | StrongARM latch and NAND SR latch |
| flands_clockgen | circuits/flands_clockgen.spice | non-overlapping two-phase clock with delayed bottom-plate phases |
| flands_control | circuits/flands_control.spice | tsel and rst registers, switch enables, dout buffer |
| flands_bias | circuits/flands_bias.spice | pFET mirror from iref to each OTA |
| flands_modulator | circuits/flands_modulator.spice | the top level |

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
| dout | out | the bit, valid from 50 ns after clk rises until the next rising edge (30.7 ns worst, at ss_hot: schematic, `comparator_tran` with a 50 fF load, figure dout_ns, which no row holds yet) |
| vdd, vss | supply | 1.6 to 1.98 V |

## Results

Every row of the specification's limits file is listed, then the project's own rows. Figures are from the schematic (transistors, with junction areas and estimated wire loads); nothing is drawn or extracted yet, and no figure comes from the model, which is not built yet. Each figure was printed on 2026-12-25 by `signoff sim signoff/flands.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot --samples 0`; the mismatch rows by `signoff sim signoff/flands.toml BENCH --corner ss_cold` (30 samples, at 1.6 V and 1.55 V), and the offset rows by `signoff sim signoff/flands.toml ota_offset --corner tt,ss_cold,ss_hot,ff_hot` (30 samples at each corner). The CI run prints them all again.

| Row | Limit | Worst figure | At | Source | Bench |
|---|---|---|---|---|---|
| int1_gain | ≥ 40 dB | 45.05 dB | ss_hot | schematic | int1_ac |
| int2_gain | ≥ 40 dB | 41.50 dB | ss_hot | schematic | int2_ac |
| int1_pm | ≥ 55° | 73.8° | ff_hot | schematic | int1_ac |
| int2_pm | ≥ 55° | 80.3° | ff_hot | schematic | int2_ac |
| int1_pm_hold | ≥ 45° | 49.5° | ss_cold | schematic | int1_ac |
| int2_pm_hold | ≥ 45° | 57.4° | ff_hot | schematic | int2_ac |
| int1_settling | ≤ 0.1 % | 0.0011 % | ss_cold | schematic | int1_step |
| int2_settling | ≤ 0.1 % | 0.020 % | ss_cold | schematic | int2_step |
| int1_mc_saturation | ≥ 0 mV | 98.6 mV | ss_cold, sample 11 | schematic | int1_ac, 30 samples |
| int2_mc_saturation | ≥ 0 mV | 78.5 mV | ss_cold, sample 28 | schematic | int2_ac, 30 samples |
| int1_mc_gain | ≥ 40 dB | 45.64 dB | ss_cold, sample 5 | schematic | int1_ac, 30 samples |
| int2_mc_gain | ≥ 40 dB | 42.36 dB | ss_cold, sample 9 | schematic | int2_ac, 30 samples |
| int1_mc_saturation_1v55 | ≥ 0 mV (stretch) | 77.1 mV | ss_cold, 1.55 V, sample 2 | schematic | int1_ac, 30 samples |
| int2_mc_saturation_1v55 | ≥ 0 mV (stretch) | 57.6 mV | ss_cold, 1.55 V, sample 28 | schematic | int2_ac, 30 samples |
| int1_mc_gain_1v55 | ≥ 40 dB (stretch) | 45.36 dB | ss_cold, 1.55 V, sample 5 | schematic | int1_ac, 30 samples |
| int2_mc_gain_1v55 | ≥ 40 dB (stretch) | 42.05 dB | ss_cold, 1.55 V, sample 9 | schematic | int2_ac, 30 samples |
| offset_sigma | ≤ 4 mV | 1.55 mV (1.49 mV at tt, the corner CI judges) | ss_cold | schematic | ota_offset, 30 samples |
| function_tt | ≤ 5 counts from 160 | 0 (160 ones) | tt | schematic | modulator |
| ones_count | ≤ 5 counts from 160 | 1 (159 ones) | ff_hot | schematic | modulator |
| supply_current | ≤ 300 µA | 125.8 µA (128.1 µA at ff_hot) | tt | schematic | modulator |
| model_agreement | ≤ 4 counts | not measured: no model yet | | | modulator |
| sndr | ≥ 80 dB | not measured: no model yet | | | model |
| sndr_stretch | ≥ 86 dB (stretch) | not measured: no model yet | | | model |
| logic_bench | 0 failures | not built yet | | | logic |
| logic_reset | 0 unknown outputs | not built yet | | | logic |
| flow_setup_slack | ≥ 0 ns | not built yet | | | flow |
| flow_hold_slack | ≥ 0 ns | not built yet | | | flow |
| flow_violations | 0 | not built yet | | | flow |

The project adds these rows to `signoff/flands.toml`:

| Row | Limit | Worst figure | At | Source | Bench |
|---|---|---|---|---|---|
| ota2_offset_sigma | ≤ 4 mV | 3.36 mV (3.28 mV at tt, the corner CI judges) | ss_cold | schematic | ota_offset, 30 samples |
| clock_gap | ≥ 5 ns | 9.25 ns | ff_hot | schematic | clockgen_tran |
| clock_lead | ≥ 1 ns | 3.17 ns | ff_hot | schematic | clockgen_tran |
| control_function | 0 failures | 0 of 391 samples | all | schematic | control_tran |
| control_overlap | ≤ 0 ns | −9.2 ns | ff_hot | schematic | control_tran |
| comparator_errors | 0 | 0 | all | schematic | comparator_tran |
| comparator_delay | ≤ 20 ns | 5.79 ns | ss_hot | schematic | comparator_tran |

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

![Integrator outputs and bits, first 64 cycles at tt](doc/modulator_tt.png)

The first 64 cycles of the whole modulator at tt with the input at +0.25 of full scale (schematic, from `signoff sim signoff/flands.toml modulator --corner tt --samples 0 --out build/mod_tt` on 2026-12-25, drawn by `python3 tools/plot_modulator.py build/mod_tt/spec/modulator/tt doc/modulator_tt.png`). The first cycles are in reset; both outputs then stay within about ±0.25 V of vcm.

## Running

You need ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A), Python 3 with numpy, scipy, pytest and matplotlib, GNU make, and the sign-off command `signoff`, which this project uses as it is installed and does not ship. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the whole modulator at typical (260 cycles, about 16 minutes, printing its ones count, supply current and CPU time). Until the model exists, the command ends with exit status 1, because it also judges the row model_agreement, which needs the model's ones count:

```
make modulator
```

Run the tests, then `signoff run` on each configuration in `signoff/`:

```
make test
```

`make tables` sweeps the device tables into `build/tables`, and `make sizing` prints the OTA sizing report into `build/sizing/report.txt`; `make test` builds both first. `make pilot` runs the 16-cycle pilot of the whole circuit at ss_cold and ff_hot.

## Run times

The whole-circuit transient is the longest run. A 16-cycle pilot set the modulator bench's 30 minutes: scaled to 260 cycles it gives about 15 to 17 minutes a corner, and the bench allows about twice that. Times are ngspice's CPU seconds, one thread a run, as printed by `benches/modulator.py` on 2026-12-25.

| Run | Cycles | ss_cold | ff_hot | tt | ss_hot |
|---|---|---|---|---|---|
| `make pilot` | 16 | 54 s | 64 s | | |
| `signoff sim signoff/flands.toml modulator --corner C --samples 0` | 260 | 967 s | 877 s | 952 s | 919 s |

A whole CI run (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 1175 s on 2026-12-25, of which `signoff run signoff/flands.toml` judged its rows in 1087 s and ended `SIGNOFF OPEN`, every failure being on the pending list.
