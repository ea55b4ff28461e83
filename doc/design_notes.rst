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
attempts made against it are listed under "Offset attempts" below; the row
stays open.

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

The latch offset is set mainly by the cross-coupled NMOS pair, not by the latch
input pair. A longer input pair (L 0.6) gained nothing and a longer
cross-coupled pair made it worse. The cross-coupled NMOS is now W 8 in eight
fingers and the PMOS W 4, which took the offset sigma at tt from 6.5 to 4.8 mV
with the later sae.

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
