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
and the offset sigma is 11.0 mV at tt over six samples against 5 mV. This is
the failure that the second review predicted for the plan's timing.
