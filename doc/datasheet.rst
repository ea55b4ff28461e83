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
the whole CI run of commit e938f06 (``.ci/run`` on a clean clone, verdict SIGNOFF OPEN).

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
     - Port B row address. It passes port B's predecoder before the access
       register, so it needs 0.5 ns of set-up (Operation).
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

Inputs need 0.3 ns of set-up at the pins, and addr_b needs 0.5 ns, since it
passes port B's predecoder (0.19 ns at ss, -40 C) before the access register.
Change every input at the falling edge of clk, as every bench here does, and
launch inputs from registers on the falling edge. The 0.35 ns hold with which
ctrl's flow is signed off assumes an ideal edge at the clk pin and is not
enough: with clk from a clkbuf_4 that also clocked the 16 output registers,
inputs that changed a little over 0.35 ns after the rising edge wrote wrong
words at the slow corner, and inputs straight from registers on the clk net
wrote wrong words at the typical corner. After vdd and ibias are up, hold rst_n
low for 200 ns while the sense bias charges, and release it away from a rising
edge.

Every access starts from one clock buffer in the access register, which holds
port B's predecoded address, ren_b and wen_a and also clocks the timing
generator. A cycle reads first and writes after. The timing generator ends the
auto-zero phase and releases the precharge straight from the registered read
enable, raises the read wordline to vdd 0.2 ns or more behind both, holds the
split while the preamplifier settles, and fires the sense latch after the
wordline has fallen; only then does it drive the write bitlines, and the write
wordline behind them, so the full swing of a write never falls in a read's
sensing window. When both ports name the same row in one cycle, the read
returns the old word, the write still takes place, and collision is raised in
the next cycle.

The diagram shows one read-and-write cycle at ss, 1.62 V, -40 C, from the
access bench on the extracted bitcell and read column (times from the clk
pin's rising edge, at a resolution of 0.2 ns):

.. code-block:: text

   clk     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾________________
   re, we  __‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   pre_b   ____‾‾‾‾‾‾‾‾‾‾‾‾‾‾__________________
   az      ‾‾‾‾________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   rwl     _______‾____________________________
   sae     ____________‾‾‾‾‾‾__________________
   wde     ____________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾__
   wwl     _______________________‾‾‾‾‾‾‾______
   dout_b  ===============X====================
           |    |    |    |    |    |    |    |
   ns      0    1    2    3    4    5    6    7

.. list-table:: Events from the clk pin's rising edge, ss, 1.62 V, access bench on commit dc9ddc9 (extracted bitcell and read column, every other block a schematic)
   :header-rows: 1

   * - Event
     - Plan (ns)
     - -40 C (ns)
     - 85 C (ns)
   * - Access register's outputs (latest)
     - 0.5
     - 0.49
     - 0.48
   * - pre_b rises, az falls
     -
     - 0.77, 0.83
     - 0.79, 0.86
   * - rwl_en rises
     -
     - 1.18
     - 1.23
   * - rwl at 10%, at 50%
     - 1.1 (50%)
     - 1.29, 1.35
     - 1.35, 1.40
   * - rwl falls (50%)
     -
     - 1.61
     - 1.71
   * - sae rises
     - 2.0
     - 2.32
     - 2.34
   * - dout_b at 50%, worst bit (clock_to_data)
     - 2.6, and 2.9 with the blocks still to be drawn
     - 3.08
     - 3.12
   * - sae falls, pre_b falls, az rises
     -
     - 3.49, 3.50, 3.93
     - 3.50, 3.50, 3.92
   * - wde rises
     -
     - 3.95
     - 3.94
   * - wwl pulse
     -
     - 4.56 to 5.99
     - 4.52 to 5.97
   * - wde falls
     -
     - 6.79
     - 6.77

The plan's clock-to-data budget is 0.5 + 0.6 + 0.9 + 0.6 ns with 0.3 ns for
the blocks still to be drawn; the measured terms are 0.49, 0.86, 0.97 and
0.76 ns at -40 C and 0.48, 0.92, 0.94 and 0.78 ns at 85 C. The second term
holds the 0.2 ns that rwl_en must follow the auto-zero's end at ff, which grows
to about 0.35 ns at ss (design notes, "Margins that grow from ff to ss").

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

All figures in this table come from the CI run of commit e938f06, unless the row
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
     - 3.082 ns at -40 C, 3.123 ns at 85 C
     - 0.377 ns
     - ss, 1.62 V
     - extraction
   * - Sense input offset sigma after cancellation, 30 samples
       (offset_sigma)
     - 5 mV
     - 3.06, 2.41, 3.89, 3.43, 2.63 mV
     - 1.11 mV
     - tt, ss, ff, sf, fs
     - schematic sense amplifier with the drawn column's wire loads
   * - Smallest split resolved in every mismatch sample, 30 samples
       (min_split)
     - 50 mV
     - 11.14 mV, worst sample
     - 38.9 mV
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
     - 2.8292 mW
     - -29.2 uW (missed, pending)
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
     - 85.5 deg lowest (tt 92.2, ff 97.1, sf 93.5, fs 89.1)
     - 40.5 deg
     - ss
     - schematic
   * - Model access time against the whole macro (model_agreement)
     - 15%
     - 0.90, 1.68, 1.25, 0.87, 0.88%
     - 13.3%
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
     - 0
     - met
     - tt figures
     - model in Icarus
   * - Worst setup slack of the routed ctrl, 5% derate (logic_setup_slack)
     - 0 ns
     - +0.074 ns
     - 0.074 ns
     - Liberty ss, -40 C, 1.60 V and ff, -40 C, 1.95 V
     - stock OpenROAD flow
   * - Worst hold slack of the routed ctrl, 5% derate (logic_hold_slack)
     - 0 ns
     - +0.141 ns
     - 0.141 ns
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
     - 0
     - met
     - tt, 5 ns period
     - extraction
   * - Stretch: offset sigma (offset_sigma_2mv)
     - 2 mV
     - 3.89 mV worst
     - -1.89 mV (missed)
     - ff
     - schematic sense amplifier

Rows of the project's own
-------------------------

These rows are the project's own. They hold the figures that the design
relies on, from the same run. Where a row runs ss at two temperatures, the ss
figures are given at -40 and 85 C.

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
     - 5.03, 6.01, 4.28, 4.33, 5.71
     - 0.28
     - schematic
   * - Offset loop gain T (loop_gain)
     - at least 3
     - 3.59, 4.08, 3.13, 3.14, 3.89
     - 0.13
     - schematic
   * - Input pair Vds - Vdsat, gates at vdd (input_headroom)
     - at least 50 mV
     - 216, 222, 232, 131, 284 mV
     - 81 mV
     - schematic
   * - Auxiliary gates settle to 1% of a 20 mV step (autozero_settling)
     - at most 1.5 ns
     - 1.15, 1.01, 1.18, 1.31, 0.95 ns
     - 0.19 ns
     - schematic
   * - Wrong or second wordline over all addresses, both ports (decoder_errors)
     - 0
     - 0 at every corner
     - met
     - schematic
   * - First write and read after power-up (powerup_errors)
     - 0 bits
     - 0 (tt only; vbn settles in 44.5 ns)
     - met
     - extraction
   * - Smallest split at sae over every read and column (split_at_sae)
     - at least 100 mV
     - 660, 514, 816, 532, 485 mV
     - 385 mV
     - extraction
   * - Reset during a write (reset_during_write)
     - 0 bits
     - 0 at every corner, reset inside the write wordline pulse
     - met
     - extraction
   * - Gain at sae, mean of 30 samples (gain_at_sae)
     - at least 3
     - 3.92, 5.37, 3.23, 3.51, 4.90
     - 0.23
     - schematic sense amplifier
   * - Mean offset after cancellation, 30 samples (offset_mean)
     - -3 to 3 mV
     - -0.89, -0.60, -1.76, -1.11, -0.42 mV
     - 1.24 mV
     - schematic sense amplifier
   * - azb rising ahead of az falling, every sample (azb_before_az)
     - at least 0 ns
     - 0.065, 0.092, 0.054, 0.079, 0.074 ns, lowest of each corner
     - 0.054 ns
     - schematic
   * - sae falling to wde rising (write_after_sense)
     - at least 0.1 ns
     - 0.463 ns at -40 C, 0.434 ns at 85 C (ss)
     - 0.334 ns
     - extraction
   * - Lead of each gate's inputs on the gate (register_lead, register_lead_slow)
     - at least 0.1 ns
     - 0.126, 0.131 at -40 C and 0.157 at 85 C, 0.120, 0.126, 0.144 ns
     - 0.020 ns
     - extraction
   * - rwl_en after the later of az falling and pre_b rising (wordline_after_autozero, _slow)
     - at least 0.2 ns
     - 0.265, 0.346 and 0.365, 0.215, 0.348, 0.253 ns
     - 0.015 ns
     - extraction
   * - Lowest peak of the read wordline over both reads (wordline_level, _cold, _hot)
     - at least 0.98 of vdd
     - 1.010, 1.036 and 1.016, 1.012, 1.003, 1.010
     - 0.023
     - extraction
   * - wde rising to the write wordline rising (write_data_to_wordline, _slow)
     - at least 0.1 ns
     - 0.409, 0.610 and 0.584, 0.325, 0.494, 0.492 ns
     - 0.225 ns
     - extraction

Power
-----

Power is the current from the macro's vdd source and the ibias source,
averaged over the checkerboard's access cycles, with the bench's buffers and
flops on a supply of their own (checkerboard bench on the extracted cells,
CI run of commit e938f06):

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock
     - Power (mW)
   * - tt, 1.8 V, 27 C
     - 125 MHz
     - 2.8292 (the limit is 2.8)
   * - ss, 1.62 V, -40 C
     - 125 MHz
     - 2.30068
   * - ff, 1.98 V, 85 C
     - 125 MHz
     - 3.52723
   * - sf, 1.62 V, 85 C
     - 125 MHz
     - 2.32572
   * - fs, 1.62 V, -40 C
     - 125 MHz
     - 2.35077
   * - tt, 1.8 V, 27 C
     - 200 MHz
     - 3.77215

The sixteen preamplifiers' static current was 1.27 mW of the typical figure before
the input pair's tail went from 4.6 to 4.4 um, and about 1.24 mW after it by the mirror
ratio. The design notes give the power of each block beside the plan's power
table ("Power after the rebuild") and the three attempts on it.

.. figure:: power_frequency.png

   Checkerboard power against clock frequency at tt, 1.8 V, 27 C, on the extracted cells, before the rebuilt access (about 0.03 mW below today's figure at 125 MHz). No point had a wrong bit. From the sweep of ``make power-plot`` on the circuit of commit d6644b8: 2.040, 2.494, 2.799, 3.099 and 3.701 mW at 62.5, 100, 125, 150 and 200 MHz.

Clock-to-data against temperature
---------------------------------

.. figure:: c2d_temperature.png

   Port B clock-to-data at ss, 1.62 V, on the extracted read column, against temperature, from the sweep of ``make c2d-plot`` on commit 6a3465c: 3.79, 3.72, 3.70, 3.71, 3.69 and 3.69 ns at -40, -15, 10, 35, 60 and 85 C. That sweep predates the rebuilt access; on commit e938f06 clock_to_data is 3.082 ns at -40 C and 3.123 ns at 85 C (CI run), and the sweep was not rerun.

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
the macro's logic pins. It holds the sixteen words, takes port A's registers
and the collision flag from ``rtl/ctrl.sv`` itself, holds port B's enables and
address as access_register does, senses a read before the write of the same
cycle, and changes dout_b at the clock edge plus an access time that it
composes from the blocks:

.. code-block:: text

   t_gate     = t_clk + max(t_gate_delay, t_en)
   t_rwl_rise = max(t_gate + t_wl_en, t_clk + t_reg) + t_row_rise
   t_rwl_fall = t_gate + t_wl_dis + t_row_fall
   split      = I_read (t_rwl_fall - t_rwl_rise) / C_bl, at most vdd
   t_access   = t_rwl_fall + t_hold + t_res + tau ln(split_ref / split) + t_out

Here t_clk is the access register's clock buffer, t_en its clock-to-re and
t_reg its clock-to-predecoded-line, t_gate_delay the timing generator's delayed
clock that opens the read gate, t_wl_en and t_wl_dis the gate to rwl_en's rise
and fall, t_row the row driver from rwl_en to the wordline, t_hold the RC hold
from the wordline's fall to sae, I_read and C_bl the selected cell's read
current and the bitline's capacitance, t_res the latch's resolution after sae
at the reference split, tau its added time for each factor e less split, and
t_out the output latch to the flop's D pin. A read returns x when its split is
below six residual offset sigmas, the sigma being the offset budget's
prediction from the bias and latch decks' mismatch over ten fixed seeds.

The model bench (``python3 -m lbmeas.model_bench``) simulates each block alone
at the corner it runs at, through signoff's header and netlist, with the
macro's loads on its outputs, runs the model in Icarus with those figures, and
compares its access time with the access bench's deck, run on the whole macro
at the same corner. Its figures at each corner (CI run of commit e938f06):

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Clock buffer, t_clk (ns)
     - 0.136
     - 0.200
     - 0.109
     - 0.167
     - 0.164
   * - Register to re, t_en (ns)
     - 0.127
     - 0.178
     - 0.109
     - 0.158
     - 0.149
   * - Register to predecoded lines, t_reg (ns)
     - 0.195
     - 0.294
     - 0.154
     - 0.228
     - 0.248
   * - Delayed clock, t_gate_delay (ns)
     - 0.305
     - 0.402
     - 0.263
     - 0.337
     - 0.364
   * - Gate to rwl_en rising, t_wl_en (ns)
     - 0.442
     - 0.576
     - 0.365
     - 0.552
     - 0.461
   * - Gate to rwl_en falling, t_wl_dis (ns)
     - 0.641
     - 0.830
     - 0.529
     - 0.748
     - 0.695
   * - Row driver rise, t_row_rise (ns)
     - 0.120
     - 0.167
     - 0.096
     - 0.150
     - 0.146
   * - Row driver fall, t_row_fall (ns)
     - 0.134
     - 0.187
     - 0.106
     - 0.156
     - 0.156
   * - Hold to sae, t_hold (ns)
     - 0.525
     - 0.714
     - 0.434
     - 0.613
     - 0.555
   * - Read current, I_read (uA)
     - 110.3
     - 69.4
     - 158.4
     - 91.7
     - 75.0
   * - Bitline, C_bl (fF)
     - 32.6
     - 34.8
     - 31.7
     - 33.6
     - 33.8
   * - Reference split (mV)
     - 711
     - 527
     - 855
     - 551
     - 539
   * - Latch resolution, t_res (ns)
     - 0.176
     - 0.267
     - 0.135
     - 0.216
     - 0.249
   * - Added time per factor e, tau (ns)
     - 0.0000
     - 0.0076
     - 0.0000
     - 0.0083
     - 0.0032
   * - Output, t_out (ns)
     - 0.336
     - 0.535
     - 0.252
     - 0.413
     - 0.422
   * - Residual offset sigma (mV)
     - 3.14
     - 2.36
     - 4.04
     - 3.25
     - 2.65
   * - Model split (mV)
     - 717
     - 546
     - 869
     - 549
     - 541
   * - Model access time (ns)
     - 2.252
     - 3.134
     - 1.829
     - 2.649
     - 2.604
   * - Access bench clock-to-data (ns)
     - 2.232
     - 3.082
     - 1.806
     - 2.626
     - 2.581
   * - Error (%)
     - 0.90
     - 1.68
     - 1.25
     - 0.87
     - 0.88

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
It made 9,884 checks with 0 failures (CI run of commit e938f06). With the planted fault
that raises collision whatever the enables, it counted 364
failures, so the fault is caught (same run).

The reset test (``tb/reset_tb.sv``) starts every register and input at x,
holds rst_n low for three cycles, and counts the output bits still x or z one
cycle after release: 0 of 17.

ctrl goes through the PDK's stock OpenROAD flow for sky130hd at 125 MHz by
``flow/ctrl.sh``, on one core with a fixed seed, with the slow (ss, -40 C,
1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5% derate on cells
and nets. The constraints give the inputs 0.3 ns of set-up and 0.35 ns of hold
as input delays from an ideal edge at the clk pin, which are not the pins'
timing, and hold a_q and d_q to the access bench's 2.68 ns from the clk pin to
the first write gate at ss, less 0.6 ns, and collision to the user's next edge.
The routed block has a worst setup slack of +0.074 ns, a worst hold slack
of +0.141 ns, and no routing violation (CI run of commit e938f06). It contains 26
registers and the collision compare. Its SPICE from the kit's cell netlists
runs about 40% ahead of its Liberty, so the flow, not the transistor benches,
signs off its timing.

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
     - 5.00 x 79.10
     - 395.48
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

- Power at tt misses the specification's 2.8 mW (2.8292 mW). It stands in
  ``signoff/pending`` with its best figure and the three attempts of the
  design notes ("Power after the rebuild").
- The split at sae is 514 to 549 mV at ss and fs, not the 250 to 300 mV the
  plan asks for: the read wordline's pulse is the shortest that still reaches
  vdd at sf (design notes, "Wordline enable at sf").
- Only the bitcell and the read column are drawn. access_register, the
  predecoders, the row drivers, the write drivers, the timing generator, the
  sense bias and ctrl are simulated as schematics with estimated wire loads,
  and there is no layout or LVS of the whole macro.
- ctrl is simulated from the kit's cell netlists, which carry no junction
  areas and run about 40% ahead of its Liberty; its timing is signed off by
  the stock flow against budgets from the access bench, not by the macro
  benches (design notes, "ctrl against its Liberty").
- Transient runs carry no device noise. The noise sampled on the auxiliary
  gates is an estimate from kT/C in the offset budget, not a simulation.
- Mismatch is drawn in the offset and split benches and in the model bench's
  offset terms, not in the whole-macro runs, which use the nominal sample.
- The crossings are run outside CI, and sf, 85 C, high resistance misses the
  preamplifier's own limits (above).
- Power-up is run at the typical corner only, and the read noise margin at the
  fast corner, 1.62 V and 85 C only, as the rows state.
- The model's rule that a read with less than six residual sigmas of split
  returns x is a design rule. No macro run reaches it, because the smallest
  split at sae is far above it at every corner.
- The logic bench runs the model with the typical corner's figures only. The
  other corners' figures are exercised by the model bench's access run.
- No Liberty view of the macro is made; the rows judge the transistor-level
  benches and the model.
