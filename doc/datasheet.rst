FLANDS datasheet
================

FLANDS is a second-order, single-bit switched-capacitor delta-sigma modulator on SKY130 for the housekeeping ADC of a low-power microcontroller. It converts an input of vcm ± 0.5 V in a 4 kHz band from a 1.024 MHz clock (oversampling ratio 128) and gives one bit a cycle on ``dout``. A sinc3 decimator, ``flands_decimator``, turns the bits into 24-bit words at 16, 8 or 4 kS/s. It runs from 1.6 to 1.98 V over −40 to 85 °C and draws about 134 µA. You supply the mid-rail ``vcm``, the references ``vrefp`` and ``vrefn`` (vcm ± 0.5 V) and a 10 µA bias current. A test-mode controller, ``flands_test_ctrl``, screens a die in 3,162 cycles with no extra reference. The decimator and the controller form the digital block ``flands_digital``, which you take as RTL.

Two delaying integrators with bottom-plate sampling make the loop (a1 = 1/4, a2 = 1/4, b2 = 1/8), so the noise transfer is (1 − z⁻¹)² for any comparator gain. A resonator capacitor from the second integrator's output into the first integrator's sampling node moves the two noise-transfer zeros from DC into the band. A StrongARM comparator with an SR latch, strobed at the start of φ1, closes the loop, and a non-overlapping clock generator makes the early (top-plate) and delayed (bottom-plate) phases. Both integrators are drawn and their figures below come from their extracted layouts. The bias, comparator, clock generator and switch control are schematic.

Each figure on this page names the run that made it and whether it comes from the model, the schematic or an extracted layout. "CI run" means ``.ci/run`` on a clean clone, which runs ``signoff run signoff/flands.toml`` (commit 24f9b59, 2026-12-27, with the fully differential version's configuration and the drawn blocks' beside it, all ending ``SIGNOFF PASS``).

Operating conditions
--------------------

================================ ======================================== ==========================
Condition                        Range                                    Corners simulated
================================ ======================================== ==========================
supply vdd                       1.6 to 1.98 V                            1.6, 1.8, 1.98 V
temperature                      −40 to 85 °C                             −40, 27, 85 °C
process                          SKY130 tt, ss, ff; capacitors and        tt; ss with high passives;
                                 resistors high and low                   ff with low passives
clock                            1.024 MHz, duty cycle 50 %               2 ns edges through 50 Ω
vcm                              vdd/2, through 200 Ω or less
vrefp, vrefn                     vcm ± 0.5 V, through 200 Ω or less
iref                             10 µA drawn out of the pin
input vin                        vcm ± 0.5 V (full scale), 1 kΩ or less
================================ ======================================== ==========================

The four corners are tt (1.8 V, 27 °C), ss_cold (1.6 V, −40 °C), ss_hot (1.6 V, 85 °C) and ff_hot (1.98 V, 85 °C).

Ports
-----

============= ========= ========================================================================
Port          Direction Description
============= ========= ========================================================================
vin           in        input, vcm ± 0.5 V; sampled on Cs1 (2.96 pF) in φ1
vcm           in        mid-rail, vdd/2
vrefp, vrefn  in        references, vcm ± 0.5 V; the DAC and the test inputs take them
iref          in        bias current, 10 µA drawn out of the pin
clk           in        1.024 MHz; φ1 is clk high, φ2 is clk low
rst           in        holds both integrators in reset; registered on the rising edge of p2
tsel1, tsel0  in        input select: 00 vin, 01 mid-rail, 10 +0.25 of full scale, 11 −0.25 of full scale; registered with rst
dout          out       the bit: 1 asks the DAC for vrefp, so the density of ones is (1 + (vin − vcm)/0.5 V)/2
vdd, vss      supply    1.6 to 1.98 V
============= ========= ========================================================================

Pin timing
----------

The clock generator makes φ1 from clk high and φ2 from clk low, with a gap between them and the bottom-plate phases (p1d, p2d) opening after the top-plate phases (p1, p2). The comparator decides at the rising edge of clk, when φ1 begins, on the second integrator's output from the φ2 before. ``rst`` and ``tsel`` are registered on the rising edge of p2, a few nanoseconds after clk falls, so a change at any other time never reaches a sampling phase; change them on the rising edge of clk.

::

   clk      ___/~~~~~~~~~~~~~~~~~~~~\____________________/~~~~~~~~~~
   p1       _____/~~~~~~~~~~~~~~~~~\__________________________/~~~~~
   p2       ~\__________________________/~~~~~~~~~~~~~~~~~\_________
   dout     xxxxxxxx<  bit n, valid until the next rising edge  ><bit n+1
               |<- 50 ns ->|
   rst,tsel ===X========================== registered here ^ (p2 rises)

====================================================== =========== ============ ======== ===========
Figure                                                 Limit       Worst        At       Source
====================================================== =========== ============ ======== ===========
dout valid after clk rises (``dout_delay``)            ≤ 50 ns     30.68 ns     ss_hot   schematic
φ1 to φ2 gap (``clock_gap``)                           ≥ 5 ns      9.25 ns      ff_hot   schematic
top-plate phase ahead of bottom-plate (``clock_lead``) ≥ 1 ns      3.17 ns      ff_hot   schematic
comparator decision at 1 mV (``comparator_delay``)     ≤ 20 ns     5.79 ns      ss_hot   schematic
====================================================== =========== ============ ======== ===========

Figures from the CI run, ``comparator_tran`` (with 50 fF on dout) and ``clockgen_tran``.

Electrical characteristics
--------------------------

Every row of the specification comes first, then the project's own rows. Typical is the tt corner (1.8 V, 27 °C); worst is the least favourable of the four corners, or of the 30 mismatch samples where the row has them. Figures from the CI run.

========================= ================== ============ ==================== ========================= ==================================
Row                       Limit              Typical (tt) Worst                At                        Source
========================= ================== ============ ==================== ========================= ==================================
int1_gain                 ≥ 40 dB            46.42 dB     45.05 dB             ss_hot                    extracted (``int1_ac``)
int2_gain                 ≥ 40 dB            42.89 dB     41.50 dB             ss_hot                    extracted (``int2_ac``)
int1_pm                   ≥ 55°              81.8°        75.2°                ff_hot                    extracted
int2_pm                   ≥ 55°              80.1°        77.3°                ff_hot                    extracted
int1_pm_hold              ≥ 45°              51.3°        46.5°                ff_hot                    extracted
int2_pm_hold              ≥ 45°              54.1°        51.6°                ff_hot                    extracted
int1_settling             ≤ 0.1 % at 200 ns  0.043 %      0.043 %              tt                        extracted (``int1_step``)
int2_settling             ≤ 0.1 % at 200 ns  0.064 %      0.073 %              ff_hot                    extracted (``int2_step``)
int1_mc_saturation        ≥ 0 mV             ..           90.0 mV              ss_cold, 30 samples       extracted
int2_mc_saturation        ≥ 0 mV             ..           82.5 mV              ss_cold, 30 samples       extracted
int1_mc_gain              ≥ 40 dB            ..           45.65 dB             ss_cold, 30 samples       extracted
int2_mc_gain              ≥ 40 dB            ..           42.37 dB             ss_cold, 30 samples       extracted
saturation at 1.55 V      ≥ 0 mV (stretch)   ..           78.1 and 61.6 mV     ss_cold, 1.55 V           extracted
gain at 1.55 V            ≥ 40 dB (stretch)  ..           45.37 and 42.06 dB   ss_cold, 1.55 V           extracted
offset_sigma              ≤ 4 mV             1.68 mV      ..                   tt, 30 samples            extracted (``ota_offset``)
function_tt               ≤ 5 counts         0            ..                   tt                        extracted integrators
ones_count                ≤ 5 counts         0            0                    all corners               extracted integrators
supply_current            ≤ 300 µA           133.9 µA     138.4 µA (ff_hot)    tt                        extracted integrators
model_agreement           ≤ 4 counts         0            0                    all corners               model against transistors
sndr                      ≥ 80 dB            ..           81.61 dB             ss_hot (83.15 at ss_cold) model
sndr_stretch              ≥ 86 dB (stretch)  ..           81.61 dB, missed     ss_hot                    model
logic_bench               0 failures         0            ..                   RTL                       Icarus, controller and decimator
logic_reset               0 unknown          0            ..                   RTL                       Icarus, ``flands_digital``
flow_setup_slack          ≥ 0 ns             381.68 ns    ..                   slow Liberty corner       routed digital block
flow_hold_slack           ≥ 0 ns             0.214 ns     ..                   fast Liberty corner       routed digital block
flow_violations           0                  0            ..                                             routed digital block
decimated_sndr            ≥ 80 dB            ..           82.52 dB             ss_hot (84.10 at ss_cold) model bits through the RTL
ota2_offset_sigma         ≤ 4 mV             3.90 mV      ..                   tt, 30 samples            extracted
comparator_offset_sigma   ≤ 25 mV            3.33 mV      ..                   tt, 30 samples            schematic
clock_gap                 ≥ 5 ns             10.87 ns     9.25 ns              ff_hot                    schematic
clock_lead                ≥ 1 ns             3.75 ns      3.17 ns              ff_hot                    schematic
control_function          0 failures         0            0                    all                       schematic
control_overlap           ≤ 0 ns             −10.9 ns     −9.2 ns              ff_hot                    schematic
comparator_errors         0                  0            0                    all                       schematic
comparator_delay          ≤ 20 ns            3.53 ns      5.79 ns              ss_hot                    schematic
dout_delay                ≤ 50 ns            19.17 ns     30.68 ns             ss_hot                    schematic
========================= ================== ============ ==================== ========================= ==================================

Settling is read 200 ns after p2 rises, against the output 1 ns before p2 falls.

A ".." marks a row with no figure of that kind (mismatch rows run only at ss_cold, sigma rows and the test-mode rows at one corner, SNDR only at the slow corners). The supply row's limit applies at tt; the ff_hot figure is the modulator bench's print there. The model's and the transistors' ones counts equal the ideal 160 at every corner. The stretch row of 86 dB is missed; it gates nothing.

SNDR on the model
-----------------

ngspice cannot simulate the noise of a clocked circuit in a transient, so the specification judges SNDR on a real-number model, ``model/flands_model.sv``, run in Icarus Verilog. The model is a per-cycle description of both integrators and the comparator. Its parameters come from the block benches at the bench's own corner, run by ``benches/model.py`` through signoff's header and the cells' netlists (the extracted integrators):

=================================== ============================================================== ===================
Model term                          Taken from                                                     At ss_hot
=================================== ============================================================== ===================
capacitors Cs1, Ci1, Cr, Cs2, Ci2    reactive currents at 100 kHz into each summing node            Ci1 14.39 pF, Cs1 3.588 pF, Cr 16.6 fF
and each summing node's parasitic
finite gain and its variation       summing-node error against output level, a cubic fitted at     47.3 dB at vcm, 45.0 dB at +0.35 V
                                    nine levels from −0.4 to +0.4 V in ``int1_ac``'s and
                                    ``int2_ac``'s circuits at DC
offset                              the same fit at vcm                                            −0.68 mV (int1)
slewing and settling in each phase  ``int1_step`` and ``int2_step``: the jump at the phase edge,    26.8 V/µs, 14.7 ns, 4.24 times
                                    the steepest slope after it and the time to go from 3 % to
                                    0.1 % of the excursion
kT/C                                kT/C of Cs1, Cr and Cs2 in φ1, with the corner's temperature   3.2 µV a sample (Cs1)
OTA thermal noise                   ``.noise`` across Ci1 and Ci2 in φ2, integrated from 10 Hz to  22.7 µV a φ2 on y1
                                    1 GHz less its 1/f part; one sample a φ2
OTA 1/f noise                       ``.noise`` of each summing node, K/f fitted from 10 Hz to      K = 1.85e-11 V²
                                    10 kHz, made by a bank of twelve first-order sections
comparator offset                   ``comparator_offset`` at the corner (no mismatch)              −0.05 mV
comparator noise                    assumed 1 mV rms, not simulated; the loop shapes it twice      1 mV
output range                        assumed to stop 0.2 V from each rail, not simulated             ± 0.6 V at 1.6 V
=================================== ============================================================== ===================

The capacitance from ``res`` to the summing node measures 16.6 fF on the extracted ``flands_int1`` at ss_hot, against about 9.7 fF for the MIM capacitor alone; the rest is coupling in the extracted layout, which this run does not break down. With g = Cr/Ci1 = 1.16·10⁻³ the noise-transfer zeros sit near 2.8 kHz, still inside the band.

The CI row ``sndr`` runs 65,536 cycles with one seed, at −6 dBFS (0.5 of full scale) with the tone on bin 67 (1,046.875 Hz), and measures the SNDR in bins 3 to 256 (47 Hz to 4 kHz) with a Blackman window. The measurement refuses a tone off its bin. The same bench prints ``distortion_uv``, the rms of the in-band harmonics with every noise source of the model off.

``make sndr`` (``tools/sndr.py``, outside CI) repeats the model bench at both slow corners and runs the model at eight seeds and start phases, across input level, and at 0.9 of full scale. From the run of 2026-12-25 (model, with parameters from the extracted integrators, on the circuit before ota1's adaptive tail; with it, the mean noise power of the same eight seeds reads 82.86 against 82.84 dB at ss_cold and 81.56 against 81.52 dB at ss_hot, and the harmonics at ss_cold 2.13 against 2.76 µV, from a rerun stopped after its ss_cold seeds, levels and tones and from the design notes' seed comparison):

=========================================== ============== ==============
Figure                                      ss_cold        ss_hot
=========================================== ============== ==============
SNDR of the CI bench (seed 1, −6.02 dBFS)   83.69 dB       82.43 dB
mean noise power of 8 seeds, −6 dBFS        82.84 dB       81.52 dB
single seeds, −6 dBFS                       82.20 to 83.32 80.93 to 82.16
SNDR at 0.9 of full scale                   80.24 dB       80.30 dB
peak y1, y2 at 0.9 of full scale            0.393, 0.320 V 0.406, 0.331 V
peak y1, y2 at −6 dBFS                      0.343, 0.140 V 0.343, 0.140 V
SNDR at full scale (overload)               51.81 dB       51.57 dB
harmonics without noise, −6 dBFS            2.76 µV        3.41 µV
=========================================== ============== ==============

The specification's 80 dB holds at both slow corners. The 82 dB aim of the noise budget is met at ss_cold and missed by 0.48 dB at ss_hot on the mean of eight seeds. At ss_hot the harmonics reach 3.41 µV against the budget's 3 µV: the quadratic term of ota1's summing-node error, from the single-ended OTA's asymmetric output stage, gives most of the second harmonic. ``make sndr`` scales ota1's quadratic and cubic terms and finds that the budget allows 1.13 times the fitted terms at ss_cold and 0.79 times at ss_hot (ota1's incremental gain 47.0, 47.3 and 45.7 dB at −0.35 V, vcm and +0.35 V at ss_cold; 46.4, 47.3 and 45.0 dB at ss_hot).

.. image:: datasheet_spectrum.png

.. image:: datasheet_sndr_level.png

.. image:: datasheet_swings.png

Both integrator outputs stay within ±0.41 V of vcm at 0.9 of full scale. At full scale the loop overloads and the second integrator runs into the model's assumed output range.

Decimator
---------

``flands_decimator`` (``rtl/flands_decimator.sv``) turns the bits into 24-bit words. It is a sinc3 cascaded integrator-comb filter: three integrators at the clock rate and three differentiators at the word rate, with no multiplier. It is clocked by ``clk`` and takes ``dout`` on the rising edge of ``clk``, as the test-mode controller does. The bit enters as 0 or 1, so the 25-bit integrators count from 0 to R³ in wrap-around arithmetic, which is exact for this structure. The signed result 2y − R³ is scaled so that full scale reads ±2^23 at every R and is saturated to the 24-bit word.

The decimator and the test-mode controller form the digital block ``flands_digital`` (``rtl/flands_digital.sv``), which you take as RTL into your own digital flow. They share ``clk``, ``reset_n``, ``test`` and ``dout``.

============= ========= ========================================================================
Port          Direction Description
============= ========= ========================================================================
clk           in        the modulator's clock
reset_n       in        asynchronous reset, active low; clears the filter and ``data``
test          in        the screen; while it is high the filter is held clear and ``drdy`` stays low
osr[1:0]      in        decimation ratio, in the ``clk`` domain (see Modes); 11 holds the filter clear
dout          in        the modulator's bit, sampled on the rising edge of ``clk``
data[23:0]    out       the last flagged word, two's complement; holds until the next one
drdy          out       high for one clock with each new word
============= ========= ========================================================================

Modes
~~~~~

======= ===== ========= =============== ============== ============== ========== ================ ==========
``osr`` R     Word rate −3 dB bandwidth Droop at 1 kHz Droop at 4 kHz Band       SNDR at −6 dBFS  Step
======= ===== ========= =============== ============== ============== ========== ================ ==========
00      64    16 kS/s   4.19 kHz        0.17 dB        2.74 dB        0 to 8 kHz 75.35 dB         32
01      128   8 kS/s    2.10 kHz        0.67 dB        11.77 dB       0 to 4 kHz 82.33 dB         4
10      256   4 kS/s    1.05 kHz        2.74 dB        null           0 to 2 kHz 82.12 dB         1
11      held  none
======= ===== ========= =============== ============== ============== ========== ================ ==========

The bandwidth (half power) and droop follow from the filter's response, the magnitude of sin(πfR/fclk) / (R sin(πf/fclk)) cubed, with fclk = 1.024 MHz (``tools/filter_response.py``). A housekeeping ADC measures slow signals, so the filter has no droop compensation. The SNDR column is the mean noise power of eight seeds and start phases at ss_hot, each over the whole band up to half the word rate (see Decimated words). At R = 64 that band reaches 8 kHz and takes in the modulator's shaped noise above 4 kHz, so R = 64 gives about 75 dB. The Step column is the spacing of the codes: at R = 64 and R = 128, 2y − R³ is shifted up by 5 and 2 bits, so the words are multiples of 32 and 4.

.. image:: datasheet_decimator_response.png

Word format
~~~~~~~~~~~

A word is (2y − R³)·2^23/R³, where y is the sinc3 sum of the last 3R − 2 bits (each 0 or 1) weighted by the filter's taps, which add up to R³. Full scale, vin − vcm = ±0.5 V, is ±2^23, so one step is 0.5 V / 2^23 = 59.6 nV at the input. An all-ones window would give +2^23, which the 24-bit word cannot hold, so it is saturated to 2^23 − 1 (``7fffff``); an all-zeros window gives −2^23 (``800000``) exactly. The loop gives all-ones windows at inputs near ``vrefp``, so you will see the saturated code in normal use near positive full scale.

``data`` timing
~~~~~~~~~~~~~~~

Word j after a start of the filter holds the bits up to the one that the rising edge (j + 1)·R − 1 after the start takes, and ``data`` and ``drdy`` change on that same edge. Read ``data`` on the first rising edge of ``clk`` at which ``drdy`` is high: both have then been stable for a whole clock period. ``data`` then holds until the next word, R clocks later. The filter's group delay is (3R − 3)/2 clocks, about 96 µs at R = 64, 187 µs at R = 128 and 373 µs at R = 256.

The filter starts again after ``reset_n``, after a change of ``osr``, after ``osr`` = 11, and when ``test`` falls. It needs 3R clocks to fill, so the first three words after a start are not flagged, and the first ``drdy`` comes 4R clocks after the start. While ``test`` is high (a screen) the filter is held and ``drdy`` stays low, because the words of a screen are not conversions of ``vin``.

::

   clk         __/~~\__/~~\__/~~\__/~~\__ ... __/~~\__/~~\__
   edge           k-1     k      k+1            k+R
   drdy        ______/~~~~~~\_______________ ... ______/~~~~~~\__
   data        ======X===== word j ============ ... ======X== word j+1
   read here                ^

Decimated words
~~~~~~~~~~~~~~~

The model bench passes its bits through the decimator's RTL in Icarus at R = 128 and prints ``decimated_sndr_db`` over the 512 words that span the same 65,536 cycles as the bits (tone on bin 67 of 512, 47 Hz to 4 kHz less the tone's lobe, periodic Blackman window). The project row ``decimated_sndr`` holds it to at least 80 dB at ss_cold and ss_hot. ``make sndr`` runs the model's eight seeds and start phases at −6 dBFS through the RTL at each R, and the words at 21 DC inputs and at mid-rail (model with parameters from the extracted integrators, decimator RTL in Icarus, 2026-12-26, 2454 s, on the circuit before ota1's adaptive tail; with it the words of the same seeds read 75.73, 83.53 and 83.33 dB at ss_cold for R = 64, 128 and 256):

=============================================================== ====================== ======================
Figure                                                          ss_cold                ss_hot
=============================================================== ====================== ======================
``decimated_sndr_db`` of the model bench, seed 1, R = 128       84.45 dB               83.47 dB
R = 64, 1,024 words, 0 to 8 kHz: mean of 8 seeds (single runs)  75.64 dB (75.05–75.91) 75.35 dB (74.84–75.83)
R = 128, 512 words, 0 to 4 kHz                                  83.48 dB (82.81–84.16) 82.33 dB (81.44–83.39)
R = 256, 256 words, 0 to 2 kHz                                  83.21 dB (82.34–84.11) 82.12 dB (80.80–83.56)
gain of the DC transfer, R = 128                                0.99709                0.99707
offset                                                          −570 µV                −698 µV
INL at 21 DC inputs from −0.9 to +0.9 of full scale             −410 to +378 ppm       −425 to +375 ppm
largest INL within ±0.63 of full scale                          142 ppm                147 ppm
rms noise at mid-rail, R = 64 (steps, noise-free bits)          431, 12.5 bits         460, 12.4 bits
R = 128                                                         243, 13.4 bits         262, 13.2 bits
R = 256                                                         201, 13.6 bits         217, 13.5 bits
=============================================================== ====================== ======================

At R = 128 the words read about 1 dB above the bits of the same run (83.47 against 82.43 dB at ss_hot): the filter's droop removes shaped noise near 4 kHz and costs the 1 kHz tone only 0.7 dB. The gain, offset and INL come from a least-squares straight line through the mean of 8,192 words at each DC input, with one seed for every input, so the standard error of each mean against mid-rail is at most 1.3 ppm. INL is in ppm of full scale (2^23 steps, 0.5 V). Noise-free bits are log2(2^24 / (6.6 σ)), with σ the rms of the words in steps over 16,384, 8,192 and 4,096 words.

.. image:: datasheet_decimator_inl.png

The INL stays within about ±150 ppm up to ±0.63 of full scale and steepens to about ±400 ppm at ±0.9, where the transfer compresses. At a steady −0.9 of full scale the model's second integrator reaches its assumed output limit and the first reaches 0.46 V, beyond the ±0.4 V for which the loop is scaled (that scaling holds for a sine of 0.9 of full scale). Keep steady inputs within about ±0.7 of full scale where linearity matters. The offset is the modulator's own, mostly ota1's (−0.68 mV among the model's parameters at ss_hot); the decimator's arithmetic is exact and adds none.

The filter's droop grows across each band, so a tone high in the band loses signal while the noise stays. ``make sndr`` also runs −6 dBFS tones at about a quarter, a half and 0.6 of each R's band through the RTL. Each tone sits on an odd bin of the 65,536-cycle run, which is the same bin of the words' record, chosen so that its harmonics up to the fifth fold into the band clear of the tone's lobe, of DC and of the Nyquist bin. Each figure is the mean noise power of eight seeds and start phases, with single runs in brackets (model with parameters from the extracted integrators, decimator RTL in Icarus, ``python3 tools/sndr.py FOLDER --only tones --workers 2``, the part of ``make sndr`` that makes this table, 2026-12-26, 1062 s on two workers with a load average of about 4.5 from other runs, on the circuit before ota1's adaptive tail):

===== ==================== ================ ====================== ======================
R     Tone (bin of 65,536) Share of band    ss_cold                ss_hot
===== ==================== ================ ====================== ======================
64    1,953 Hz (125)       0.24 of 8 kHz    74.77 dB (73.94–75.46) 74.57 dB (74.07–75.18)
64    3,922 Hz (251)       0.49             73.25 dB (72.75–73.84) 72.91 dB (72.63–73.08)
64    4,828 Hz (309)       0.60             71.69 dB (71.11–72.26) 71.52 dB (71.07–72.19)
128   953 Hz (61)          0.24 of 4 kHz    83.74 dB (82.80–85.11) 82.84 dB (81.91–83.73)
128   1,922 Hz (123)       0.48             81.43 dB (80.74–81.95) 80.74 dB (80.04–81.40)
128   2,422 Hz (155)       0.61             80.26 dB (79.77–81.05) 79.07 dB (78.35–79.83)
256   453 Hz (29)          0.23 of 2 kHz    85.77 dB (84.21–86.66) 84.53 dB (82.51–86.13)
256   922 Hz (59)          0.46             84.18 dB (82.78–85.47) 82.70 dB (81.61–84.32)
256   1,172 Hz (75)        0.59             82.80 dB (81.97–84.61) 81.22 dB (79.83–83.25)
===== ==================== ================ ====================== ======================

The words fall under 80 dB at every tone at R = 64, whose band holds the modulator's shaped noise above 4 kHz, and at R = 128 at 0.6 of the band at ss_hot (79.07 dB at 2,422 Hz). At R = 256 every tone stays above 80 dB on the mean, 81.22 dB at worst. Where you need 80 dB, use R = 128 for tones up to about 2 kHz and R = 256 for tones up to about 1.2 kHz.

Supply current
--------------

The whole modulator draws 133.9 µA at tt (the CI run's ``supply_current``), 138.4 µA at ff_hot. ``make supply`` runs the whole modulator at tt with one supply a block (``supply/flands_supply.toml``, integrators extracted, the rest schematic, 2026-12-27, 32 counted cycles):

===================================================== ========= ==================
Block                                                 Current   Budget of the plan
===================================================== ========= ==================
ota1 with its bias branch                             90.57 µA  ≤ 85 µA
ota2 with its bias branch                             31.00 µA  ≤ 30 µA
bias reference (iref)                                 10.05 µA  10 µA
comparator, clock generator, control, switch drive    1.79 µA   ≤ 30 µA
total                                                 133.41 µA ≤ 150 µA
===================================================== ========= ==================

ota1 is 5.57 µA over its share of the plan's budget: its adaptive tail's copies and clamps draw about 7 µA at balance and more while a step slews, which buys the first integrator's settling margin at ss_cold. ota2 is 1.0 µA over its share, by design (a 10 µA tail with mirrors of ratio 2, and its bias branch); the total is under half of the specification's 300 µA. ``doc/supply.rst`` says how each supply's figure is read.

Test mode
---------

When you raise ``test`` on ``flands_test_ctrl`` (``rtl/flands_test_ctrl.sv``), it holds ``rst`` with mid-rail selected for 8 cycles, then applies mid-rail, +0.25 and −0.25 of full scale through ``tsel``. For each input it discards 16 cycles and counts ones over 1,024. It shifts the three 11-bit counts, MSB first, and a pass bit out on ``sdo`` with ``sdo_valid`` high, and raises ``done``. A die passes when its counts lie within ±16 of 512, 640 and 384, which is about 15.6 mV of input-referred offset. The +0.25 and −0.25 inputs come from the references themselves, through the 5 and 3 units of the first sampling array.

============ ========= ===============================================================
Port         Direction Description
============ ========= ===============================================================
clk          in        the modulator's clock
reset_n      in        asynchronous reset, active low
test         in        starts the screen; change it away from the rising edge of clk
dout         in        the modulator's bit, sampled on the rising edge of clk
rst          out       to the modulator's rst
tsel1, tsel0 out       to the modulator's tsel
sdo          out       serial frame, one bit a clock
sdo_valid    out       high for the 34 clocks of the frame
done         out       high from the end of the frame until test falls
pass         out       the pass bit while done is high
============ ========= ===============================================================

The frame is the controller's result register:

============ ======= ==================================================
Bits         Field   Content
============ ======= ==================================================
1 to 11      mid     ones over 1,024 cycles at mid-rail, MSB first
12 to 22     plus    ones at +0.25 of full scale, MSB first
23 to 33     minus   ones at −0.25 of full scale, MSB first
34           pass    1 when mid, plus and minus lie in 496–528, 624–656 and 368–400
============ ======= ==================================================

::

   cycle        0       8            1048         2088         3128    3162
   test      __/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\____
   rst       ___/~~~~~~~\_________________________________________________________
   tsel      00 | 01                 | 10         | 11         | 00
   counting             |16|~~~1024~~|16|~~~1024~~|16|~~~1024~~|
   sdo_valid __________________________________________________/~~~~~~~\__________
   done      __________________________________________________________/~~~~~~\___

``doc/test_mode.rst`` is the test engineer's guide, with the cycle of every bit. On the model, a good die gives 512, 640 and 385 and passes, and a die with 25 mV of offset at the first integrator gives 538, 666 and 410 and fails (``python3 benches/logic.py build/logic``, 2026-12-25). With the decimator, the digital block takes 2,280 cells and 18,787 µm² on sky130hd (Digital block flow, Results).

Area
----

=============================== ===================== ===================================
Block                           Size                  Source
=============================== ===================== ===================================
flands_int1                     143.0 × 209.4 µm      drawn (``layout/flands_layout.py``)
flands_int2                     104.0 × 135.6 µm      drawn
flands_digital                  200.5 × 200.5 µm die  stock OpenROAD flow, 18,787 µm² of cells
=============================== ===================== ===================================

The bias, comparator, clock generator and control are not drawn yet.

.. image:: layout_int1.png

.. image:: layout_int2.png

Fully differential version
--------------------------

``flands_fd_modulator`` is the IP's second modulator. It keeps the single-ended version's loop, clock, band, comparator, clock generator, switch control, test mode and decimator, and makes both integrators fully differential: each side has the single-ended capacitors (the first integrator twice them), ota1 is chopped at fs/2 by switches on its inputs and outputs, and switched-capacitor feedback on trim fingers at each OTA's outputs sets the output common mode. Choose it where you need more than the single-ended version's 80 dB: it gives 87.0 to 87.5 dB on the model at the slow corners (mean of eight seeds) for about 51 µA more supply current (185.2 against 133.9 µA at tt) and about 0.10 mm² more integrator area (0.14 against 0.04 mm²). Its input is differential, so you drive vinp and vinn in antiphase around vcm. Both integrators are drawn and every figure below that comes from a transistor run was simulated on their merged extractions; the chopper clock and the bias are schematic with estimated wire loads, and the comparator, clock generator and control are the single-ended version's schematics.

============= ========= ========================================================================
Port          Direction Description
============= ========= ========================================================================
vinp, vinn    in        input, each vcm ± 0.5 V in antiphase; full scale is ±1 V of vinp − vinn
vcm           in        mid-rail, vdd/2; also the common mode that both integrators hold
vrefp, vrefn  in        references, vcm ± 0.5 V; the DAC levels are ±(vrefp − vrefn) differential
iref          in        bias current, 10 µA drawn out of the pin
clk           in        1.024 MHz, as the single-ended version
rst           in        holds both integrators in reset and precharges the common-mode feedback
tsel1, tsel0  in        as the single-ended version; 10 and 11 give ±0.25 of the differential full scale
dout          out       the bit: the density of ones is (1 + (vinp − vinn)/1 V)/2
vdd, vss      supply    1.6 to 1.98 V
============= ========= ========================================================================

The pin timing, ``dout`` and the test mode are the single-ended version's. The screen's windows hold for this version too, since ±0.25 of its full scale comes from the references through the same 5-to-3 split of the first sampling array.

Electrical characteristics of the fully differential version
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures from the CI run of commit 24f9b59 (2026-12-27), ``signoff run signoff/flands_fd.toml``; transistor figures on the integrators' merged extractions with the other blocks schematic.

===================== ================= ============ ======================= ===================================
Row                   Limit             Typical (tt) Worst                   At
===================== ================= ============ ======================= ===================================
fd_int1_gain          ≥ 40 dB           ..           42.38 dB                ss_hot
fd_int2_gain          ≥ 40 dB           ..           48.04 dB                ss_hot
fd_int1_pm            ≥ 55°             ..           86.2°                   ff_hot
fd_int2_pm            ≥ 55°             ..           73.1°                   ff_hot
fd_int1_pm_hold       ≥ 45°             ..           68.5°                   ff_hot
fd_int2_pm_hold       ≥ 45°             ..           57.5°                   ff_hot
fd_int1_cm_pm         ≥ 45°             99.0°        99.0°                   tt
fd_int2_cm_pm         ≥ 45°             94.0°        94.0°                   tt
fd_int1_settling      ≤ 0.1 % at 200 ns ..           0.032 %                 ss_cold
fd_int2_settling      ≤ 0.1 % at 200 ns ..           0.086 %                 ss_cold
fd_int1_mc_saturation ≥ 0 mV            ..           60.0 mV                 ss_cold, 30 samples
fd_int2_mc_saturation ≥ 0 mV            ..           75.1 mV                 ss_cold, 30 samples
fd_int1_mc_gain       ≥ 40 dB           ..           43.15 dB                ss_cold, 30 samples
fd_int2_mc_gain       ≥ 40 dB           ..           48.92 dB                ss_cold, 30 samples
fd_offset_sigma       ≤ 4 mV            2.56 mV      ..                      tt, 30 samples
fd_ota2_offset_sigma  ≤ 4 mV (project)  2.22 mV      ..                      tt, 30 samples
fd_function_tt        ≤ 5 counts        0            ..                      tt
fd_ones_count         ≤ 5 counts        0            0                       all corners
fd_startup            ≤ 50 mV           ..           28.66 mV                ff_hot
fd_supply_current     ≤ 300 µA          185.25 µA    ..                      tt
fd_model_agreement    ≤ 4 counts        0            0                       all corners
fd_sndr               ≥ 80 dB           ..           86.95 dB                ss_hot (87.63 dB at ss_cold), model
fd_sndr_stretch       ≥ 86 dB (stretch) ..           86.95 dB                ss_hot, model
fd_chop_function      0 failures        0            0                       all corners, schematic
fd_chop_gap           ≥ 1 ns (project)  ..           1.61 ns                 ff_hot, schematic
===================== ================= ============ ======================= ===================================

Settling is read 200 ns after p2 rises, against the output 1 ns before p2 falls.

SNDR of the fully differential version
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same model (``model/flands_model.sv``) takes this version by its parameters: two sides' kT/C and OTA noise, the differential full scale, ota1's 1/f noise multiplied by the chopper's sign, and the fd block benches' gain, offset, slewing and settling on the extracted integrators. ``make sndr`` runs it at both slow corners (``python3 tools/sndr.py build/sndr_fd --version fd --workers 3``, 2026-12-27, 1514 s with the supply record beside it, load average about 5):

=========================================== ============== ==============
Figure                                      ss_cold        ss_hot
=========================================== ============== ==============
mean noise power of 8 seeds, −6 dBFS        87.48 dB       86.96 dB
single seeds, −6 dBFS                       86.87 to 88.05 86.40 to 87.94
SNDR at 0.9 of full scale                   78.39 dB       78.67 dB
peak y1, y2 at 0.9 of full scale, each side 0.40, 0.28 V   0.41, 0.27 V
SNDR at full scale (overload)               54.61 dB       54.77 dB
harmonics without noise, −6 dBFS            1.81 µV        2.03 µV
words at R = 64, 128, 256, mean of 8 seeds  75.91, 88.85,  76.39, 88.34,
                                            89.81 dB       89.30 dB
=========================================== ============== ==============

The 86 dB aim holds on the mean of eight seeds at both slow corners, and every single seed reaches 86 dB. At 0.9 of full scale the SNDR falls under 80 dB (78.4 to 78.7 dB, 80.2 dB for the single-ended version); no row judges that level and its cause was not analysed. The words' figures at each R behave as the single-ended version's.

.. image:: datasheet_fd_spectrum.png

.. image:: datasheet_fd_sndr_level.png

Supply current of the fully differential version
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make supply`` runs the fully differential modulator at tt with one supply a block (``supply/flands_fd_supply.toml``, integrators extracted, the rest schematic, 2026-12-27):

===================================================== ========= ==================
Block                                                 Current   Budget of the plan
===================================================== ========= ==================
flands_fd_ota1 with its bias branch                   134.24 µA ≤ 140 µA
flands_fd_ota2 with its bias branch                   30.25 µA  ≤ 30 µA
bias reference and replica diodes                     13.83 µA  ≤ 15 µA
comparator, clock generator, control, chopper clock   6.90 µA   ≤ 5 µA
total                                                 185.22 µA ≤ 190 µA
===================================================== ========= ==================

ota2 and the switch drive are over their shares, by 0.25 and 1.90 µA; the total is inside the plan's 190 µA. ``doc/supply.rst`` says how each figure is read.

Area of the fully differential version
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============================== ===================== =======================================
Block                           Size                  Source
=============================== ===================== =======================================
flands_fd_int1                  227.9 × 386.0 µm      drawn (``layout/flands_fd_layout.py``)
flands_fd_int2                  197.9 × 265.4 µm      drawn
=============================== ===================== =======================================

The chopper clock and the bias are not drawn yet.

.. image:: layout_fd_int1.png

.. image:: layout_fd_int2.png
