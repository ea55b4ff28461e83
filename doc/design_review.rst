Design review
=============

The plan of the macro was reviewed before design work began, by reviewers who
had no part in it. Each row gives the failing case that was shown, its severity,
the fix taken into the plan, and the test or run that covers it. Where a row
names a row or bench without a run, it is covered by that row in the whole CI
run of commit eb471b3, whose figures the datasheet gives.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 0.2 fC kick moves a net of 10 fF or more by under 20 mV, so an idle
       bitline, wordline, auxiliary gate or vbn could float unseen.
     - serious
     - Each probed net is held by +10 nA for 25 ns and -10 nA for 25 ns, and
       counts as floating above 50 mV peak to peak.
     - ``checkerboard.floating_nodes`` at every corner (row idle_floating).
       The count itself is covered by a pytest known-answer case on its
       measurement: a probe table with one drifting net counts 1, and one
       with none counts 0.
   * - 2
     - At ss and fs, 1.62 V, an NMOS or plain PMOS auto-zero switch is nearly off
       at the preamplifier output level, so the stored offset follows the last
       read.
     - serious
     - pfet_01v8_lvt switches driven by azb, each with a half-size dummy.
     - ``loop.settling_ns`` at every corner (row autozero_settling); the offset
       bench starts each search step with the auxiliary gates away from their
       settled value after a full-swing read.
   * - 3
     - A1 of 6 with T of 4 needs more drop on the loads than the input pair can
       take with its gates at vdd at 85 C and high resistance.
     - serious
     - Targets of A1 of 4 and T of 3 at the lowest-gain corner, 50 mV of input
       headroom at ss and sf, 85 C, and an offset budget rebuilt around them.
     - The bias bench at every corner (rows preamp_gain, loop_gain,
       input_headroom) and at the crossings.
   * - 4
     - Breaking the loop at one auxiliary gate gives a return ratio that never
       reaches 0 dB.
     - serious
     - Both gate paths are broken with a large inductor and capacitor, driven
       antisymmetrically, and T is taken from the differences.
     - The loop bench at every corner (row loop_phase_margin) and the
       known-answer test of ``lbmeas.loop`` on a linear two-transconductor
       model. The planted fault that takes one switch to the opposite gate
       gives a loop of the wrong sign about 40 dB below unity, which the bench
       prints as a phase margin of about 0 degrees, so the row fails and the
       fault is caught (CI run of commit 584fea6).
   * - 5
     - The kit's sf section is fast NMOS with slow PMOS in effect, so
       writability was sized at the easy corner and read disturb left uncovered.
     - serious
     - sf runs at 85 C, fs at -40 C, and writability is sized at fs.
     - The checkerboard at sf and fs; snm crossings at sf, 85 C and fs, 85 C.
   * - 6
     - Clock-to-data was budgeted 0.7 ns for the clock and registers, and the
       timing generator acted before the registered enables existed.
     - serious
     - A 2.9 ns budget from the clk pin, two clock buffers, and az and pre_b
       following the registered enable, leading rwl's 10% point by 0.2 ns.
     - The access bench at ss, -40 and 85 C, with each event's time.
   * - 7
     - The CPU budget undercounted CI by about a third.
     - serious
     - A 34-cycle checkerboard with a maximum step, a 50 ns idle window, and a
       budget of 193 CPU-minutes.
     - CI prints each bench's minutes after the whole run
       (``lbmeas.runtimes``), and the README gives them.
   * - 8
     - Reset left registers and dout_b unknown.
     - minor
     - rst_n clears every register and every output latch.
     - The checkerboard checks dout_b during reset. The reset test (row
       logic_reset) starts every register and input of the model at x and
       counts 0 of 17 output bits unknown one cycle after rst_n is released,
       and the reset bench (row reset_during_write) holds dout_b at 0 at
       every corner.
   * - 9
     - The offset budget left out the auxiliary pair's own offset.
     - minor
     - Added as its own term.
     - offset_sigma.
   * - 10
     - With az held low the auxiliary gates had no DC path.
     - minor
     - Both gates are tied to one bench source at the outputs' common mode.
     - The offset bench prints both common modes.
   * - 11
     - The budget used DC gain, while the output time constant halves the gain
       at sae at the slow corner.
     - minor
     - A1 is taken at sae, and the split comes from a real cell.
     - offset_sigma at ss.
   * - 12
     - Two power lines were low and the bench cells' supply was unstated.
     - minor
     - A budget of 2.35 mW, with the bench cells on a separate source.
     - power at tt.
   * - 13
     - An input hold of 0.1 ns was shorter than the clock's insertion delay.
     - minor
     - 0.35 ns of hold, with inputs changed at the falling edge.
     - The checkerboard at ss.
   * - 14
     - vbn takes about 150 ns to come up, while the checkerboard starts from
       an operating point.
     - minor
     - Reset is held 200 ns after vdd and ibias are up.
     - The powerup bench (row powerup_errors).
   * - 15
     - The checkerboard cannot see a decoder that aliases two rows of the same
       parity.
     - minor
     - A decoder bench walks all 16 addresses.
     - decoder errors at every corner (row decoder_errors).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Every word is read before any other row is written, so a write that
       overwrites other rows, or a read that flips its cell, gives no error.
     - serious
     - At the end of every cycle the storage node of every cell written so
       far is compared with its expected contents.
     - ``checkerboard.errors`` at every corner.
   * - 17
     - No row required the split at sae to exceed what a mismatched sense
       amplifier needs, so a fast-PMOS corner could sense a small split.
     - serious
     - A row of the project's own requires 100 mV or more at every corner.
     - Row split_at_sae.
   * - 18
     - The preamplifier output time constant keeps A1 at sae well below its
       DC value.
     - serious
     - sae now fires after the wordline has fallen, after a hold whose RC
       tracks the preamplifier's (finding 20 below).
     - Rows gain_at_sae and offset_sigma at every corner.
   * - 19
     - A reset during a write clears the address to 0 while wwl_en is still
       high, so row 0 can be overwritten.
     - serious
     - rst_n forces the wordline enables low inside the timing generator,
       ahead of the address registers.
     - The reset bench (row reset_during_write).

Findings on the first cut
-------------------------

The first working macro was reviewed against its own benches. Each result
below names the run that gave it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - sae followed the read wordline by two inverter stages, which shrink at
       the fast corners while the preamplifier's output time constant does
       not, so the gain at sae was 0.6 to 1.3 and the latch offset reached
       the input almost undivided.
     - serious
     - The wordline now falls before sae rises, and the interval between
       them is a poly resistor of the loads' type into a gate capacitance,
       so the split holds while the preamplifier settles.
     - Row gain_at_sae (mean of 30 samples, 3 or more) at every corner:
       means of 3.18 (ff) to 5.26 (ss) over the 150 offset runs of `signoff sim signoff/linebuffer.toml offset --corner tt,ss,ff,sf,fs` on commit 40d083e (schematic sense amplifier with extracted wire loads). Row offset_sigma: 2.22 to 3.49 mV, highest at ff, against 5 mV (same runs).
   * - 21
     - az came from its own gate and fell before azb rose, so the dummies
       turned on while the switches were still closed and cancelled nothing.
     - serious
     - az is made from azb by one inverter.
     - Row azb_before_az from the offset bench at every corner:
       0.077 ns or more over all 150 samples (same runs).
   * - 22
     - wde had its own chain, so the write bitlines could swing while a read
       was still being decided.
     - serious
     - wde starts only after sae and the precharge release have both
       ended (a NOR of the two gates the write driver window).
     - Row write_after_sense (0.1 ns or more at ss, -40 and 85 C):
       0.40 ns at -40 C and 0.39 ns at 85 C (`signoff sim
       signoff/linebuffer.toml access --corner ss` on commit 40d083e,
       extracted cells).
   * - 23
     - The sense amplifier's internal nets had no wire load.
     - serious
     - Estimated wire capacitance on the preamplifier outputs, storage nodes
       and latch nodes in the offset, loop, bias and latch benches, now set
       from the extracted column; every macro bench holds the extracted
       column itself.
     - Rows gain_at_sae and offset_sigma with those loads; the macro benches
       on the extracted column.
   * - 24
     - The offset and split benches fired sae a fixed 0.23 ns after their own
       wordline edge, so their figures were not the macro's.
     - serious
     - Both benches take every edge from the timing generator, driven by a
       clock buffer and the read enable register as in the macro, with the
       other fifteen columns' loads on its outputs, and the decoder drives
       the row's other 15 extracted cells instead of an estimated wordline
       load, which was 40% high and left the split bench 18 to 44% low.
     - The split bench's split at sae beside the checkerboard's, in the
       README: within 4.1% at every corner (both benches on commit 40d083e).
   * - 25
     - The bias was checked only at the CI corners, and two comments on the
       output level and on sf's resistance were wrong.
     - minor
     - Comments corrected; the crossings are run by ``make crossings``.
     - ``make crossings``, recorded in the design notes: every limit is met except at sf, 85 C, high resistance, where headroom (42 mV), A1 (3.94), T (2.75), settling (1.57 ns) and the gain at sae (2.77) miss (run on commit 40d083e).

Findings on the drawn core and the revised read path
----------------------------------------------------

The macro with its drawn bitcell and read column was reviewed after its whole
brief was built, and the revised read path before it was built. Each result
below names the run that gave it; "on dc9ddc9" means ``signoff sim
signoff/linebuffer.toml BENCH`` at the named corner on that commit, with the
drawn bitcell and read column extracted and every other block a schematic.
Findings 28, 30, 31 and 32 belong to the next piece of work and are open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The read path waited three times in series (a fixed gate delay after
       ctrl's registers, the wordline held 0.2 ns behind az and pre_b, and a
       0.5 ns wordline pulse), so clock_to_data was 3.79 ns at ss, -40 C and
       3.69 ns at 85 C against 3.5 ns.
     - serious
     - access_register on the timing generator's clock buffer; the auto-zero
       end and the precharge release straight from the registered read
       enable; a full-swing wordline; sae timed by an RC that tracks the
       preamplifier's.
     - Row clock_to_data: 3.082 ns at ss, -40 C and 3.123 ns at 85 C (access
       on dc9ddc9), each budget term printed by the access bench and set
       beside the plan in the design notes ("The rebuilt access").
   * - 27
     - The write chain's gate raced ctrl's registered enables, which the
       kit's cell netlists show 0.5 ns early; with we falling late, timing_gen
       wrote a row that nobody addressed.
     - serious
     - ren_b, wen_a and port B's predecoded address are registered at
       transistor level in access_register; ctrl's a_q and d_q get the time
       until the write gates can first rise, less 0.6 ns, in flow/ctrl.sdc.
     - Row register_lead at every corner: 0.1198 ns or more (ff; access on
       dc9ddc9). The flow's setup slack against a write gate of 2.68 ns at
       ss: +0.074 ns, hold +0.141 ns, no routing violation (flow on the
       constraints of the commit after dc9ddc9; ctrl unchanged).
   * - 28
     - Power was met by 0.8 uW.
     - serious
     - Open: the sense bias that tracks its loads, and less auxiliary current,
       in the next piece of work.
     - Row power: 2.828 mW at tt (checkerboard on dc9ddc9), missed and listed
       in signoff/pending; the three attempts are in the design notes
       ("Power after the rebuild").
   * - 29
     - The write wordline rose 0.05 to 0.10 ns before wde at ss.
     - serious
     - The write wordline's window opens on a copy of wde two gates behind
       it.
     - Row write_data_to_wordline at every corner: 0.325 ns or more (ff; ss
       0.610 and 0.584 ns at -40 and 85 C; access on dc9ddc9).
   * - 30
     - The sense bias does not track the load resistor, and the crossing sf,
       85 C, high resistance misses every own limit of the preamplifier.
     - serious
     - Open: a bias that tracks the loads, in the next piece of work.
     - ``make crossings``, recorded in the design notes (commit 40d083e).
   * - 31
     - CI took 46 minutes on 8 cores against an aim of 30.
     - minor
     - Open: memory of a macro run, in the next piece of work.
     - The README's CPU table.
   * - 32
     - The model bench writes its block decks as Python strings.
     - minor
     - Open: plain decks in benches/, in the next piece of work.
     -
   * - 33
     - A wordline just long enough for 100 mV of split is a runt whose
       height falls apart over the corners.
     - serious
     - The wordline rises to vdd at every corner; its end is set by the
       shortest rwl_en pulse that still takes the wordline to vdd at sf. The
       split of about 250 to 300 mV at ss and fs was not reached (design
       notes, "Wordline pulse and the split at ss and fs").
     - Rows wordline_level, wordline_level_cold and wordline_level_hot: the
       lowest peak is 1.003 of vdd (sf; access on dc9ddc9). Row split_at_sae:
       the access bench's smallest split is 514 mV (fs) to 826 mV (ff), at
       least 414 mV over the 100 mV row.
   * - 34
     - A write gate placed from ctrl's SPICE and checked against its Liberty
       would give about -0.55 ns of setup slack, or a stray write if the
       budget were loosened.
     - serious
     - wen_a is registered in access_register beside ren_b; ctrl's own
       enables feed only the collision compare; a_q and d_q are the only
       outputs whose budget comes from the access bench.
     - The flow's setup slack, as for finding 27; the write gate's inputs'
       lead on it is part of register_lead.
   * - 35
     - The clock-to-data terms did not close, and a gate measured against the
       register's output could open the old row's NAND3 while its lines were
       still high.
     - serious
     - Port B's predecoder sits ahead of access_register (addr_b's set-up
       grows by its delay), and the lead is measured on the lines that the
       gate combines: the old row's line falling and the new row's rising,
       against rwl_en.
     - Row register_lead as above; addr_b_predecode_ns 0.188 ns at ss, -40 C
       (access on dc9ddc9), in the pins' 0.5 ns set-up of addr_b.
   * - 36
     - The power plan's reserve was already spent.
     - serious
     - The power table rebased on the built figure with only named changes.
     - Each line measured and set beside the plan in the design notes
       ("Power after the rebuild"); the row itself is finding 28.
   * - 37
     - CI had 10 CPU-minutes of room for additions of 15 or more.
     - minor
     - The offset search's runs shortened first; then the access deck's
       lead-in, the block benches' decision time, the weak-driver fault on one
       run and at most four runs at once.
     - The README's CPU table, from the clean-clone CI run.
   * - 38
     - Inputs 0.35 ns after clk's rise (ss) or from registers on clk (tt)
       wrote wrong words.
     - serious
     - Change inputs at clk's fall; 0.35 ns is the flow's hold from an ideal
       edge.
     - Every bench changes inputs at the falling edge.
