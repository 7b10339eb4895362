Crossing corners and DC range
=============================

FLANDS is signed off at four corners: tt, ss_cold (ss, 1.6 V, -40 C, high res and cap), ss_hot (ss, 1.6 V, 85 C) and ff_hot (ff, 1.98 V, 85 C, low res and cap). The specification's ranges (1.6 to 1.98 V, -40 to 85 C) also allow corners where process, supply, temperature and passives cross in other ways. This page gives you each block's shortest bench at those crossings, and the whole modulator's ones count at DC inputs across the input range. Neither runs in CI.

The crossings
-------------

``crossings/flands_crossings.toml`` is a configuration of its own, outside ``signoff/``, with the same cells, benches and ``[spice]`` options as the project's configuration but its own corners and no rows of its own. Every figure below is judged against the row that holds it in the specification's limits file or the project's configuration, read from those files as they are.

=============== ======= ======= ====== ===== ====== ==============================================
Corner          Process Supply  Temp   Res   Cap    Why
=============== ======= ======= ====== ===== ====== ==============================================
ss_cold         ss      1.6 V   -40 C  high  high   slow and cold (the same as the signed-off corner)
ff_hot_1v6      ff      1.6 V   85 C   low   low    fast and hot at the low supply
ff_cold_1v98    ff      1.98 V  -40 C  low   low    fast and cold at the high supply
ss_cold_rc_low  ss      1.6 V   -40 C  low   low    slow transistors against fast passives
ff_cold_rc_high ff      1.98 V  -40 C  high  high   fast transistors against slow passives
ff_hot          ff      1.98 V  85 C   low   low    the signed-off corner, for the DC-range runs only
=============== ======= ======= ====== ===== ====== ==============================================

Run every bench at every crossing (three at a time; it prints each run as it starts and ends, then the tables, and leaves them in ``build/crossings/table.md`` and ``table.rst``)::

    make crossings

Each run is ``signoff sim crossings/flands_crossings.toml BENCH --corner C --samples 0 -j 1 --out build/crossings/BENCH_C``. The benches are ``int1_ac``, ``int2_ac``, ``int1_step``, ``int2_step``, ``comparator_tran``, ``clockgen_tran``, ``control_tran`` and the whole modulator's 16-cycle pilot (``FLANDS_CYCLES=16``, input +0.25 of full scale). ``python3 crossings/run_crossings.py --report`` prints the tables again from the logs already in ``build/crossings``.

Crossing results
----------------

Every figure is from the schematic, with junction areas and the estimated wire loads that the integrators still carried at commit 19bc2b6 (before their layout replaced those loads), printed on 2026-12-25 by ``python3 crossings/run_crossings.py -j 2`` (what ``make crossings`` runs, with two jobs) on a clean export of that commit. A dash in the row column is a figure that no row holds.

=============== ================ ================= =========== ======= ========== ============ ============== =============== ======
Bench           Figure           Row               Limit       ss_cold ff_hot_1v6 ff_cold_1v98 ss_cold_rc_low ff_cold_rc_high Status
=============== ================ ================= =========== ======= ========== ============ ============== =============== ======
int1_ac         gain_db          int1_gain         >= 40 dB    45.696  44.994     46.955       45.696         46.955          met   
int1_ac         gain_spread_db   —                 —           1.536   2.099      0.804        1.536          0.804           —     
int1_ac         pm_deg           int1_pm           >= 55 deg   93.36   83.03      79.81        88.97          85.69           met   
int1_ac         pm_hold_deg      int1_pm_hold      >= 45 deg   50.36   54.03      50.33        49.42          56.44           met   
int1_ac         sat_margin_mv    —                 —           103.8   166.9      309.7        103.8          309.7           —     
int2_ac         gain_db          int2_gain         >= 40 dB    42.493  41.387     43.728       42.493         43.728          met   
int2_ac         gain_spread_db   —                 —           1.39    1.75       0.782        1.39           0.782           —     
int2_ac         pm_deg           int2_pm           >= 55 deg   95.88   81.82      79.68        92.25          82.29           met   
int2_ac         pm_hold_deg      int2_pm_hold      >= 45 deg   61.22   57.97      56.31        56.23          61.3            met   
int2_ac         sat_margin_mv    —                 —           90      150        296          90             296             —     
int1_step       settle_rise_pct  —                 —           0.00483 0.00046    0.00019      0.00059        4e-05           —     
int1_step       settle_fall_pct  —                 —           0.03548 0.0012     0.00027      0.00099        0.00067         —     
int1_step       settle_error_pct int1_settling     <= 0.1 %    0.03548 0.0012     0.00027      0.00099        0.00067         met   
int2_step       settle_rise_pct  —                 —           0.00969 0.00026    4e-05        0.00037        0.00018         —     
int2_step       settle_fall_pct  —                 —           0.02049 1e-05      1e-05        0.00055        0.00019         —     
int2_step       settle_error_pct int2_settling     <= 0.1 %    0.02049 0.00026    4e-05        0.00055        0.00019         met   
comparator_tran delay_ns         comparator_delay  <= 20 ns    5.3048  4.2954     2.227        5.4472         2.207           met   
comparator_tran errors           comparator_errors <= 0 count  0       0          0            0              0               met   
comparator_tran kick_mv          —                 —           0.83705 0.90757    1.045        0.83613        1.038           —     
comparator_tran dout_ns          —                 —           27.198  23.202     12.105       27.341         12.084          —     
clockgen_tran   gap_ns           clock_gap         >= 5 ns     14.871  13.21      6.819        14.871         6.819           met   
clockgen_tran   lead_ns          clock_lead        >= 1 ns     5.163   4.609      2.34         5.164          2.341           met   
clockgen_tran   skew_ns          —                 —           0.251   0.168      0.135        0.251          0.135           —     
clockgen_tran   edge_ns          —                 —           0.57169 0.42434    0.30404      0.57169        0.30635         —     
clockgen_tran   latency_ns       —                 —           21.524  18.741     9.724        21.524         9.724           —     
control_tran    failures         control_function  <= 0 count  0       0          0            0              0               met   
control_tran    samples          —                 —           391     391        391          391            391             —     
control_tran    overlap_ns       control_overlap   <= 0 ns     -14.87  -13.176    -6.783       -14.87         -6.783          met   
control_tran    pair_skew_ns     —                 —           0.184   0.123      0.084        0.184          0.084           —     
modulator       ones             —                 —           7       8          7            7              7               —     
modulator       ones_ideal       —                 —           8       8          8            8              8               —     
modulator       ones_error       function_tt       <= 5 counts 1       0          1            1              1               met   
modulator       ones_error       ones_count        <= 5 counts 1       0          1            1              1               met   
modulator       supply_ua        supply_current    <= 300 uA   122.11  123.83     124.68       122.1          124.69          met   
=============== ================ ================= =========== ======= ========== ============ ============== =============== ======

Every row holds at every crossing. The pilot counts only 12 cycles (ideal 8 ones), so its ``ones_error`` is a check that the loop runs, not the 256-cycle count that ``function_tt`` and ``ones_count`` judge; ``function_tt`` and ``supply_current`` are judged at tt alone and are listed for reference.

The crossings set new worst figures for these rows, against the four signed-off corners:

================= ================= ==================== ===========================
Row               Limit             Worst at a crossing  Crossing
================= ================= ==================== ===========================
clock_gap         >= 5 ns           6.82 ns              ff_cold_1v98, ff_cold_rc_high
clock_lead        >= 1 ns           2.34 ns              ff_cold_1v98, ff_cold_rc_high
control_overlap   <= 0 ns           -6.78 ns             ff_cold_1v98, ff_cold_rc_high
int2_gain         >= 40 dB          41.39 dB             ff_hot_1v6
int1_pm_hold      >= 45 deg         49.42 deg            ss_cold_rc_low
================= ================= ==================== ===========================

The clock generator's gap and lead shrink at fast, cold and 1.98 V because its delay chain is fastest there; the gap keeps 1.8 ns over its 5 ns limit.

Run times
~~~~~~~~~

One thread a run. The 40 runs took 3676 s in all (wall time of single-threaded runs, printed by the driver): about 740 s a crossing, of which ``comparator_tran`` takes 240 s, ``control_tran`` 125 to 155 s, the pilot 105 to 135 s (ngspice's CPU seconds, 106 to 134 s), the step benches 65 to 115 s, ``clockgen_tran`` 50 to 70 s and the AC benches under 10 s.

The first integrator with ota1's adaptive tail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After ota1 took its adaptive tail, the benches that hold the first integrator ran again at the five crossings on the drawn integrators (merged extraction, as the project's configuration simulates them): ``python3 crossings/run_crossings.py --benches int1_ac,int1_step,modulator --out build/crossings_ota1 -j 3`` on commit 24f9b59, 2026-12-27, 982 s of wall time and 3116 CPU-s with the SNDR records beside it (load average 4 to 7). Every row holds.

=============== ================ ================= =========== ======= ========== ============ ============== ===============
Bench           Figure           Row               Limit       ss_cold ff_hot_1v6 ff_cold_1v98 ss_cold_rc_low ff_cold_rc_high
=============== ================ ================= =========== ======= ========== ============ ============== ===============
int1_ac         gain_db          int1_gain         >= 40 dB    45.696  44.994     46.955       45.696         46.955
int1_ac         pm_deg           int1_pm           >= 55 deg   90.71   78.74      75.83        85.56          81.99
int1_ac         pm_hold_deg      int1_pm_hold      >= 45 deg   49      49.43      46.37        47.73          52.07
int1_ac         sat_margin_mv    —                 —           103.8   141.6      148.1        103.8          148.1
int1_step       settle_error_pct int1_settling     <= 0.1 %    0.02815 0.04218    0.04409      0.02227        0.03266
modulator       ones             —                 —           7       7          9            7              12
modulator       ones_model       —                 —           7       7          8            7              8
modulator       ones_gap         model_agreement   <= 4 counts 0       0          1            0              4
modulator       supply_ua        —                 —           129.27  133.77     131.88       128.94         132.09
=============== ================ ================= =========== ======= ========== ============ ============== ===============

``int1_pm_hold`` reads 46.37 deg at ff_cold_1v98, the lowest of these crossings and the signed-off corners (46.48 deg at ff_hot).

The pilot at ff_cold_rc_high counted 12 ones in 12 cycles against the model's 8. y2 stayed above vcm at every counted strobe, so every counted bit was 1, but on four of the counted cycles y1 rose by 0.155 V, the step of a 0 bit, instead of falling by 0.094 V, as if the first integrator's reference had not followed the bit; the control's signals were not saved. The drawn integrators without the adaptive tail (commit afcbc58, the same command for that crossing and ff_cold_1v98) did the same on two cycles and counted 11 ones against 8; the schematic run of 2026-12-25 counted 7. The cause is not found; ``signoff/pending`` lists it. At the signed-off corners every 256-cycle count equals the model's.

DC range
--------

The whole modulator runs 516 cycles at a DC input of x of full scale (vin = vcm + 0.5 V times x, through the bench's 1 kOhm): 2 cycles in reset, 2 to settle and 512 counted. The ideal count is 512 (1 + x) / 2, rounded. Run every input (-0.9, -0.5, 0, +0.5 and +0.9) at ss_cold and ff_hot, three at a time::

    make dcrange

Each run is ``FLANDS_CYCLES=516 FLANDS_INPUT=x signoff sim crossings/flands_crossings.toml modulator --corner C --samples 0 -j 1 --out build/dcrange/C_x``; ``python3 crossings/dcrange.py --runs ss_cold:0.9,ff_hot:-0.9`` runs only the runs named. The bench prints ``ones``, ``ones_ideal``, ``ones_error`` and ``supply_ua``. The driver adds ngspice's CPU seconds and each integrator's peak distance from vcm at the end of each cycle (settled, at the end of phi2), over all 512 counted cycles and over the late cycles 104 to 515, and writes ``build/dcrange/table.md``. ``python3 crossings/dcrange.py --report`` reads the runs already in ``build/dcrange``. A run takes about an hour of CPU, so the whole set takes about ten CPU-hours.

DC-range results
~~~~~~~~~~~~~~~~

Schematic, with the integrators' estimated wire loads (the circuits of commit 19bc2b6), 2026-12-25, by ``python3 crossings/dcrange.py`` and ``python3 crossings/dcrange.py --runs ss_cold:0.9,ff_hot:-0.9``.

======= ===== ==== ===== ===== ============ ============ ============ ============ =========== =======
Corner  Input Ones Ideal Error y1 peak (mV) y2 peak (mV) y1 late (mV) y2 late (mV) Supply (uA) CPU (s)
======= ===== ==== ===== ===== ============ ============ ============ ============ =========== =======
ss_cold -0.90 26   26    +0    461          553          361          223          122.29      3730   
ss_cold +0.90 485  486   -1    394          301          378          251          121.87      3786   
ff_hot  -0.90 25   26    -1    450          527          371          247          128.23      3508   
ff_hot  +0.90 485  486   -1    391          275          369          229          127.91      3723   
======= ===== ==== ===== ===== ============ ============ ============ ============ =========== =======

The same runs at mid-rail (0 of full scale) were made on the drawn integrators (Magic's extraction with merged fingers, as ``crossings/flands_crossings.toml`` now lists them), 2026-12-25, by ``python3 crossings/dcrange.py --runs ss_cold:0,ff_hot:0 -j 2 --out build/dcrange_drawn``.

======= ===== ==== ===== ===== ============ ============ ============ ============ =========== =======
Corner  Input Ones Ideal Error y1 peak (mV) y2 peak (mV) y1 late (mV) y2 late (mV) Supply (uA) CPU (s)
======= ===== ==== ===== ===== ============ ============ ============ ============ =========== =======
ss_cold +0.00 256  256   +0    199          78           199          78           122.17      4418   
ff_hot  +0.00 255  256   -1    204          82           198          79           128.16      4368   
======= ===== ==== ===== ===== ============ ============ ============ ============ =========== =======

Every count is within one of ideal at both ends and the middle of the range, at both corners; no run overloaded.

At -0.9 the start from reset drives both integrators far from vcm at both corners. At ss_cold the loop leaves reset with the integrators at vcm and its first two decisions ones, against an input that wants almost none: y1 steps to -0.46 V, and y2 winds down to -0.55 V over the next 20 cycles before the loop settles, near cycle 40 (ff_hot: 0.45 V and 0.53 V). Both are beyond the +/-0.35 V output range that the OTAs are sized for at 1.6 V, yet the counts are within one of ideal. From cycle 104 on, every run keeps y1 within 0.38 V and y2 within 0.25 V of vcm, inside the plan's +/-0.40 V and +/-0.33 V at 0.9 of full scale. Within a cycle, y1 goes further for a few nanoseconds while it slews after a DAC step (up to 0.73 V from vcm at -0.9, ss_cold); the table gives the settled values at the end of each cycle.

A 516-cycle run took 3508 to 3786 s of ngspice CPU time, about 7.2 s a cycle, with the machine's other cores busy.

What was run and what was not
-----------------------------

- Every bench at all five crossings: run, every row met.
- DC range: the four runs at +/-0.9 of full scale, at ss_cold and ff_hot, on the schematic, and the two runs at 0 of full scale on the drawn integrators, each counted over 512 cycles. The runs at -0.5 and +0.5 were not run at either corner (four runs, about five CPU-hours). The first attempts at ss_cold +0.9 and ff_hot -0.9 ran out of signoff's limit of 90 minutes, which counts wall time, after they had been held for 40 minutes while the crossings ran; both were run again from the start.
- Not run at the crossings: ``ota_offset`` and the mismatch rows (30 samples each), which the signed-off corners cover.
