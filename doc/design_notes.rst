Design notes
============

Each note records a failure met while the macro was designed, with its cause
and its fix.

Array operating point
---------------------

A DC operating point of the whole array with no initial condition put every
bitcell at its metastable point, which drew 4.4 mA of crowbar current and made
the first transient steps very slow. The cause is the symmetric cell with no
preferred state. The macro benches now set every storage node with ``.ic``
before the transient.

Decoder bench step
------------------

The decoder deck first capped the time step at 5 ps, which gave 16,500 time
points and about 0.45 CPU-minutes a corner. A 25 ps step gives the same delay
within 1% in about 10 s.

Noise margin of a monostable cell
---------------------------------

Taking the largest square on each side of the transfer curves' crossing gives
a non-zero margin for a cell that has only one stable state. The measurement
now counts only closed lobes and fails when either side has none.

Conditions of a row in a single-bench run
-----------------------------------------

``signoff sim`` with ``--corner fs`` ran the snm bench at 85 C and 1.62 V,
because the read_snm row carries those conditions. Each condition must be
given by its own ``--at`` flag (``--at vdd=1.62 --at temp=-40``), since a
comma inside one flag makes a sweep.

Split bench current
-------------------

A fixed bench current that started before the cell's own read current made the
split change sign during the read. The split bench now feeds a share of the
selected cell's own read current, measured through 0 V sources, back into the
falling bitline, so the split keeps the cell's time course and the other
bitline stays at vdd.

Decision judged too early
-------------------------

Judging dout 0.4 ns after sae caught slow decisions unresolved and showed a
false dead zone of about 19 mV. The split and offset benches now judge the
decision 0.8 ns after sae.

Output latch hysteresis
-----------------------

A NAND set-reset latch driven straight from the StrongARM latch loaded its two
nodes differently depending on the stored bit, which gave more than 10 mV of
hysteresis. Equal inverters now sit between the two latches, and the output
latch is a NOR pair.

Race in the output latch
------------------------

The reset device sat only in qb's pull-down, so during a slow decision the
cleared side won the race and reads leaned toward 0 at ss and sf. An always-on
device of the same size now sits in q's pull-down.

Slow latch at ss
----------------

With its cross-coupled pair at L 0.5 the StrongARM latch did not resolve within
the sae pulse at ss, -40 C, where its inputs sit near 1.0 V. The pair is now at
L 0.3.

Latch kickback
--------------

A W 4 latch input pair with its common source precharged to vdd kicked the
27 kOhm preamplifier outputs by about 150 mV and overturned decisions at sf.
The input pair is now W 2, with no source precharge.

Loop bench stall
----------------

The 1 GH inductor that breaks the loop for the AC run stalled the transient at
ss for more than nine minutes. The settling transient now sets it to 1 nH and
its capacitor to 1e-18 F with alterparam, so the loop is closed.

Loop gain from the bias bench
-----------------------------

The auxiliary pair's gate-drain capacitance couples the outputs into the
storage nodes, which cost 10 to 17% of T when the storage nodes were left
floating. T is now taken with the auxiliary gates tied to a source, while a1 is
still the read gain with the gates floating.

Parameter names
---------------

A ``.param`` named ``ln`` or ``id`` breaks ngspice's expression parser. Such
parameters were renamed.

Gain at sae
-----------

The first sense amplifier has a DC gain A1 of 4 to 5.6, but its output time
constant of about 0.15 ns (27 kOhm and about 7 fF) and a split that builds for
only 0.2 ns before sae leave a gain of 0.55 to 1.04 at sae. The latch offset and
the switches' charge-injection mismatch then reach the input almost undivided,
and the offset sigma was 10.8 mV at tt over ten samples against 5 mV. This is
the failure that the second review predicted for the plan's timing. The
attempts made against it are listed under "Offset attempts" below, and the
fifth, which met the row, under "Gain at sae (attempt 5)".

Offset search bracket
---------------------

The offset and split searches counted the full-swing read as a point of their
bracket. When the first read at the full cell current then failed, the
bisection started from the whole split of about 1.6 V, and seven steps only
narrowed it to about 25 mV, which inflated the offset sigma in four of ten
samples. Both searches now bracket only from the first measured step on. The
offset search runs until its bracket is under 1 mV or 14 steps have been
taken, and one that closes no bracket, or one wider than 5 mV, prints no
offset, so the row fails instead of reading a wrong value. The split search
keeps seven steps and prints the correct side of its bracket, which can only
overstate min_split.

Split source past the cell current
----------------------------------

A search that needed more than the cell's own read current fed the excess into
the falling bitline and lifted it above vdd, where the controlled source ran
away. At tt, three of thirty samples then printed no offset and the split at
sae of some steps lay outside the supply. The excess over one share now pulls
the other bitline down, in the offset and the split benches.

Decision window after a later sae
---------------------------------

With sae moved later in the benches, a decision judged at 5.65 ns caught the
latch before it had resolved and showed a false offset of 20 to 40 mV at ss and
fs. The benches judge the decision at 6.05 ns.

Latch offset
------------

An earlier note put most of the latch offset on the cross-coupled NMOS pair.
A mismatch run of the latch alone (the latch bench, 30 samples at tt, the
preamplifier outputs forced through 1 Ohm) shows the opposite. With the input
pair at W 2, L 0.3 the offset sigma is 8.8 mV. Widening the cross-coupled NMOS
to W 16 or the PMOS to W 8 leaves it unchanged, while the input pair at W 4 gives
5.8 mV, at L 0.6 5.8 mV and at L 1.2 4.4 mV. The input pair sets the latch offset,
and each of these changes adds gate load to the preamplifier outputs, so the
latch was left at W 2, L 0.3 and the latch offset is divided by the gain at sae
instead.

Offset attempts
---------------

Each attempt ran the offset bench on the schematic, on ten mismatch samples
unless the table says otherwise (sigma of ``offset_mv``). The sae delay is the time from the wordline's 50% point to
sae's 50% point, set by the bench's own sae edge.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - sae delay
     - tt
     - ss / ff / sf / fs
   * - first cut
     - auxiliary pair W 8 in four fingers, latch pairs W 2
     - 0.19 ns
     - 10.8 mV
     - not run with the fixed search
   * - 1
     - auxiliary pair W 4 in two fingers (output capacitance 10.4 to 7.6 fF), later sae
     - 0.39 ns
     - 6.49 mV
     - not run with the fixed search
   * - 2
     - attempt 1 and a wider cross-coupled latch pair
     - 0.39 ns
     - 4.84 mV
     - 17.9 / 8.35 / 7.94 / 5.48 mV
   * - 3
     - attempt 2 with the latch tail doubled
     - 0.40 ns
     - 4.86 mV
     - 18.5 / 8.68 / 8.31 / 5.2 mV
   * - 4
     - attempt 2's sizes with the macro's own sae timing (now in the design)
     - 0.19 ns
     - 5.80 mV; 4.91 mV over thirty samples with the fixed split source
     - 1.64 / 10.19 / 5.92 / 1.87 mV over thirty samples (whole signoff run
       of commit 7e17875)
   * - 5
     - sae after the wordline ends, behind an RC hold (see "Gain at sae
       (attempt 5)"), offset bench driven by the timing generator, extracted
       wire loads
     - 0.64 to 0.96 ns
     - 2.60 mV over thirty samples
     - 1.94 / 3.39 / 3.31 / 2.10 mV over thirty samples (CI run of commit
       584fea6)

Attempt 3 showed that the ss offset, about +15 mV in every sample, does not
come from latch speed; its cause is not found. At ff and sf the gain at sae
(0.5 to 1.1) limits the offset. The remaining ways out are an added gain stage
in the loop, output offset storage on the latch inputs, or a still later sae,
which costs clock-to-data at ss.

Probes on subcircuit ports
--------------------------

The idle probes on ``xdut.collision`` and ``xdut.ibias`` counted both nets as
floating. A port of a subcircuit has no node of that name inside the instance,
so each probe made a new node held only by the 1 TOhm shunt, and the probe
current drove it to 10 kV. The probes now sit on the bench's own nets
(``collision``, ``ibias``).

Memory of a macro run
---------------------

The first whole run started six macro runs (checkerboard at five corners and
at 200 MHz) beside the other benches on eight cores, and the kernel stopped
them for lack of memory. Each macro run holds about 3.5 GB, with or without
KLU, because every kit transistor carries its own model card. CI now starts
one parallel run for each 4 GB of free memory, and never more than one for
each core.

Sense amplifier budget before sizing
------------------------------------

Each term of the plan's budget was measured on the first-cut sense amplifier
and timing generator, with the estimated wire loads, before any device was
changed. T, A1, the output time constant tau (AC, auxiliary gates tied), the
preamplifier offset Vos1 (auxiliary gates at one level) and the switches'
injection step come from the bias bench, the latch offset from the latch bench
(the preamplifier outputs forced through 1 Ohm at their common mode), and A_sae,
the offset sigma and mean from the offset bench driven by the timing generator.
Every figure is a mean or a sigma over 30 schematic mismatch samples
(`signoff sim signoff/linebuffer.toml bias latch offset --corner
tt,ss,ff,sf,fs --samples 30` on commit c09e3f2 with the new benches; python3 -m
lbmeas.budget prints the table).

.. list-table::
   :header-rows: 1

   * - Corner
     - T
     - A1
     - A_sae
     - tau (ns)
     - Vos1 (mV)
     - latch (mV)
     - injection (mV)
     - predicted (mV)
     - measured sigma / mean (mV)
   * - tt
     - 3.46
     - 5.04
     - 0.85
     - 0.267
     - 5.95
     - 8.78
     - 1.49
     - 14.4
     - 4.71 / -0.68
   * - ss
     - 3.88
     - 6.07
     - 1.31
     - 0.294
     - 5.84
     - 8.28
     - 1.20
     - 9.1
     - 1.51 / -0.02
   * - ff
     - 3.04
     - 4.28
     - 0.63
     - 0.240
     - 6.01
     - 9.72
     - 1.72
     - 20.3
     - 9.17 / -0.58
   * - sf
     - 2.96
     - 4.27
     - 0.73
     - 0.263
     - 6.11
     - 8.62
     - 1.43
     - 16.0
     - 5.33 / 0.18
   * - fs
     - 3.74
     - 5.77
     - 1.16
     - 0.275
     - 5.81
     - 8.34
     - 1.50
     - 10.6
     - 1.81 / -0.01

The latch term (latch offset over A_sae) is the largest at every corner,
followed by the preamplifier term (A1 / A_sae times Vos1 / (1 + T)). The gain at
sae is 0.6 to 1.3, so the first cut amplified almost nothing before it decided.
The expression overstates the measured sigma by two to three times at every
corner, because the latch keeps integrating the preamplifier output after sae's
50% point, so the gain that divides the latch offset is larger than A_sae.
Its ranking of the corners (ff, sf, tt, fs, ss) is the measured one.

Offset mean at ss
-----------------

The offset bench of the first cut, with its own buffered edges, gave a mean of
+2.5 mV at ss. The same sense amplifier under the bench driven by the timing
generator gives -0.02 mV (sigma 1.51 mV over 30 samples), so the mean is a
property of the old bench's drive and not of the circuit. Runs of the old bench
at ss over 30 samples narrowed it down without isolating one element: starting
both auxiliary gates at one level left +2.53 mV, letting az fall 0.15 ns after
azb rose left +2.47 mV, and moving its sae 0.45 ns after the wordline (with the
wordline held on) raised it to +16.3 mV. The old bench drove the wordline and
sae from bench buffers, so each edge was far sharper than the macro's, and it
held the auto-zero for 3 ns only. Which of these sets the mean was not
isolated. The offset bench now takes every edge from the timing generator.

Gain at sae (attempt 5)
-----------------------

The budget above asked for A_sae of 3 or more, so the read was rebuilt around
the preamplifier's settling rather than around gate delays. The wordline window
now closes at stage 3, before sae, and the sense window opens at stage 4, so the
split stops growing and holds while the preamplifier output settles towards A1
times the split. Stage 4 is a minimum inverter driving a 26 um res_high_po
(the loads' type) into an NMOS gate capacitance, so the hold tracks the loads'
resistance, and stage 5 (the sae pulse) is lengthened to L 1.5 so the latch
still resolves within it. Each step was checked on the nominal sample of the
offset bench (gain) and on the access bench at ss (clock-to-data, schematic
unless stated):

.. list-table::
   :header-rows: 1

   * - Step
     - A_sae tt / ff / sf
     - clock_to_data at ss
   * - first cut
     - 0.85 / 0.63 / 0.73 (30-sample means)
     - 2.98 ns
   * - sae after the wordline ends, RC hold W 2, L 0.5
     - 3.82 / 2.86 / 3.04
     - 3.58 ns
   * - output latch devices doubled, sae driver 1.5 times wider, stage 2 and
       3 at minimum length, hold W 3, L 0.6
     - 3.77 / 3.23 / 3.29
     - 3.32 ns
   * - stage 1 made an RC delay and the az, azb and pre_b drivers widened,
       so rwl 10% stays 0.2 ns behind them at ff
     - about the same
     - 3.37 ns
   * - the drawn bitcell and read column, extracted
     - (not rerun)
     - 3.76 ns
   * - wordline pulse restored (stage 2 L 0.4, stage 3 L 0.3), hold W 3,
       L 0.8, extracted wire loads on the sense amplifier
     - 3.72 / 3.11 / 3.31
     - 3.90 ns, extracted (CI run of commit 584fea6)

The same terms on the final design, with the extracted wire loads on the
sense amplifier's nets (bias and latch benches over 30 samples at each corner on
commit 584fea6, offset figures from the CI run of that commit):

.. list-table::
   :header-rows: 1

   * - Corner
     - T
     - A1
     - A_sae
     - tau (ns)
     - Vos1 (mV)
     - latch (mV)
     - injection (mV)
     - predicted (mV)
     - measured sigma / mean (mV)
   * - tt
     - 3.44
     - 5.13
     - 3.88
     - 0.333
     - 6.02
     - 8.83
     - 1.31
     - 3.12
     - 2.60 / -0.56
   * - ss
     - 3.86
     - 6.15
     - 5.29
     - 0.363
     - 5.94
     - 8.32
     - 1.07
     - 2.26
     - 1.94 / 0.22
   * - ff
     - 3.02
     - 4.39
     - 3.18
     - 0.302
     - 6.03
     - 9.75
     - 1.49
     - 3.96
     - 3.39 / -0.95
   * - sf
     - 2.93
     - 4.34
     - 3.16
     - 0.328
     - 6.14
     - 8.63
     - 1.25
     - 3.66
     - 3.31 / -0.39
   * - fs
     - 3.72
     - 5.89
     - 5.13
     - 0.340
     - 5.91
     - 8.38
     - 1.32
     - 2.37
     - 2.10 / 0.01

With A_sae above 3 the expression now lands within 20% of the measured sigma.
The latch term still leads at every corner, then the preamplifier term.

The ss corner holds more gain than it needs (5.3), because its gate delays and
its high resistance both lengthen the interval, and ff, with the lowest A1
(4.3), sets the hold. That spread is what clock-to-data pays.

Regression across the two polarities
------------------------------------

gain_at_sae was first the slope of one straight line through the search steps
of both polarities. Each polarity reads a different bitline and carries its
own intercept, so the pooled line gave 1.46 where each polarity's own slope
was 3.8. The bench now removes each polarity's mean before it takes the slope.

Offset search timing measures
-----------------------------

One sample at ff lost its wordline rise, because ``rise=2`` counted crossings
from time zero and the first read's wordline crossed only once at vhalf. Every
measure of the measured read now starts at the second clock edge
(``td``) and takes its first crossing.

Short sae pulse
---------------

With sae moved after the wordline's end, the sense window (stage 4 to stage 5)
lasted only one long inverter, and sae peaked at 1.2 V, so the latch never
resolved and every step read 0. Stage 5 is now L 1.5.

Wordline margin at ff
---------------------

Shortening stage 1 to pay for the later sae left rwl 10% only 0.07 to 0.10 ns
behind az at ff, where every gate delay is shortest, against 0.2 ns. Stage 1 is
now a small RC delay (13 um of res_high_po into a gate), which holds nearly the
same time at ff and ss, and the az, azb and pre_b drivers are wider. The margin
is 0.19 to 0.21 ns at ff and 0.38 to 0.46 ns at ss.

Write wordline before wde
-------------------------

Once wde waited for the read to end, the write wordline rose 0.1 to 0.2 ns
before the write drivers at ss. The write chain's stage 4 was lengthened to
L 1.4, but wde moved later with the read as well, and wwl still rises 0.08 to
0.13 ns before wde at ss (CI run of commit 584fea6), and 0.05 to 0.10 ns on
commit 40d083e. The write bitlines are
then both at vdd, so the write wordline only reads the row it is about to
write, and the checkerboard writes correctly at every corner. This is still
short of the plan's order.

The rebuilt access starts the write wordline's window from a copy of wde two gates
behind it, so wwl now rises 0.32 ns (ff) to 0.61 ns (ss, -40 C) after wde (row
write_data_to_wordline, ``signoff sim signoff/linebuffer.toml access`` on commit
91e3aa8).


Split on a short wordline
-------------------------

With stages 2 and 3 at minimum length the wordline pulse was so short that the
split bench gave 30 mV at ss, and the split at sae fell from 394 to 165 mV at tt
when the wordline load rose from 32 to 47 fF. The two stages are back at L 0.4
and L 0.3.

Wordline load of the split and offset benches
---------------------------------------------

The split bench read 18 to 44% below the checkerboard's smallest split at sae
at every corner (752 against 918 mV at tt, 329 against 585 mV at ss). Its
wordline carried one cell and an estimated 47 fF for the rest of the row, 15
read gates at 1.5 fF and 1.6 fF of wire each. In the macro the same decoder
drives 16 extracted cells. A run of the access bench at tt, 27 C, with the
wordline and bitlines saved, showed the macro's wordline peaking at 1.74 V in
its short pulse where the bench's reached only 1.63 V, so the bench's cell
conducted for less time. The extracted cell holds about 2.3 fF on rwl, gates
and wire together, so the estimate was about 40% high. With the row's other 15
extracted cells on the wordline instead of the estimate, the same bench deck
gives a peak of 1.74 V and a split of 938 mV at tt. Both the split and the
offset benches now carry the 15 cells. The split bench then gives 937, 584,
1165, 874 and 639 mV at tt, ss, ff, sf and fs (`signoff sim
signoff/linebuffer.toml split --corner tt,ss,ff,sf,fs --samples 0`), within
3% of the checkerboard's 918, 585, 1194, 850 and 659 mV (CI run of commit
584fea6, whose circuit was unchanged). With the smaller latch of the power
note, the two agree within 4.1% (README, runs on commit 40d083e).

Offset picture rerun outside signoff's start-up
-----------------------------------------------

``make offset-plot`` reruns one sample of the offset bench with the search
without auto-zero added. On the smaller latch its ngspice run stopped at BSIM's
model check, with a negative Pclm in the model bin (22) of the latch's
cross-coupled NMOS ``xsa_np``, at the same value for samples 1 and 2, while
signoff's own runs of both samples finished. The cause was the script, not
the sample: it called ngspice without the start-up file that signoff gives each
run (``SPICE_USERINIT_DIR``), which among other settings keeps a sample's
mismatch across ``alterparam`` and ``reset`` and turns the model check off.
Without it, every reset of the search drew the mismatch again, so the searches
after the first did not hold the sample's mismatch; the picture of commit
584fea6 was made that way and its figures were never set beside the sample's
own run. The script now runs ngspice with the run's start-up file, fails if it
is missing, and its search with auto-zero gives 0.793 mV for tt sample 1, the
figure of signoff's own run of that sample.

Probes on the extracted column
------------------------------

After the read column was drawn, the idle probes on its inner nets counted ten
floating nets. The extracted column is flat, so ``xread0.xsense.xcore.outp``
became ``xread0.xsense_xcore_outp`` and each probe made a new node of its own.
The probes and the saved vectors now use the extracted names.

Bench parameters and --at
-------------------------

``signoff sim --at NAME=VALUE`` adds a ``.param`` line ahead of the deck, and
the deck's own ``.param`` of the same name, later in the file, wins. The offset
plot therefore reruns the signoff deck with the parameter changed in a copy.

Latch offset of the drawn column
--------------------------------

The first drawn column carried 11 fF of wire on each latch node and 9.7 fF on
each preamplifier output, against estimates of 0.7 and 4 fF, and its sense to
dout at ss rose from 0.90 to 1.20 ns. The bitline rblb also coupled 1.84 fF
into the storage node auxn against 0.73 fF from rbl into auxp. The latch was
drawn closer and the output runs spaced, which brought the latch nodes to
6.6 fF, the outputs to 6.5 fF (0.48 fF across the pair) and the bitline coupling
to 0.24 and 0.31 fF; sense to dout at ss is 1.15 ns.

Dummies of the pairs
--------------------

LVS keeps a dummy whose drain and source are shorted but whose gate is on
another net. The first drawn column tied each dummy's gate to the drain strip
beside it, which put the input pair's dummies on outn and the auxiliary pair's
on outp. Each dummy is now a device of its own with every terminal on vss.

Drawing the bitcell
-------------------

The bitcell failed DRC and LVS in these ways before it passed:

- local-interconnect contacts placed off the li grid (li.5); the contacts are
  now on the li centre lines,
- the n-well overhang of the pull-ups, which set the cell's height at 2.74 um,
- a substrate tap too close to a contact (licon.14), moved,
- via1 painted at 0.26 um instead of the via size, and implant corners and gaps
  between the p and n select layers, now drawn as mask hints after a
  ``snap internal``,
- rail contacts 0.1 um in from the cell edge, so that mirrored cells share them,
- a cell saved under the generator's name, now named with ``cellname`` before
  a plain save.

Drawing the read column
-----------------------

The read column failed in these ways before it passed:

- substrate taps 0.2 um short of the cell edges, and a vss rail 0.85 um below
  the resistor heads (poly.9),
- a via on a switch's own diffusion strip (met1.2) and storage-node tracks too
  close together (met2.2),
- ``move`` does not move subcells, and the resistor generator ignores its
  ``dummy`` flag, so the dummy strips are drawn as resistors of their own,
- a single gate finger below L 0.26 gets contacts on one side only, so the
  two-finger reset device needed a drawn poly bridge,
- six resistor strips need 5.42 um with their implant, so the loads are two
  straight 26 um strips between two dummies,
- the generator centres the cell and not the diffusion, which put devices with
  a one-sided gate contact off their place,
- the MIM generator is not symmetric, so the two hold capacitors are turned
  90 degrees, stacked and mirrored about a horizontal line, and a via2 under a
  capacitor plate broke capm.8,
- shorts of rst_n, outp and outn to vdd and an open driver drain in the output
  rows, each from one misplaced strip or via,
- the n-well of the outermost PMOS past the 5.00 um edge, so those devices moved
  in by 0.1 um,
- signoff reads ``build/layout/read_column.gds`` without rebuilding it, so a
  check after an edit needs ``make layout`` first,
- routing the preamplifier outputs on metal3 past the tails raised their load
  (6.68 fF) and was reverted.

Clock-to-data on the extracted column
-------------------------------------

The later sae costs clock-to-data at ss, where the gate delays and the high
resistance both stretch the interval from the wordline to sae (0.9 ns at ss
against 0.5 ns at ff). Three attempts were made to pay for it:

1. The output latch's devices were doubled and the sae driver widened, which
   took the schematic figure from 3.58 to 3.32 ns.
2. Stage 1 was shortened, which the 0.2 ns wordline margin at ff did not allow.
   It became a small RC delay instead, and the schematic figure settled at
   3.37 ns.
3. The drawn column's latch nodes and output runs were redrawn (11 to 6.6 fF
   and 9.7 to 6.5 fF), which took its sense to dout at ss from 1.20 to 1.15 ns.

On the extracted column the figure was 3.90 ns at -40 C and 3.85 ns at 85 C
(CI run of commit 584fea6), against 3.5 ns. The smaller latch that the power
row needed (next note) lightened sae and the latch nodes, and took it to
3.80 and 3.74 ns (`signoff sim signoff/linebuffer.toml access --corner ss`
on the commit that drew it). The remaining time sits in the hold that ff needs
for its gain at sae and in the wiring of the drawn output logic (q and qb alone
cost 0.1 ns at ss). The row stays open in ``signoff/pending``.

The rebuilt access of the notes below meets the row: 3.11 ns at -40 C and
3.14 ns at 85 C (same run as "The rebuilt access"), so the row has left the
pending list.


Power on the extracted cells
----------------------------

The checkerboard at tt drew 2.98 mW on the extracted cells (CI run of commit
584fea6) against 2.65 mW with the same circuit on the schematic, and against
2.8 mW in the specification. Before any change, each term of the plan's power
budget was measured on the extracted cells: a copy of the checkerboard deck at
tt gave each block of the macro its own 0 V source on vdd, and each read
column one on its precharge devices, and the charge through each was
integrated over the same access cycles as the power figure (edges 2 to 35).
The preamplifier's static current is the read columns' current in the idle
window after the last edge.

.. list-table::
   :header-rows: 1

   * - Part
     - Plan (mW)
     - Measured (mW)
   * - Sense amplifiers, static (704 uA, 44 uA a column)
     - 1.20
     - 1.27
   * - Write bitlines (write drivers 0.22, cells 0.02)
     - 0.25
     - 0.24
   * - Read bitlines (precharge 0.12), wordlines and decoders (0.07)
     - 0.25
     - 0.19
   * - Timing generator and column-wide lines
     - 0.25
     - 0.51
   * - Control logic (0.16) and clock buffers (0.03)
     - 0.20
     - 0.19
   * - Latches and outputs (read columns less static and precharge)
     - 0.15
     - 0.56
   * - Bias reference and leakage
     - 0.05
     - 0.02
   * - Total
     - 2.35
     - 2.98

Two terms exceed the plan. In the timing generator, a run that integrated each
PMOS's drain current over six cycles put 1.6 of its 2.35 pC a cycle into the
lines it drives: sae 0.44 pC (about 240 fF), wde 0.25, pre_b 0.25, rwl_en and
wwl_en 0.20 each, azb 0.18 and az 0.11; the plan's 0.25 mW did not hold these
lines' gate loads. In the read columns, the StrongARM latch discharges both of
its internal nodes and one output node fully on every read, and its
cross-coupled pair (NMOS 8 um, PMOS 4 um, both at L 0.3) holds about 30 fF of
gate on each output node; the plan's 0.15 mW did not hold a latch of that
size.

The latch is the term that sizing can move without touching the
preamplifier's gain or the column-wide lines' drive, so the attempts were made
on it. Each was first measured by editing the widths in the extracted column
(same wires) and rerunning the power deck at tt and the access bench at ss,
-40 C, and by the same change in the schematic sense amplifier under the
offset bench at ff, the corner with the largest offset (30 samples):

1. The whole StrongARM at half width (tail, input pair, both cross-coupled
   pairs): 2.81 mW, clock-to-data 3.90 ns (unchanged), offset sigma at ff
   4.97 mV against 3.64 mV and mean -2.25 mV.
2. Only the cross-coupled PMOS pair and the tail at half width: 2.90 mW,
   offset sigma at ff 3.53 mV, clock-to-data 3.94 ns.
3. Attempt 1 with the precharge pull-ups and equalizer at half width as well:
   2.79 mW, clock-to-data 3.90 ns, offset sigma 4.90 mV at ff and 4.52 mV at
   sf.

Attempt 3 was drawn. The latch input pair at 0.5 um a finger broke the drawn
column's local interconnect and contact spacing, so the drawn latch keeps its
input pair at 2 um and halves the rest: the tail to 2 um, the cross-coupled
NMOS to 4 um (four fingers), the PMOS to 2 um (two fingers), and the precharge
to 1, 1 and 0.5 um. The kept input pair holds the latch offset, and the smaller
latch nodes (sa_p and sa_n 4.6 fF of wire where they had 6.6 fF) and the
lighter sae (171 fF against 230 fF on the offset bench) made the latch faster.
On the drawn and extracted column, with the offset, bias, latch and loop
benches' wire loads set from the new extraction:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - power at tt (mW)
     - 2.98
     - 2.797
   * - clock-to-data at ss, -40 / 85 C (ns)
     - 3.90 / 3.85
     - 3.80 / 3.74
   * - offset sigma, worst corner (mV)
     - 3.64 (ff)
     - 3.49 (ff)
   * - gain at sae, lowest mean
     - 3.16 (sf)
     - 3.18 (ff)
   * - checkerboard errors, every corner and 200 MHz
     - 0
     - 0
   * - split at sae, lowest (mV)
     - 585 (ss)
     - 607 (ss)

The "before" figures are the CI run of commit 584fea6 and the offset runs
with the 15 wordline cells; the "after" figures are `signoff sim
signoff/linebuffer.toml checkerboard access offset` on the commit that drew
the smaller latch. The power row is met with 3 uW to spare. The terms that
remain above the plan are the column-wide lines that the timing generator
drives and the preamplifier's static current (1.27 mW), which runs through the
whole cycle because the auxiliary loop tracks between reads.

Preamplifier at sf, 85 C, high resistance
-----------------------------------------

At the crossing of sf at 85 C with high resistance (``make crossings``, nominal
sample, on commit 40d083e) the input pair keeps only 42 mV of headroom against
50 mV, A1 falls to 3.94 and T to 2.75, the auto-zero settles in 1.57 ns against
1.5 ns, and the gain at sae is 2.77 (2.27 before the latch was made smaller).
Every other crossing meets every limit. The load drop that
gives A1 and T at ff is what leaves the input pair short of headroom here, so
no resizing of the loads meets both, and the fix is a bias whose current
follows the load resistance, which is not built.

Collision compare ahead of the registers
----------------------------------------

ctrl first compared addr_a with addr_b ahead of the collision register. In
the stock OpenROAD flow at the Liberty slow corner (ss, -40 C, 1.60 V, with a
5% derate) that path missed its set-up by 1.04 ns: the compare takes about
1.3 ns after the input buffer, and the pins give 0.3 ns of set-up. The flag is
now computed from the registered enables and addresses, after the registers,
so every input goes straight into a register. It becomes valid late in the
cycle that it covers, and the user samples it at the next edge. The flow then
gives a worst setup slack of +0.002 ns, on an input into its register, and a
hold slack of +0.108 ns (``signoff sim signoff/linebuffer.toml flow`` on
commit 8a131a4).

Outputs of the routed ctrl
--------------------------

The stock flow builds two levels of clkbuf_8 (about 0.5 ns at the slow
corner) for ctrl's 26 registers, and the Liberty slow corner gives dfrtp_1
about 0.9 ns from clock to output, so the routed block's outputs are valid
about 1.4 ns after its clock port. Neither a one-level tree (CTS_ARGS with a
single clkbuf_16 and one cluster) nor unbuffered ports brought them under the
plan's 1.2 ns: the tree builder kept two levels, and without port buffers the
inputs missed hold. The macro's own netlist does not use the routed block. It
clocks the synthesized registers from one clkbuf_4 for each group, and the
timing generator's first stage outlasts the registers' clock-to-output at ss
by about 0.1 ns on transistors, which the access and checkerboard benches
judge. The flow's constraints therefore hold ctrl's inputs to the pins' 0.3 ns
of set-up and 0.35 ns of hold, and its outputs to the first half of the cycle.
A routed ctrl with a tree in the macro would need the timing generator's first
stage lengthened by the tree's delay. That is not built.

The rebuilt access removes this race. ren_b, wen_a and port B's predecoded
address are registered at transistor level in access_register, on the clock
buffer that also starts the timing generator, and ctrl's registers now feed
only port A's predecoder, the write drivers and the collision flag. Their
budget comes from the access bench (``flow/ctrl.sdc``), and the flow signs them
off.


Column deck of the model bench
------------------------------

The model bench measures the read column alone, with pre_b, az, azb and sae
from clkbuf_16 cells and each wordline from a buf_2, placed at the times that
the timing generator and decoder decks give. A first run measures each
buffer's own delay, so that the second run's edges land on those times.
Halving the wordline pulse for a second, smaller split left a pulse of 0.12 to
0.17 ns that never reached half of vdd at ss, and a buffer supplied at 0.65 or
0.75 of vdd drove the wordline too slowly to open the cell in the window (0.2
mV of split). The smaller split now comes from returning three quarters of the
selected cell's current to its bitline, as the split bench does, so the read
keeps its timing and the cell's time course.

The buf_2 is not the decoder's own driver. With the weak-driver fault it held
the wordline above half of vdd for 0.19 ns where the decoder deck gives
0.28 ns, and the model's split under the fault (60 mV at ss) is therefore
lower than the macro's would be.

Weak wordline driver fault
--------------------------

The planted fault halves the wordline drivers' pull-up PMOS in the row
decoder, which both ports use. At ss, -40 C, the decoder's rise moves from
0.306 to 0.473 ns, the read wordline's time above half of vdd from 0.475 to
0.276 ns in the model, and the whole macro's clock-to-data from 3.788 to
3.892 ns; at 85 C it moves from 3.693 to 3.723 ns. The model follows it to
3.887 ns. The figures with the fault come from ``signoff sim
signoff/linebuffer.toml model access --corner ss`` on a clone of commit
2f46fac with the patch applied, those without it from the same benches on
that commit. A quarter-width
driver (0.42 um) kept the wordline below half of vdd for the whole pulse at
ss (its 50% rise took 1.01 ns against a 0.48 ns enable), so the read was lost
rather than slowed; the half-width driver is the one planted. clock_to_data
already fails without the fault (3.80 ns), so signoff cannot count the fault
as caught, and it stood in the pending list until that row was met.

With the rebuilt access clock_to_data has its margin, and the fault no longer
fails it: at ss, -40 C on commit dc9ddc9 the macro's clock-to-data is 3.077 ns
with the fault against 3.082 ns without it, because the later wordline also
ends later and sae is timed from its end. What the weak driver does show is a
wordline that no longer reaches vdd: its peak is 0.921 of vdd with the fault
against 1.036 without it, and the split at sae 270 against 549 mV (``signoff
sim signoff/linebuffer.toml access --corner ss --at temp=-40`` on a copy of
that commit with the patch applied, and without it). The fault is therefore
aimed at the row wordline_level_cold, the wordline's peak at ss, -40 C, where
the driver is slowest; the same measure at 85 C is the row wordline_level_hot,
and at the other corners the row wordline_level.

Operating point of the model's column deck
------------------------------------------

The column deck's first versions returned a share of the cell current with
behavioural current sources that read the 0 V sense sources' branch currents.
Its operating point then took about 32 s of a 35 s run at ss (ngspice's matrix
load time), where the transient took 2.4 s. Sensing the same currents as
voltages through current-controlled voltage sources (1 V per mA) first gives
the same figures, to the printed digit, with an operating point of about 3 s.

CPU time of CI
--------------

With the model, logic and flow benches and two more planted faults, the whole
of ``.ci/run`` took 206 CPU-minutes on commit d6644b8 (user and system time
of the script and its children), while other simulations shared the machine,
and 203 on commit 71f634a with the offset search at a 2 mV bracket, against a
budget of 200. The same six checkerboard runs took 62.1 minutes in the CI run of
commit 0f3ed10 and 68.0 and 73.7 minutes in these two, so a run's time moves
with the machine by a tenth or more. Four changes
brought it under the budget:

- The offset search stops at a 3 mV bracket instead of 1 mV. At ff the sigma
  of the 30 samples is 3.489 mV with 1 mV, 3.523 mV with 2 mV and 3.512 mV with
  3 mV, and the mean -1.685, -1.699 and -1.687 mV (``signoff sim
  signoff/linebuffer.toml offset --corner ff --samples 30``).
- The split search stops at a 4 mV bracket instead of 2 mV. Its figure is the
  bracket's correct end, so it can only rise: the worst of the 30 samples went
  from 5.87 to 6.83 mV at tt.
- The model bench's column deck senses the cell currents as voltages (above),
  and its first run stops after two reads.
- The model bench draws ten mismatch seeds for its offset terms instead of
  sixteen.

CI on commit eb471b3 then took 190 CPU-minutes (190.4 in the benches' own
runs) and 46 minutes on 8 cores.

Clock-to-data budget before the rebuild
---------------------------------------

Before the access was changed, the access bench was given one figure for each
term of the plan's clock-to-data budget and the smallest split at sae over both
reads (``signoff sim signoff/linebuffer.toml access --corner ss`` on commit
17103e0, drawn bitcell and read column extracted):

.. list-table::
   :header-rows: 1

   * - Term
     - Plan (ns)
     - ss, -40 C (ns)
     - ss, 85 C (ns)
   * - clk pin to the registers' outputs
     - 0.5
     - 0.738
     - 0.701
   * - to rwl 50%
     - 0.6
     - 1.265
     - 1.152
   * - rwl 50% to sae 50%
     - 0.9
     - 1.092
     - 1.110
   * - sae to dout_b 50%
     - 0.6
     - 0.693
     - 0.729
   * - Drawing of the blocks still schematic
     - 0.3
     -
     -
   * - clock_to_data
     - 2.9
     - 3.788
     - 3.693
   * - Split at sae (mV)
     - 250 to 300
     - 699
     - 819

The registers were ctrl's standard cells, and the gate behind them waited a
fixed 0.5 ns more; the wordline was a 0.5 ns pulse.

The rebuilt access
------------------

Port B's address is predecoded at the pins, and the eight predecoded lines,
ren_b and wen_a are registered in access_register, whose clock buffer also
drives the timing generator. The timing generator opens its read and write gates
on a delayed copy of that clock, which must outlast the registers by 0.1 ns at
every corner (row register_lead). The auto-zero end and the precharge release
come from the read gate, rwl_en follows both by 0.2 ns or more (row
wordline_after_autozero), the wordline reaches vdd (row wordline_level), sae
follows the wordline's fall by the RC hold, and the write starts once sae and
the precharge release have ended, with its wordline behind wde (row
write_data_to_wordline). The same terms as above, on commit 91e3aa8
(``signoff sim signoff/linebuffer.toml access``, drawn bitcell and read column
extracted, every other block a schematic with estimated wire loads):

.. list-table::
   :header-rows: 1

   * - Term
     - Plan (ns)
     - ss, -40 C (ns)
     - ss, 85 C (ns)
   * - clk pin to the access register's outputs
     - 0.5
     - 0.497
     - 0.481
   * - to rwl 50%
     - 0.6
     - 0.880
     - 0.944
   * - rwl 50% to sae 50%
     - 0.9
     - 0.975
     - 0.934
   * - sae to dout_b 50%
     - 0.6
     - 0.760
     - 0.780
   * - clock_to_data
     - 2.9 (with 0.3 for drawing)
     - 3.112
     - 3.139
   * - Split at sae (mV)
     - 250 to 300
     - 560
     - 529

The second term holds the two margins: the delayed clock comes 0.16 to 0.23 ns
after re, and rwl_en 0.35 to 0.37 ns after az, where ff needs 0.13 and
0.21 ns. sae to dout_b is the drawn column's own path; the falling output takes
0.15 ns more than the rising one, because q must fall before qb can rise
through the output latch's two series PMOS. The split is larger than the plan's
for the reason in "Wordline pulse and the split at ss and fs".

Access register
---------------

The first register, a transmission-gate master and slave with minimum devices
and a 1/2 um output driver, took 0.575 ns from the clock pin to a falling output
at ss into the 30 fF of a predecoded line. Its output falls when s1 rises through
the slave's PMOS, which opens one inverter after the clock, from a master stage
of two 0.42 um PMOS. Weaker keepers did not help and slowed the clock. A master
stage of 1.68 um, a 1.26 um slave gate, a 3/1.5 um output driver and a 5/10 um
clock buffer brought the worst output to 0.435 ns at ss in a throwaway deck, and
to 0.50 ns in the macro. The register's own set-up, from a sweep of the D edge
against the clock pin in 25 ps steps in a throwaway deck, is at most 0.05 ns at
ss, -40 C and 0.03 ns at ss, 85 C and fs, so addr_b's set-up at the pins is its
predecoder's delay (addr_b_predecode_ns, 0.19 ns at ss on commit 91e3aa8) and
that figure, within the 0.5 ns of the pins' table.

Reset at the first edge of a block bench
----------------------------------------

With the access register in the split and offset benches, no read happened at
the first clock edge at ss. The benches released rst_n through a buf_2 from
0.2 ns, and the register's reset line (about 50 fF) rose only at 0.78 ns, 74 ps
before the buffered clock, so the master stage had not followed D. The benches
now release reset from 0.02 ns through a clock buffer. The macro's benches
release it half a cycle from an edge, as the pins' table asks.

Write wordline lost after a late read
-------------------------------------

The write chain first ran from the delayed clock, with wde waiting for the end
of the read and the write wordline's window ending at a fixed tap of that chain.
When the read ended late, at ss with a long wordline, wde rose after that tap had
fallen and the write wordline never rose, so the row was not written. The
stages that end the write wordline and wde now run from the write start itself
(the AND of the chain's third stage and the end of the read), so the write keeps
its length whatever the read takes.

Wordline enable load
--------------------

The row driver's NAND3 gates and their 44 um of line put about 80 fF on rwl_en,
twice the old decoder's load, and the NOR of rwl_en with reset, with 5 um PMOS
in series, rose too slowly for a short pulse. Each enable is now a NAND3 of its
window's two taps and rst_n into a 12/4 um inverter, so reset still takes the
wordlines down within two gates.

Wordline pulse and the split at ss and fs
-----------------------------------------

The wordline was to stay on until a nominal cell had split the bitlines by about
250 to 300 mV at ss and fs. On the access bench the cell's current develops
about 2.15 mV/ps at ss and 6.8 mV/ps at ff, so 275 mV needs about 0.13 ns of
enable at ss, and the same chain then gives about 0.07 ns at ff. With stage 2 at
minimum length rwl_en stayed high 0.11 ns at ff, 85 C and the wordline peaked at
0.57 of vdd, a runt with 112 mV of split. The pulse is set by gate delays, which
grow about 1.9 times from ff to ss, while the cell's current falls about three
times, so no chain gives 250 to 300 mV at ss with a wordline that reaches vdd at
ff. A replica bitline would end the wordline when a copy of the cell current has
moved a copy of the bitline, which scales the pulse with the cell's current and
shortens it at ff further, so it was not built. Stage 2 is the shortest that
takes the wordline to vdd at every corner (a peak of 1.009 of vdd or more,
row wordline_level), and the split at sae is 510 to 560 mV at ss and fs and
817 mV at ff (run of "The rebuilt access"); on commit dc9ddc9 it is 549 and
523 mV at ss, -40 and 85 C, 514 mV at fs, 516 mV at sf, 667 mV at tt and
826 mV at ff (``signoff sim signoff/linebuffer.toml access`` at each corner,
the access bench's smallest split over both reads). sf, not ff, limits the
pulse: see "Wordline enable at sf". A shorter wordline also lengthens the
latch's resolution: with stage 2 at L 0.15 clock-to-data at ss, 85 C rose from
3.158 to 3.198 ns.

Margins that grow from ff to ss
-------------------------------

The two margins of the read gate bind at ff, where the gates are fastest: the
delayed clock must follow re and we by 0.1 ns, and rwl_en must follow az and
pre_b by 0.2 ns. Both were first chains of standard inverters, which grow about
1.9 times from ff to ss, so ss carried 0.24 and 0.44 ns, and clock-to-data at ss
was 3.42 ns at -40 C and 3.27 ns at 85 C. The delay elements were compared in a
throwaway deck, as the time ratio of ss to ff:

.. list-table::
   :header-rows: 1

   * - Element
     - ss, -40 C over ff, 85 C
   * - four minimum standard inverters
     - 2.03
   * - four standard inverters at L 0.5
     - 1.63
   * - four lvt inverters at L 0.5
     - 1.25
   * - poly resistor into a MIM capacitor, standard inverter after it
     - 2.2 to 2.3
   * - poly resistor into a gate, standard inverter after it
     - 1.75 to 1.85
   * - poly resistor into a gate, lvt inverter after it
     - 1.38 to 1.56
   * - NMOS mirror of ibias discharging a node, inverter after it
     - 1.76 to 1.84

The lvt inverters at long length were slowest hot, so they moved the worst case
to ss, 85 C, where clock-to-data rose to 3.28 ns. A mirror of ibias spends most
of its delay in the switch and the inverter, and loads vbn with the kickback of
every edge. The delayed clock and stage 1 are therefore each a poly resistor
into a gate read by an lvt inverter: the lead is 0.13 ns at ff and 0.16 to
0.18 ns at ss, and rwl_en follows az by 0.21 ns at ff and 0.35 to 0.37 ns at ss
(run of "The rebuilt access").

Slow sense start
----------------

The stage that starts sae detected its RC node with an inverter that also drove
the sense window's 3 um NAND, so it switched on the slow tail of the RC and
added 0.45 ns at ss. The window's NAND is now 1.5 um and drives sae through three
stages tapered by about three, and the hold's capacitance was lowered from
3 x 0.8 to 2 x 0.8 um. The gain at sae at ff fell from 3.42 to 3.34 on the
nominal sample while sae moved 0.15 ns earlier there and 0.2 ns earlier at ss;
at 1.5 x 0.6 um it fell to 2.98, so the hold stays at 2 x 0.8 um. Over ten mismatch
samples at ff the gain at sae is 3.33 on average (``signoff sim
signoff/linebuffer.toml offset --corner ff,sf --samples 10`` on the circuit of
commit 7f7ef1b, 3.56 at sf).

Timing generator wire estimates
-------------------------------

The timing generator first had no wire load on its internal nets. At 1 fF on each
node, 5 um of local wire, clock-to-data at ss rose by 0.25 ns, because the chains'
minimum inverters drive little more than a gate. The estimate is now 0.5 fF, the
2.5 um between neighbouring gates, and the nodes inside a stack, which share
diffusion, carry none. The chains were retuned for the margins after it.

Time step of the access bench
-----------------------------

The access bench capped its time step at 100 ps. At ss, -40 C, clock-to-data was
3.135 ns with that cap, 3.108 ns with 50 ps and 3.093 ns with 25 ps, and at 85 C
3.166 against 3.118 ns with 25 ps; the split at sae moved by up to 25 mV. The
bench now steps at 50 ps, and its sequence was shortened from six cycles to five
(the first read now follows reset, which clears dout_b), so a run costs about a
third more than before.

End of the write
----------------

After the write chain was moved onto the write start, its wordline stages (L 1.5,
1.2 and 1.2 um) kept the write wordline on for 2.4 ns at ss and ended it after
wde at 85 C, so the write drivers let go of the bitlines while the row was
still open. Stages 4 to 7 are now at L 0.8, 1.0, 0.8 and 0.8 and stage 8 at L 1.5:
the write wordline lasts about 1.5 ns at ss and wde ends 0.39 ns (ff) to
0.79 ns (ss) after it (wordline_before_data_end_ns, same run).

ctrl against its Liberty
------------------------

The kit's standard-cell SPICE netlists carry only widths and lengths, with no
junction areas and no wiring, so they run about 40% ahead of their Liberty: a
register path of clkbuf_4 and dfrtp_1 takes about 0.74 ns in ngspice at ss,
-40 C, where the ss_n40C_1v60 Liberty gives about 1.25 ns. ctrl's timing is
therefore signed off by the stock OpenROAD flow at the Liberty slow and fast
corners with a 5% derate, not by the transistor benches. Its constraints give
the inputs 0.3 ns of set-up and 0.35 ns of hold, require a_q and d_q 2.12 ns
after clk (the access bench's 2.72 ns to the first write gate at ss, less
0.6 ns), and the collision flag 0.5 ns before the user's next edge. The flow
gives a worst setup slack of +0.078 ns and a hold slack of +0.141 ns, with no route violations (``signoff sim signoff/linebuffer.toml flow``
on commit 4b589e4).

Latch regeneration without a split
----------------------------------

At ss and fs, with no split, the StrongARM latch does not regenerate within the
sae pulse: set and clear stay below about 0.12 V, so dout_b keeps its last value
until the split exceeds 5 to 27 mV against it. The offset bench's first read of
every search step stores the same bit, so such reads count as correct in one
polarity, and the mean of the two polarities cancels the effect. The split at sae
also steps by about 2.6 mV at ss when the latch decides, likely its kickback
through the preamplifier, so a bracket at ss cannot close below that step.
These were seen in the offset bench's runs while its search was changed; no
change was made for them.

Offset bench runs
-----------------

Each search step of the offset bench was a reset and a two-cycle transient
(about 1.5 s and 0.5 s of a sample's 15 s at tt, with the operating point
another 19%), and a sample took 8.2 steps on average. The split share is now set
with ``alter`` on linear sources, so a reset happens only for a new polarity or
mode, the operating point skips the plain Newton attempt that fails
(``.option noopiter``), and the search starts near the threshold and steps
2.7 mV at a time. Over 30 samples at each corner the bench fell from 0.399 to
0.247 CPU-minutes a sample, every bracket overlaps the one the old search found,
and sigma, mean and gain at sae stay within the 3 mV bracket's resolution of the
old figures (offset sigma 2.72, 2.27, 3.48, 3.54, 2.50 mV at tt, ss, ff, sf, fs,
on commit 7b99edd, whose circuit is that of commit eb471b3).

Write chain with narrow PMOS
----------------------------

To save power the long-channel stages of the write chain took a 0.42 um PMOS
instead of 1.5 um, at the lengths that kept the read chain's stage 4 in place.
The write gate then opened 0.32 ns sooner at ss, -40 C (write_gate_ns 2.40
against 2.72 ns), and the budget it gives ctrl's a_q and d_q would have left
about -0.24 ns of setup slack. Cause: the narrow gates also lightened the load
of each stage's minimum inverter, so the chain ran faster as a whole. Fix: the
lengths of stages 1 to 3 were raised by a fifth and that of stage 8 lowered by
a fifth, chosen on the timing generator alone at ss (a throwaway deck with the
macro's loads estimated on its outputs): wde rises at 2.58 against 2.54 ns,
wwl at 3.09 against 3.03 ns, and they fall at 5.36 against 5.37 ns and 4.34
against 4.38 ns. At fs the write wordline's window is 1.01 ns against 1.17 ns,
and the checkerboard still writes every cell there.

Wordline enable at sf
---------------------

A 5/10 um driver on rwl_en, instead of 4/12 um, ended the read wordline sooner
and brought the split at sae to 371 mV at ss, -40 C and 484 mV at tt, and
power to 2.795 mW, but at sf the wordline peaked at 0.89 of vdd (row
wordline_level). Cause: sf has slow PMOS, so both rwl_en's rise and the row
driver's rise are slowest there, and a pulse that is short at ss is a runt at
sf; rwl_en's width at 50% is about 0.77 of its width at ss over these drivers.
A wider row-driver PMOS does not help, because it slows the wordline's fall.
Fix: rwl_en keeps its 4/12 um driver, and the wordline peaks at 1.01 of vdd at
sf. The split is therefore the one of "Wordline pulse and the split at ss and
fs", and this lever on the power row is spent (see "Power after the rebuild").

Reset bench off the write pulse
-------------------------------

The reset bench dropped reset at a fixed time after edge 2 for each supply,
meant to land in the write wordline's pulse. With the rebuilt access, whose write
starts from its own gate in a cycle without a read, the pulse at fs ran from
26.95 to 28.15 ns and reset fell at 28.82 ns, so the row reset_during_write
passed without cutting a write; the bench printed where reset fell, but nothing
judged it. ss and fs share their supply and temperature, so no fixed time
fits both. Fix: the write wordline itself starts the reset (a 1 mA source into
1 pF that runs while wwl7 is above half of vdd after 24 ns, and reset falls as
that node passes 0.1 V), and a reset that finds the wordline below half of vdd
counts as an error in the row's figure.


Access bench lead-in and decision times
---------------------------------------

The access deck waited 8 ns before its first edge, in reset, at its 50 ps step,
and its deck runs in the access bench at six corners, in the weak-driver fault
and in the model bench. It now starts 3.5 ns later in its own time base, so
reset still rises half a cycle before edge 0: every figure of the access bench
at tt is the same to the printed digit except the split at sae, 513.499 against
513.501 mV, and a run takes 8% fewer steps. The offset and split benches read
dout 4 ns after their second edge instead of 5 ns: at ss the nominal sample's
offset (-0.794 mV) and gain at sae (5.556) are unchanged, and each step runs 7%
shorter. Both comparisons are throwaway ``signoff sim`` runs on working copies.

The CI run of commit 3dc98c7 took 210.6 CPU-minutes (206.2 user and 4.4
system), over the budget of 200, with the access bench at six corners, the
access register in every macro deck and the weak-driver fault running the
access deck at both temperatures. Besides the two cuts above, the fault's row
is now the wordline's peak at ss, -40 C alone (one access run instead of two),
and ``.ci/run`` starts at most four runs at once: one access run of commit
dc9ddc9 at tt took 165.6 s of CPU alone and 178 to 191 s each with five copies
running together (ngspice started as signoff starts it, one thread each).

These cuts were not enough. ``.ci/run`` on a clean clone of commit e938f06 on
this machine took 311.5 CPU-minutes and 83 minutes on 8 cores: the
checkerboard 113.3 (18.9 a run, against 12.7 in the CI run of commit eb471b3),
the offset bench 104.8 (0.70 a sample, against the 0.247 measured when the
search was shortened), the split bench 22.7, the model 22.6, the access bench
18.1 and the reset bench 15.5. The CI run of record of commit 3dc98c7 printed
210.6 CPU-minutes for nearly the same circuit; how much of the difference is
the machine's was not measured, and the budget is over on either. The row
ci:cpu_minutes stands in signoff/pending.

Power after the rebuild
-----------------------

The rebuilt access drew 2.935 mW at tt in the CI run of commit 3dc98c7,
against 2.8 mW, where the drawn core had drawn 2.7992 mW. Before any change
each block's share was measured on the extracted cells: a copy of the
checkerboard deck gave each block its own 0 V source on vdd inside the macro,
and each source's current was averaged over the steady cycles. On the circuit
of commits 91e3aa8 to 3dc98c7 (edges 4 to 12) the read columns drew 1.80 mW,
1.27 of it static, the timing generator 0.605, ctrl and its clock buffer 0.187,
the write drivers 0.162, access_register 0.095, the row drivers 0.062, the
predecoders 0.032 and the cells' own supply 0.015. The table gives the same
split on commit dc9ddc9 (edges 4 to 33, 40 to 270 ns), beside the plan's power
table (``signoff sim signoff/linebuffer.toml checkerboard --corner tt``, on a
working copy of that commit with the 0 V sources added; its power row read
2.82834 mW):

.. list-table::
   :header-rows: 1

   * - Part
     - Plan (mW)
     - Measured on dc9ddc9 (mW)
   * - Built before the rebuild (checkerboard, CI run of commit eb471b3)
     - 2.7992
     - 2.7992
   * - Read columns: static sense amplifiers, latches, outputs and precharge
     -
     - 1.764
   * - Split at tt from 945 mV to about 450 mV, precharge 0.12 to 0.06
     - -0.06
     - split 658 mV at tt; about -0.04 by the split's ratio, not measured
       apart from the columns
   * - access_register and port B's predecoder
     - +0.03
     - 0.086 and 0.012
   * - A faster path from sae to dout_b
     - +0.02
     - 0 (the drawn column is unchanged)
   * - Timing generator and its column-wide lines (0.51 before the rebuild)
     -
     - 0.568
   * - ctrl and its clock buffer (0.19 before)
     -
     - 0.180
   * - Write drivers and write bitlines (0.24 before)
     -
     - 0.153
   * - Row drivers (both ports), port A's predecoder, cells' own supply
     -
     - 0.062, 0.021, 0.022
   * - Reference current into ibias
     -
     - 0.018
   * - Total
     - 2.79
     - 2.886 in the window, 2.828 over the power row's edges 2 to 35

The plan booked 0.03 mW for access_register and nothing for the timing
generator, which the rebuild enlarged; together they cost about 0.15 mW more
than the plan. Three levers were tried, one on each of the largest terms:

- Timing generator and write side. The long-channel stages of both chains took
  0.42 um PMOS, the sae, pre_b, azb, rwl_en and wwl_en drivers one size
  smaller, the register clock inverters minimum width, the write drivers
  1.2 um stacks and 0.6 um pull-ups, and the row gates' en PMOS 1.5 um:
  2.833 mW (working copy). The read-side part of it moved the offset at ff:
  over the first 10 samples sigma rose from 3.57 to 4.86 mV, and sample 2 from
  0.97 to 6.30 mV. Taking back the input pair's tail, the az, azb and pre_b
  drivers, the sae driver, stage 4, the register's clock or the offset bench's
  decision time one at a time each left sample 2 within 1 mV of 6.3 mV, and
  taking back stage 1 alone brought it to 3.08 mV, so the residual offset
  follows the read path's timing at the 10 ps level. The read side went back
  to its timing before this work; the write chain (retuned, "Write chain with
  narrow PMOS"), the write drivers, the register clock and the wwl_en driver
  stayed.
- Read bitlines. A shorter read wordline brought the split at sae at tt from
  657 to 484 mV and power to 2.795 mW, but left the wordline at 0.89 of vdd at
  sf ("Wordline enable at sf").
- Static sense amplifiers. The input pair's tail went from 4.6 to 4.4 um, about
  1.1 uA less in each column by the mirror ratio; the offset at ff over 10
  samples is then 4.03 mV (sigma) with a gain at sae of 3.25 (mean). At 4.2 um
  the gain at sae at ff fell to 3.12 (mean of 10 samples, sigma 4.04 mV), A1 at
  sf to 4.22 (bias bench) and clock_to_data at ss, 85 C stayed 3.123 ns; by the
  mirror ratio it would save about 33 uW more, which would leave power about
  5 uW under the limit, but its checkerboard run was stopped unfinished so that
  CI had the machine, so the tail stays at 4.4 um and the power row is pending
  (working copies of commit dc9ddc9).

The lever left is the one the plan names: a sense bias that tracks its loads,
and a loop gain bought with less auxiliary current, so that the static current
falls without the gain at sae at ff and A1 at sf, which the tail cut above
spends.
