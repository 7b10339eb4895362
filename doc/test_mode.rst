Test mode
=========

The test-mode controller ``flands_test_ctrl`` (``rtl/flands_test_ctrl.sv``) screens a die in 3,162 clock
cycles. When you raise ``test``, it holds both integrators in reset at mid-rail, then applies mid-rail,
+0.25 and -0.25 of full scale in turn through the modulator's own test inputs. For each input it discards
16 cycles and counts the ones of ``dout`` over the next 1,024. It then shifts the three 11-bit counts and a
pass bit out on ``sdo`` and raises ``done``. The die passes when each count lies within its window.

The controller is clocked by ``clk``, samples ``dout`` on the rising edge of ``clk`` and changes ``rst`` and
``tsel`` on the rising edge, so that the modulator registers them on the following falling edge. Every
output is a register, and every register is cleared by ``reset_n``.

Ports
-----

========== ========= ==============================================================================
Port       Direction Description
========== ========= ==============================================================================
clk        in        the modulator's clock, 1.024 MHz
reset_n    in        asynchronous reset, active low
test       in        starts the screen on the first rising edge of ``clk`` at which it is high
dout       in        the modulator's bit, sampled on the rising edge of ``clk``
rst        out       integrator reset, high for the first 8 cycles of the screen
tsel1      out       input select, high bit (00 ``vin``, 01 mid-rail, 10 +0.25, 11 -0.25 of full scale)
tsel0      out       input select, low bit
sdo        out       serial frame, MSB first, one bit a clock
sdo_valid  out       high for the 34 clocks of the frame
done       out       high from the end of the frame until ``test`` falls
pass       out       the pass bit, valid while ``done`` is high, else 0
========== ========= ==============================================================================

Outside test mode ``rst`` is 0, ``tsel`` is 00 (normal conversion of ``vin``) and ``sdo``, ``sdo_valid``,
``done`` and ``pass`` are 0. The controller takes ``test`` without a synchroniser, so you must change
``test`` away from the rising edge of ``clk`` (the tester's own clock edge or the falling edge).

In ``flands_digital`` the decimator shares ``test`` with the controller. While ``test`` is high the decimator
is held clear and ``drdy`` stays low, so no word of a screen reaches the microcontroller. When ``test``
falls the decimator starts again, and its first flagged word comes 4R clocks later.

Sequence and windows
--------------------

Cycle 0 is the clock period that follows the first rising edge of ``clk`` at which ``test`` is high. The bit
of cycle *c* is the one that the modulator decides at the rising edge which starts cycle *c*. The controller
samples it at the next rising edge.

=============== ======= ============ ================= ================ ============ =============
Step            tsel    Cycles       Discarded cycles  Counted cycles   Centre       Window
=============== ======= ============ ================= ================ ============ =============
reset           01      0 to 7       all               none
mid-rail        01      8 to 1047    8 to 23           24 to 1047       512          496 to 528
+0.25 of FS     10      1048 to 2087 1048 to 1063      1064 to 2087     640          624 to 656
-0.25 of FS     11      2088 to 3127 2088 to 2103      2104 to 3127     384          368 to 400
frame           00      3128 to 3161
done            00      from 3162
=============== ======= ============ ================= ================ ============ =============

``rst`` is 1 only in the reset step. The windows are inclusive, and the centres and the half-width of 16
counts are parameters of the module (``CENTRE_MID``, ``CENTRE_PLUS``, ``CENTRE_MINUS``, ``WINDOW``). A
count 16 away from its centre is about 15.6 mV of input-referred offset. The latency from ``tsel`` to
``dout`` is about 4 cycles, well inside the 16 discarded cycles. During the frame and after ``done`` the
modulator converts ``vin`` again.

Keep ``test`` high until you have read ``done`` and ``pass``; they hold until ``test`` falls. If ``test``
falls before ``done``, the controller returns to idle at the next rising edge of ``clk``, and the next
rising edge of ``test`` starts the whole screen again from the reset step.

Serial frame
------------

``sdo`` and ``sdo_valid`` change on the rising edge of ``clk``. Sample ``sdo`` on the falling edge of each
cycle in which ``sdo_valid`` is high, or on the rising edge that ends it.

============ ============= ======================================
Bit position Cycle         Content
============ ============= ======================================
1 to 11      3128 to 3138  mid-rail count, bit 10 first, bit 0 last
12 to 22     3139 to 3149  +0.25 count, bit 10 first, bit 0 last
23 to 33     3150 to 3160  -0.25 count, bit 10 first, bit 0 last
34           3161          pass bit (1 when all three counts lie in their windows)
============ ============= ======================================

Timing
------

Cycle numbers are those of the table above, not to scale, for a die that passes::

   cycle        0       8            1048         2088         3128    3162
                |       |            |            |            |       |
   test      __/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\____
   rst       ___/~~~~~~~\_________________________________________________________
   tsel      00 | 01                 | 10         | 11         | 00
   counting             |16|~~~1024~~|16|~~~1024~~|16|~~~1024~~|
   sdo_valid __________________________________________________/~~~~~~~\__________
   done      __________________________________________________________/~~~~~~\___
   pass      __________________________________________________________/~~~~~~\___

Results
-------

The logic bench (``python3 benches/logic.py OUT``, or the bench ``logic`` of the project's sign-off
configuration) runs the controller around the real-number model in Icarus Verilog 13: a good die (the
ideal model), a die with 25 mV of offset at the first integrator (``benches/logic/offset_die.txt``), a
screen interrupted by ``test`` falling for 3 cycles in the middle of the +0.25 window, and a reset test that
counts unknown outputs on every clock edge. It prints ``failures`` and ``unknown_outputs``.

The run ``python3 benches/logic.py build/logic`` (2026-12-25, model) gave these figures, with
``failures = 0`` and ``unknown_outputs = 0``:

============================== ========== ========== ========== ==========
Figure                         Good die   Offset die Retest     Expected
============================== ========== ========== ========== ==========
mid-rail count                 512        538        512        496 to 528
+0.25 count                    640        666        640        624 to 656
-0.25 count                    385        410        384        368 to 400
pass                           1          0          1          by window
cycles from ``test`` to done   3,162      3,162      3,162      3,162
clocks with ``sdo_valid`` high 34         34         34         34
============================== ========== ========== ========== ==========

Each shifted count equalled the bench's own count of ``dout`` over the same cycles. The offset die's
25 mV moves every count by 26, so its mid-rail and +0.25 counts leave their windows and it fails.

The same bench runs the decimator's cases on ``flands_digital``. One of them raises ``test`` in the middle
of a conversion at R = 128 with the model as the modulator and the controller driving it. It fails on any
``drdy`` while ``test`` is high or within three words after it falls, and compares the words after those
bit-exact with the reference of the bits that the decimator took. It gave 0 failures
(``python3 benches/logic.py build/logic_a/final``, 2026-12-25, RTL and model in Icarus).
