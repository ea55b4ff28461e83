ladport-linebuffer datasheet
============================

ladport-linebuffer is a 16-word by 16-bit two-port SRAM line buffer for the
readout path of a CMOS image sensor, in SKY130 at 1.8 V. Port A writes one
row while port B reads another row, both launched by the same rising clock
edge at 125 MHz. Each row holds one word, so there is no column multiplexer.
Every column senses its read bitline pair with a resistively loaded
preamplifier and a latch, and an auxiliary pair cancels the preamplifier's
offset: between reads a feedback loop stores the offset on the auxiliary
pair's gates, and the switches open before the read wordline rises.

Every figure below names the run that made it and whether it comes from the
model, the schematic or the extraction. "Extraction" means the bench held the
drawn bitcell and read column as extracted by Magic (capacitance only) in all
their instances, with the other blocks as hand-written schematics with
estimated wire loads. Unless a table says otherwise, the figures come from
the whole CI run of commit eb471b3 (``.ci/run`` on a clean clone, verdict SIGNOFF OPEN).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 8 70

   * - Pin
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - Clock. Every access starts on its rising edge, and the falling edge
       does nothing.
   * - rst_n
     - input
     - 1
     - Asynchronous reset, active low. Clears every register and output latch
       (dout_b reads 0) and forces both wordline enables low.
   * - wen_a
     - input
     - 1
     - Port A write enable
   * - addr_a
     - input
     - 4
     - Port A row address
   * - din_a
     - input
     - 16
     - Port A write data
   * - ren_b
     - input
     - 1
     - Port B read enable
   * - addr_b
     - input
     - 4
     - Port B row address
   * - dout_b
     - output
     - 16
     - Port B read data. It changes only after a read has been sensed, and
       holds until the next read.
   * - collision
     - output
     - 1
     - High in the cycle after an edge that sampled both enables high with
       equal addresses. It is computed from the registered enables and
       addresses, so sample it at the next rising edge.
   * - ibias
     - input
     - 1
     - Sense bias current, 10 uA sunk by the macro from a source on vdd
   * - vdd, vss
     - supply
     -
     - 1.62 to 1.98 V

Operation
---------

Drive the inputs from registers on the same clock. Inputs need 0.3 ns of
set-up and 0.35 ns of hold at the pins at the slow corner; every bench here
changes them at the falling edge. After vdd and ibias are up, hold rst_n low
for 200 ns while the sense bias charges, and release it away from a rising
edge.

A cycle reads first and writes after. The timing generator ends the auto-zero
phase, releases the precharge, pulses the read wordline, and fires the sense
latch after the wordline has fallen; only then does it drive the write
bitlines and the write wordline, so the full swing of a write never falls in
a read's sensing window. When both ports name the same row in one cycle, the
read returns the old word, the write still takes place, and collision is
raised in the next cycle.

The diagram shows one cycle at ss, 1.62 V, -40 C, from the access bench on the
extracted column (times from the clk pin's rising edge):

.. code-block:: text

   clk     /‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________
   re, we  ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   pre_b   ______/‾‾‾‾‾‾‾‾‾‾‾‾\________________
   az      ‾‾‾‾‾‾‾\_____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   rwl     __________/‾\_______________________
   sae     _______________/‾‾‾\________________
   wde     _____________________/‾‾‾‾‾‾‾‾\_____
   wwl     _____________________/‾‾‾‾‾‾‾‾\_____
   dout_b  ===================X================
           |    |    |    |    |    |    |    |
   ns      0    1    2    3    4    5    6    7

.. list-table:: Events from the clk pin's rising edge, ss, 1.62 V, access bench on the extracted column
   :header-rows: 1

   * - Event
     - -40 C (ns)
     - 85 C (ns)
   * - Registered enables (re)
     - 0.74
     - 0.70
   * - pre_b rises, az falls
     - 1.30, 1.37
     - 1.24, 1.32
   * - rwl at 10%, at 50%
     - 1.85, 2.00
     - 1.71, 1.85
   * - rwl falls
     - 2.50
     - 2.45
   * - sae rises
     - 3.10
     - 2.96
   * - dout_b at 50%, worst bit
     - 3.79
     - 3.69
   * - pre_b falls, sae falls, az rises
     - 3.82, 3.84, 4.17
     - 3.84, 3.86, 4.18
   * - wde rises
     - 4.24
     - 4.25
   * - wwl pulse
     - 4.18 to 5.90
     - 4.13 to 6.19
   * - wde falls
     - 6.08
     - 6.35

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 125 MHz (8 ns), and 200 MHz at the typical corner
   * - Sense bias ibias
     - 10 uA
   * - Process corners run
     - tt (1.8 V, 27 C), ss (1.62 V, -40 C, high R and C), ff (1.98 V,
       85 C, low R and C), sf (1.62 V, 85 C), fs (1.62 V, -40 C)

The kit's sf section lowers the NMOS threshold and raises the PMOS threshold,
so sf is run hot (read disturb) and fs cold (writability).

Specification rows
------------------

All figures in this table come from the CI run of commit eb471b3, unless the row
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 16 10 20 10 16 12

   * - Row
     - Limit
     - Figure
     - Margin
     - Where
     - Source
   * - Checkerboard and inverse, write and read on different rows at 125 MHz
       (rows function_typical, checkerboard)
     - 0 errors
     - 0 errors
     - met
     - tt, ss, ff, sf, fs
     - extraction
   * - Port B clock-to-data (clock_to_data)
     - 3.5 ns
     - 3.79 ns at -40 C, 3.69 ns at 85 C
     - -0.29 ns (missed)
     - ss, 1.62 V
     - extraction
   * - Sense input offset sigma after cancellation, 30 samples
       (offset_sigma)
     - 5 mV
     - 2.94, 2.12, 3.51, 3.40, 2.30 mV
     - 1.49 mV
     - tt, ss, ff, sf, fs
     - schematic sense amplifier with the drawn column's wire loads
   * - Smallest split resolved in every mismatch sample, 30 samples
       (min_split)
     - 50 mV
     - 6.83 mV, worst sample
     - 43.2 mV
     - tt
     - extraction
   * - Read static noise margin, port B wordline high (read_snm)
     - 120 mV
     - 348.5 mV
     - 228.5 mV
     - ff, 1.62 V, 85 C
     - extraction
   * - Power at 125 MHz with checkerboard data (power)
     - 2.8 mW
     - 2.7992 mW
     - 0.8 uW
     - tt, 27 C
     - extraction
   * - Floating nodes while idle (idle_floating)
     - 0 nodes
     - 0 nodes
     - met
     - tt, ss, ff, sf, fs
     - extraction
   * - Phase margin of the offset-storing loop (loop_phase_margin)
     - 45 deg
     - 85.7 deg lowest (tt 92.3, ff 97.2, sf 93.9, fs 89.1)
     - 40.7 deg
     - ss
     - schematic
   * - Model access time against the whole macro (model_agreement)
     - 15%
     - 1.34, 1.32, 1.64, 2.10, 0.57%
     - 12.9%
     - tt, ss, ff, sf, fs
     - model against extraction
   * - Logic bench failures (logic_bench)
     - 0
     - 0 of 9,884 checks
     - met
     - tt figures
     - model in Icarus
   * - Output bits unknown after reset (logic_reset)
     - 0 bits
     - 0 of 17
     - met
     - tt figures
     - model in Icarus
   * - Worst setup slack of the routed ctrl, 5% derate (logic_setup_slack)
     - 0 ns
     - +0.0016 ns
     - 0.0016 ns
     - Liberty ss, -40 C, 1.60 V and ff, -40 C, 1.95 V
     - stock OpenROAD flow
   * - Worst hold slack of the routed ctrl, 5% derate (logic_hold_slack)
     - 0 ns
     - +0.108 ns
     - 0.108 ns
     - same
     - stock OpenROAD flow
   * - Routing violations of ctrl (logic_route_violations)
     - 0
     - 0
     - met
     - 
     - stock OpenROAD flow
   * - Stretch: checkerboard at 200 MHz (checkerboard_200mhz)
     - 0 errors
     - 0 errors
     - met
     - tt, 5 ns period
     - extraction
   * - Stretch: offset sigma (offset_sigma_2mv)
     - 2 mV
     - 3.51 mV worst
     - -1.51 mV (missed)
     - ff
     - schematic sense amplifier

Rows of the project's own
-------------------------

These rows are the project's own. They hold the figures that the design
relies on, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 12 12

   * - Row
     - Limit
     - Figure (tt, ss, ff, sf, fs)
     - Margin
     - Source
   * - Preamplifier gain A1 (preamp_gain)
     - at least 4
     - 5.18, 6.19, 4.42, 4.41, 5.92
     - 0.41
     - schematic
   * - Offset loop gain T (loop_gain)
     - at least 3
     - 3.55, 4.00, 3.10, 3.07, 3.84
     - 0.07
     - schematic
   * - Input pair Vds - Vdsat, gates at vdd (input_headroom)
     - at least 50 mV
     - 199, 205, 218, 116, 267 mV
     - 66 mV
     - schematic
   * - Auxiliary gates settle to 1% of a 20 mV step (autozero_settling)
     - at most 1.5 ns
     - 1.15, 1.04, 1.18, 1.32, 0.94 ns
     - 0.18 ns
     - schematic
   * - Decoder: wrong or second wordline over 16 addresses (decoder_errors)
     - 0
     - 0 at every corner
     - met
     - schematic
   * - First write and read after power-up (powerup_errors)
     - 0 bits
     - 0 (tt only)
     - met
     - extraction
   * - Smallest split at sae over every read and column (split_at_sae)
     - at least 100 mV
     - 945, 593, 1231, 882, 663 mV
     - 493 mV
     - extraction
   * - Reset during a write (reset_during_write)
     - 0 bits
     - 0 at every corner
     - met
     - extraction
   * - Gain at sae, mean of 30 samples (gain_at_sae)
     - at least 3
     - 3.95, 5.26, 3.18, 3.33, 5.05
     - 0.18
     - schematic sense amplifier
   * - Mean offset after cancellation, 30 samples (offset_mean)
     - -3 to 3 mV
     - -1.20, -0.48, -1.69, -1.20, -0.54 mV
     - 1.31 mV
     - schematic sense amplifier
   * - azb rising ahead of az falling, every sample (azb_before_az)
     - at least 0 ns
     - 0.091, 0.130, 0.077, 0.108, 0.106 ns, lowest of each corner
     - 0.077 ns
     - schematic
   * - sae falling to wde rising (write_after_sense)
     - at least 0.1 ns
     - 0.40 ns at -40 C, 0.39 ns at 85 C (ss)
     - 0.29 ns
     - extraction

Power
-----

Power is the current from the macro's vdd source and the ibias source,
averaged over the checkerboard's access cycles, with the bench's buffers and
flops on a supply of their own (checkerboard bench on the extracted cells,
CI run of commit eb471b3):

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock
     - Power (mW)
   * - tt, 1.8 V, 27 C
     - 125 MHz
     - 2.7992
   * - ss, 1.62 V, -40 C
     - 125 MHz
     - 2.2352
   * - ff, 1.98 V, 85 C
     - 125 MHz
     - 3.4989
   * - sf, 1.62 V, 85 C
     - 125 MHz
     - 2.27599
   * - fs, 1.62 V, -40 C
     - 125 MHz
     - 2.31323
   * - tt, 1.8 V, 27 C
     - 200 MHz
     - 3.7012

The sixteen preamplifiers' static current is about 1.27 mW of the typical
figure, so power falls only to 2.04 mW at 62.5 MHz. The design notes give the
measured power budget by block.

.. figure:: power_frequency.png

   Checkerboard power against clock frequency at tt, 1.8 V, 27 C, on the extracted cells. No point had a wrong bit. From the sweep of ``make power-plot`` on the circuit of commit d6644b8: 2.040, 2.494, 2.799, 3.099 and 3.701 mW at 62.5, 100, 125, 150 and 200 MHz.

Clock-to-data against temperature
---------------------------------

.. figure:: c2d_temperature.png

   Port B clock-to-data at ss, 1.62 V, on the extracted read column, against temperature, from the sweep of ``make c2d-plot`` on commit 6a3465c: 3.79, 3.72, 3.70, 3.71, 3.69 and 3.69 ns at -40, -15, 10, 35, 60 and 85 C. The specification's 3.5 ns is missed at every temperature.

Offset before and after cancellation
------------------------------------

.. figure:: offset_before_after.png

   The decision flips at 4.77 mV of split without auto-zero and at 0.79 mV
   with it, for one mismatch sample (tt, seed 1) of the offset bench on the
   schematic sense amplifier with the extracted column's wire loads (``make
   offset-plot`` on the commit after a9a020f).

Residual offset budget
----------------------

The residual offset is predicted from the preamplifier's offset left by the
loop, the latch offset over the gain at sae, and the switches'
charge-injection mismatch, each measured at its corner, and set beside the
offset bench's sigma over 30 mismatch samples.

.. list-table:: Predicted and measured sigma after cancellation
   :header-rows: 1

   * - Corner
     - Predicted (mV)
     - Measured, 30 samples (mV)
   * - tt
     - 3.10
     - 2.85
   * - ss
     - 2.28
     - 2.22
   * - ff
     - 4.01
     - 3.49
   * - sf
     - 3.49
     - 3.38
   * - fs
     - 2.42
     - 2.29

Both columns come from one sweep, ``make budget-plot``, on the sense amplifier
of this release with the offset search's earlier 1 mV bracket. The prediction
takes A1, T and the injection from the bias bench, the latch offset from the
latch bench and the gain at sae from the offset bench, each over the same 30
seeds, and is 2 to 15% above the measured sigma. The CI run's sigma with the
3 mV bracket is 2.94, 2.12, 3.51, 3.40 and 2.30 mV.

.. figure:: offset_budget.png

   Offset sigma after cancellation over 30 mismatch samples (schematic sense amplifier) beside the residual-offset budget's prediction at each corner, from the sweep of ``make budget-plot``.

Real-number model
-----------------

The real-number model (``model/linebuffer.sv``) is a SystemVerilog module with
the macro's logic pins. It holds the sixteen words, takes its registers and
collision flag from ``rtl/ctrl.sv`` itself, senses a read before the write of
the same cycle, and changes dout_b at the clock edge plus an access time that
it composes from the blocks:

.. code-block:: text

   t_rwl_rise = max(t_clk + t_en, t_clk_addr + t_reg) + t_dec_rise
   t_rwl_fall = t_clk + t_dis + t_dec_fall
   split      = I_read (t_rwl_fall - t_rwl_rise) / C_bl, at most vdd
   t_access   = t_clk + t_sae + t_res + tau ln(split_ref / split) + t_out

Here t_clk and t_clk_addr are the clock buffers of the control and address
registers, t_reg the address registers' clock-to-output, t_en, t_dis and
t_sae the timing generator's delays from clk_ctrl to the read wordline enable's
rise and fall and to sae, t_dec the decoder and wordline driver, I_read and
C_bl the selected cell's mean read current and the bitline's capacitance,
t_res the latch's resolution after sae at the reference split, tau its added
time for each factor e less split, and t_out the output latch to the flop's
D pin. A read returns x when its split is below six residual offset sigmas,
the sigma being the offset budget's prediction (above) from the bias and latch
decks' mismatch over ten fixed seeds.

The model bench (``python3 -m lbmeas.model_bench``) simulates each block alone
at the corner it runs at, through signoff's header and netlist, with the
macro's loads on its outputs: the clock buffers and ctrl (loaded by the timing
generator and both decoders), the timing generator (loaded by both decoders
and the sixteen columns' gates), the decoder (driving the row's 16 extracted
cells), and the extracted read column with 16 extracted cells on its bitlines
and its control lines from bench buffers placed at the timing generator's
times. It then runs the model in Icarus with those figures, and compares its
access time with the access bench's deck, run on the whole macro at the same
corner. Its figures at each corner (CI run of commit eb471b3):

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Clock buffer, t_clk (ns)
     - 0.156
     - 0.243
     - 0.130
     - 0.187
     - 0.185
   * - Address registers, t_reg (ns)
     - 0.279
     - 0.453
     - 0.228
     - 0.342
     - 0.322
   * - Wordline enable, t_en (ns)
     - 0.877
     - 1.339
     - 0.683
     - 1.059
     - 1.062
   * - Wordline disable, t_dis (ns)
     - 1.238
     - 1.820
     - 0.978
     - 1.458
     - 1.509
   * - Decoder rise, t_dec_rise (ns)
     - 0.191
     - 0.306
     - 0.151
     - 0.240
     - 0.231
   * - Decoder fall, t_dec_fall (ns)
     - 0.203
     - 0.300
     - 0.156
     - 0.239
     - 0.245
   * - sae, t_sae (ns)
     - 1.843
     - 2.707
     - 1.482
     - 2.101
     - 2.264
   * - Read current, I_read (uA)
     - 80.6
     - 36.6
     - 124.8
     - 66.6
     - 51.3
   * - Bitline, C_bl (fF)
     - 31.5
     - 34.6
     - 30.9
     - 32.2
     - 32.8
   * - Reference split (mV)
     - 919.9
     - 465.1
     - 1184.9
     - 782.5
     - 704.9
   * - Resolution, t_res (ns)
     - 0.176
     - 0.263
     - 0.136
     - 0.219
     - 0.244
   * - tau (ns)
     - 0.000
     - 0.018
     - 0.000
     - 0.002
     - 0.000
   * - Output, t_out (ns)
     - 0.333
     - 0.526
     - 0.251
     - 0.413
     - 0.414
   * - Residual sigma, predicted (mV)
     - 3.14
     - 2.34
     - 3.99
     - 3.39
     - 2.53
   * - Model: rwl at 50% (ns)
     - 1.224
     - 1.888
     - 0.963
     - 1.487
     - 1.478
   * - Macro: rwl at 50% (ns)
     - 1.267
     - 2.003
     - 0.979
     - 1.569
     - 1.597
   * - Model: sae (ns)
     - 1.999
     - 2.950
     - 1.611
     - 2.288
     - 2.449
   * - Macro: sae at 50% (ns)
     - 2.029
     - 3.095
     - 1.640
     - 2.356
     - 2.555
   * - Model: split at sae (mV)
     - 953.7
     - 502.7
     - 1211.8
     - 820.8
     - 721.0
   * - Model: access time (ns)
     - 2.507
     - 3.738
     - 1.999
     - 2.919
     - 3.108
   * - Macro: clock-to-data (ns)
     - 2.541
     - 3.788
     - 2.032
     - 2.981
     - 3.126
   * - Error (%)
     - -1.34
     - -1.32
     - -1.64
     - -2.10
     - -0.57

The model's wordline and sae come 0.02 to 0.15 ns earlier than the macro's,
most at ss and fs. Its time from sae to dout_b matches the macro's within
0.006 ns at tt, ff and sf, and is 0.09 to 0.10 ns longer at ss and fs, so
there the two differences partly cancel. The causes of the two differences
were not isolated. Above about 100 mV of split the latch's resolution hardly
depends on the split: with a quarter of the split it decided 0.026 ns later at
ss and within 0.003 ns of the full read elsewhere. A fit below zero (tt, ff,
fs) is taken as 0.

Logic
-----

The logic bench (``bash tb/run.sh``) measures the typical corner's figures with
the model bench's block decks, then runs ``tb/linebuffer_tb.sv`` in Icarus
against the model. The testbench keeps its own reference memory and expected
collision flag, and checks dout_b before each rising edge after a read and in
every cycle without one. It runs March C- on a solid background and on its
inverse (each element reads a row in one cycle and writes it in the next), the
checkerboard and its inverse with every row read while another is written,
4,000 random two-port cycles from the fixed seed 7919, and the illegal
cycles: equal addresses with both enables high (collision raised, old word
read, write done), equal addresses with one enable low (no collision), and a
reset asserted at each 0.5 ns step through a write cycle (dout_b reads 0, the
other rows keep their words, the written row holds the old or the new word).
It made 9,884 checks with 0 failures (CI run of commit eb471b3). With the planted fault
that raises collision whatever the enables, it counted 364
failures, so the fault is caught.

The reset test (``tb/reset_tb.sv``) starts every register and input at x,
holds rst_n low for three cycles, and counts the output bits still x or z one
cycle after release: 0 of 17.

ctrl goes through the PDK's stock OpenROAD flow for sky130hd at 125 MHz by
``flow/ctrl.sh``, on one core with a fixed seed, with the slow
(ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5%
derate on cells and nets. The constraints hold the inputs to the pins' 0.3 ns
of set-up and 0.35 ns of hold, the outputs to the first half of the cycle and
collision to 7 ns. The routed block has a worst setup slack of +0.0016 ns (an
input into its register at the slow corner), a worst hold slack of
+0.108 ns, and no routing violation (CI run of commit eb471b3). It contains
26 registers and the collision compare.

Drawn cells
-----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Checks
   * - bitcell
     - 5.00 x 2.74
     - 13.70
     - DRC, LVS, extraction and read current pass
   * - read_column
     - 5.00 x 79.30
     - 396.48
     - DRC, LVS, extraction and column decision pass; the swapped-drain
       fault is caught by LVS

Sixteen bitcells stack on each read column at the same 5.00 um pitch, so
the drawn core of one column (16 cells and the read column) is 5.00 x
123.14 um. The decoders, write drivers, timing generator, bias and ctrl are
not drawn.

.. figure:: bitcell_layout.png

   The bitcell, drawn from the built GDS by ``make layout-plots``.

.. figure:: read_column_layout.png

   The read column (precharge, equalizer and sense amplifier), drawn from
   the built GDS by ``make layout-plots``.

Corner crossings
----------------

``make crossings`` runs the bias, loop and offset benches on the nominal
sample at the crossings that the specification's ranges allow, outside CI
(schematic sense amplifier, run on commit 40d083e, whose sense amplifier is
the one in this release):

.. list-table::
   :header-rows: 1

   * - Crossing
     - A1
     - T
     - Headroom (mV)
     - Phase margin (deg)
     - Settling (ns)
     - Gain at sae
     - Offset (mV)
   * - ss, 85 C, high resistance
     - 4.64
     - 3.11
     - 85
     - 93.6
     - 1.45
     - 3.71
     - 0.00
   * - sf, 85 C, high resistance
     - 3.94
     - 2.75
     - 42
     - 97.4
     - 1.57
     - 2.77
     - -0.86
   * - ff, -40 C, 1.98 V
     - 5.40
     - 3.65
     - 331
     - 93.5
     - 0.94
     - 3.98
     - -0.96
   * - tt, 1.62 V
     - 5.09
     - 3.44
     - 189
     - 91.4
     - 1.12
     - 4.31
     - -0.46
   * - tt, 1.98 V
     - 5.27
     - 3.63
     - 212
     - 93.1
     - 1.18
     - 3.74
     - -0.89

At sf, 85 C with high resistance the preamplifier misses the project's own
limits on A1 (4), T (3), headroom (50 mV), settling (1.5 ns) and gain at sae
(3). The tails mirror a fixed current while the loads follow the resistor
corner, so a bias whose current tracks the resistor would be needed there; it
is not built. Every other crossing meets every limit.

What is not checked
-------------------

The following are not checked, or are checked only in part:

- Port B clock-to-data misses the specification's 3.5 ns at ss, 1.62 V, on
  the extracted column. It stands in ``signoff/pending`` with its best
  figure after three recorded attempts (design notes).
- The planted weak wordline driver cannot be counted as caught by
  clock_to_data while that row fails without it. It is listed as pending,
  with the figures it moves.
- Only the bitcell and the read column are drawn. The decoders, write
  drivers, timing generator, sense bias and ctrl are simulated as schematics
  with estimated wire loads, and there is no layout or LVS of the whole
  macro.
- The macro's netlist uses the synthesized ctrl clocked from one clkbuf_4 for
  each register group. The routed ctrl from the stock flow has a two-level
  clock tree, and its outputs' lead on the timing generator's gate is not
  judged (design notes, "Outputs of the routed ctrl").
- Transient runs carry no device noise. The noise sampled on the auxiliary
  gates is an estimate from kT/C in the offset budget, not a simulation.
- Mismatch is drawn in the offset and split benches and in the model bench's
  offset terms, not in the whole-macro runs, which use the nominal sample.
- The crossings are run outside CI, and sf, 85 C, high resistance misses the
  preamplifier's own limits (above).
- Power-up is run at the typical corner only, and the read noise margin at the
  fast corner, 1.62 V and 85 C only, as the rows state.
- At ss the write wordline rises 0.05 to 0.10 ns before wde. The write
  bitlines are then both at vdd, and the checkerboard writes correctly at
  every corner.
- The model's rule that a read with less than six residual sigmas of split
  returns x is a design rule. No macro run reaches it, because the smallest
  split at sae is far above it at every corner.
- The logic bench runs the model with the typical corner's figures only. The
  other corners' figures are exercised by the model bench's access run.
- No Liberty view of the macro is made; the rows judge the transistor-level
  benches and the model.
