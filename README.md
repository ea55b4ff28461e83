# ladport-linebuffer

ladport-linebuffer is a 16-word by 16-bit two-port SRAM line buffer for the
readout path of a CMOS image sensor, in SKY130 at 1.8 V. Port A writes one
whole row while port B reads another row, both launched by the same rising
clock edge at 125 MHz. Each row holds one word, so there is no column
multiplexer. Every column senses its read bitline pair with a sense amplifier
that stores and cancels its own offset between reads.

```
   wen_a addr_a din_a                      ren_b  addr_b
     |     |     |                           |      |
 +---v-----v-----v----------+                |  +---v--------+
 | ctrl (routed): port A    |--> collision   |  | predecoder |
 | address and data regs,   |                |  +---+--------+
 | collision flag           |              +-v------v------+
 +--+---------+-------------+   wen_a ---->|access_register|<-- clk
    | a_q     | d_q                        +--+---------+--+
 +--v-------+ +v------+    we, re, clk_buf    |         | predecoded
 |predecoder| |write  |  +--------------------+    +----v------+
 |row_driver| |drivers|  |  +---------------+      |row_driver |
 |  port A  | |       |  +->|  timing_gen   |      |  port B   |
 +--+-------+ +-+-----+     +-+-----------+-+      +----+------+
    |  ^        ^   wde       |           | rwl_en   ^   |
    |  +--------+-------------+           +----------+   |
    |  wwl_en   |                                        |
    | wwl       | wbl, wblb                              | rwl
 +--v-----------v----------------------------------------v--+
 |                  array: 16 x 16 bitcell                  |
 +----------------------------+-----------------------------+
                              | rbl, rblb
 az, azb, pre_b, sae ---> 16 x read_column (precharge, sense_amp) ---> dout_b
                              ^ vbn
               ibias ---> sense_bias
```

Every access starts from one clock buffer inside access_register, which
registers port B's predecoded address, ren_b and wen_a at transistor level and
also clocks the timing generator, so each gate that waits for a register shares
its clock path. ctrl, a standard-cell block placed and routed by the stock
flow, keeps port A's address and data registers and the collision flag. A read
comes first in every cycle. The timing generator ends the auto-zero phase and
releases the precharge straight from the registered read enable, raises the
read wordline to vdd behind them, holds the split while the preamplifier
settles and fires the sense latch, and only then drives the write bitlines and,
behind them, the write wordline, so the full swing of a write never falls in a
read's sensing window. Between reads the preamplifier outputs are fed back onto
the gates of an auxiliary pair, which holds the correction for the column's own
offset. clk and rst_n also reach ctrl, whose own copies of the enables and of
addr_b feed only the collision compare.

## Results

The figures of the rows and of the access events below come from one whole
`signoff run signoff/linebuffer.toml`, made by `.ci/run` on a clean clone of
commit eb471b3, whose verdict was SIGNOFF OPEN (the bitcell and the read
column each ended in SIGNOFF PASS). Offset and split figures are taken over 30
mismatch samples with signoff's fixed seeds. The datasheet
(`doc/datasheet.rst`) gives the same rows with their margins, the power at
every corner, the model's terms, the offset budget, the crossings and what is
not checked.

The bitcell and the read column are drawn, and signoff simulates their
extraction (capacitance only) wherever a deck holds them. The run's netlists
show which benches hold which:

| Bench | Extracted | Schematic |
|---|---|---|
| checkerboard, access, reset, powerup | bitcell (all 256), read column (all 16) | timing generator, decoders, write drivers, sense bias, ctrl |
| split | bitcell (16 on the bitlines, 15 more on the wordline), read column | timing generator, decoder, sense bias |
| offset | bitcell (one on the bitlines, 15 more on the wordline) | precharge and sense amplifier, as the specification states, with the extracted column's wire loads added to their nets; timing generator, decoder, sense bias |
| loop, bias | | sense amplifier and sense bias, with the same wire loads |
| snm | bitcell | |
| decoder | | decoder |
| model | bitcell, read column (in the column deck and the whole-macro run) | every other block, each in its own deck |
| logic | the same block decks at tt, then the model in Icarus | |
| flow | | ctrl through the stock OpenROAD flow |

signoff labels every row "on the schematic" because some cells of each deck
have no layout. The Source column says whether the drawn cells' extraction was
in the run.

| Row | Limit | Result | Where | Source | Status |
|---|---|---|---|---|---|
| function_typical: checkerboard errors | 0 bits | 0 | tt | extraction | met |
| checkerboard: errors at every corner | 0 bits | 0 | tt, ss, ff, sf, fs | extraction | met |
| idle_floating: floating nodes | 0 | 0 | tt, ss, ff, sf, fs | extraction | met |
| clock_to_data | at most 3.5 ns | 3.79 / 3.69 ns | ss, 1.62 V, -40 / 85 C | extraction | missed |
| offset_sigma (30 samples) | at most 5 mV | 2.94 / 2.12 / 3.51 / 3.40 / 2.30 mV | tt / ss / ff / sf / fs | schematic sense amplifier | met |
| min_split (30 samples) | at most 50 mV | 6.83 mV worst sample | tt | extraction | met |
| loop_phase_margin | at least 45 deg | 85.7 deg lowest | ss (tt 92.3, ff 97.2, sf 93.9, fs 89.1) | schematic | met |
| read_snm | at least 120 mV | 348.5 mV | ff, 1.62 V, 85 C | extraction | met |
| power | at most 2.8 mW | 2.7992 mW | tt | extraction | met |
| model_agreement | at most 15% | 1.34 / 1.32 / 1.64 / 2.10 / 0.57% | tt / ss / ff / sf / fs | model against extraction | met |
| logic_bench | 0 failures | 0 of 9,884 checks | tt figures | model in Icarus | met |
| logic_reset | 0 bits | 0 of 17 | tt figures | model in Icarus | met |
| logic_setup_slack | at least 0 ns | +0.0016 ns | Liberty slow and fast, 5% derate | stock OpenROAD flow | met |
| logic_hold_slack | at least 0 ns | +0.108 ns | Liberty slow and fast, 5% derate | stock OpenROAD flow | met |
| logic_route_violations | 0 | 0 | | stock OpenROAD flow | met |
| checkerboard_200mhz (stretch) | 0 bits | 0 | tt, 5 ns period | extraction | met |
| offset_sigma_2mv (stretch) | at most 2 mV | 3.51 mV worst | ff | schematic sense amplifier | missed |
| preamp_gain (own) | at least 4 | 5.18, 6.19, 4.42, 4.41, 5.92 | tt, ss, ff, sf, fs | schematic | met |
| loop_gain (own) | at least 3 | 3.55, 4.00, 3.10, 3.07, 3.84 | tt, ss, ff, sf, fs | schematic | met |
| input_headroom (own) | at least 50 mV | 199, 205, 218, 116, 267 mV | tt, ss, ff, sf, fs | schematic | met |
| autozero_settling (own) | at most 1.5 ns | 1.15, 1.04, 1.18, 1.32, 0.94 ns | tt, ss, ff, sf, fs | schematic | met |
| decoder_errors (own) | 0 | 0 | every corner | schematic | met |
| powerup_errors (own) | 0 bits | 0 | tt | extraction | met |
| split_at_sae (own) | at least 100 mV | 945, 593, 1231, 882, 663 mV | tt, ss, ff, sf, fs | extraction | met |
| reset_during_write (own) | 0 bits | 0 | every corner | extraction | met |
| gain_at_sae (own, mean of 30 samples) | at least 3 | 3.95, 5.26, 3.18, 3.33, 5.05 | tt, ss, ff, sf, fs | schematic sense amplifier | met |
| offset_mean (own, 30 samples) | -3 to 3 mV | -1.20, -0.48, -1.69, -1.20, -0.54 mV | tt, ss, ff, sf, fs | schematic sense amplifier | met |
| azb_before_az (own) | at least 0 ns | 0.091, 0.130, 0.077, 0.108, 0.106 ns lowest | tt, ss, ff, sf, fs | schematic | met |
| write_after_sense (own) | at least 0.1 ns | 0.40 / 0.39 ns | ss, -40 / 85 C | extraction | met |

The planted faults are caught where they can be: the auto-zero switch on the
opposite gate fails loop_phase_margin, and the collision flag that ignores the
enables makes the logic bench count 364 failures. The weak
wordline driver moves clock-to-data at ss from 3.79 to 3.89 ns, but
clock_to_data fails without it too, so it stands in `signoff/pending`.

The access bench gives the time of each event from the rising edge at the clk
pin, at ss and 1.62 V, on the extracted cells (same run):

| Event | -40 C (ns) | 85 C (ns) |
|---|---|---|
| Registered enables | 0.74 | 0.70 |
| pre_b rises, az falls | 1.30, 1.37 | 1.24, 1.32 |
| rwl at 10% | 1.85 | 1.71 |
| rwl at 50% | 2.00 | 1.85 |
| rwl falls | 2.50 | 2.45 |
| sae rises | 3.10 | 2.96 |
| dout_b at 50% (worst bit) | 3.79 | 3.69 |
| pre_b falls, sae falls, az rises | 3.82, 3.84, 4.17 | 3.84, 3.86, 4.18 |
| wde rises | 4.24 | 4.25 |
| wwl pulse | 4.18 to 5.90 | 4.13 to 6.19 |
| wde falls | 6.08 | 6.35 |

sae fires after the read wordline has fallen, behind a hold whose RC tracks
the preamplifier's own, so that the preamplifier settles on a held split
before the latch decides. That gives a gain at sae of 3.2 to 5.3 where the
first cut had 0.6 to 1.3, and it costs clock-to-data at ss. The write
wordline still rises 0.05 to 0.10 ns before wde at ss.

Checkerboard power at the other corners is 2.2352 mW at ss, 3.4989 mW
at ff, 2.27599 mW at sf and 2.31323 mW at fs, and 3.7012 mW at tt
with a 5 ns period. The power row is met with 0.8 uW to spare; the
design notes give the measured power budget and the attempts.

![Clock-to-data against temperature at ss](doc/c2d_temperature.png)
![Power against frequency at tt](doc/power_frequency.png)
![Offset sigma against its budget](doc/offset_budget.png)

The three pictures come from the sweeps of `make c2d-plot` (commit 6a3465c),
`make power-plot` (on the circuit of commit d6644b8) and `make budget-plot`
(on the sense amplifier of commit 0f3ed10, with the offset search's earlier
1 mV bracket); their captions in the datasheet give every point.

The split bench (one nominal read on the extracted column, with 16 extracted
cells on its bitlines and the row's other 15 on its wordline) agrees with the
checkerboard's smallest split at sae within 4.1% at every corner:

| Corner | split bench (mV) | checkerboard (mV) |
|---|---|---|
| tt | 992 | 956 |
| ss | 615 | 607 |
| ff | 1221 | 1234 |
| sf | 913 | 884 |
| fs | 626 | 653 |

The split bench figures come from `signoff sim signoff/linebuffer.toml split
--corner tt,ss,ff,sf,fs --samples 0` on commit 40d083e, the checkerboard's
from the checkerboard run on the same commit. With an estimated 47 fF on its
wordline instead of the 15 cells the bench had read 18 to 44% low; the design
notes say how the estimate was found to be 40% high.

The offset before and after cancellation for one mismatch sample (tt, seed 1:
4.77 mV without auto-zero, 0.79 mV with it), from `make offset-plot` on the
commit that follows a9a020f (schematic sense amplifier). The earlier picture's
rerun did not hold the sample's mismatch; the design notes say why.

![Offset before and after cancellation](doc/offset_before_after.png)

### Corner crossings

`make crossings` runs the bias, loop and offset benches once, on the nominal
sample, at the crossings below (run on commit 40d083e):

| Crossing | A1 | T | Headroom (mV) | Phase margin (deg) | Settling (ns) | Gain at sae | Offset (mV) |
|---|---|---|---|---|---|---|---|
| ss, 85 C, high resistance | 4.64 | 3.11 | 85 | 93.6 | 1.45 | 3.71 | 0.00 |
| sf, 85 C, high resistance | 3.94 | 2.75 | 42 | 97.4 | 1.57 | 2.77 | -0.86 |
| ff, -40 C, 1.98 V | 5.40 | 3.65 | 331 | 93.5 | 0.94 | 3.98 | -0.96 |
| tt, 1.62 V | 5.09 | 3.44 | 189 | 91.4 | 1.12 | 4.31 | -0.46 |
| tt, 1.98 V | 5.27 | 3.63 | 212 | 93.1 | 1.18 | 3.74 | -0.89 |

sf at 85 C with high resistance misses the gain, loop gain, headroom, settling
and gain at sae limits. The design notes say why and what the fix would be.

### Drawn cells

| Cell | Size (um) | Area (um2) | Checks |
|---|---|---|---|
| bitcell | 5.00 x 2.74 | 13.70 | drc, lvs, pex and read_current pass (`signoff run signoff/bitcell.toml`) |
| read_column | 5.00 x 79.30 | 396.48 | drc, lvs, pex and column_decision pass, and the swapped-drain fault is caught (`signoff run signoff/read_column.toml`) |

Sixteen bitcells stack on each read column at the same 5.00 um pitch. The
pictures are drawn from the built GDS by `make layout-plots`:

![Bitcell](doc/bitcell_layout.png) ![Read column](doc/read_column_layout.png)

Rows that are not met, and the parts that are not built yet, are listed in
`signoff/pending` with their best figures. The design notes
(`doc/design_notes.rst`) record the measured budgets of the sense amplifier and
of power, the attempts made on the sense amplifier, on clock-to-data and on
power, and each design failure met.

## Pins

| Pin | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | Clock. Every access starts on its rising edge. |
| rst_n | input | 1 | Asynchronous reset, active low. Clears every register and output latch (dout_b reads 0) and forces both wordline enables low. |
| wen_a | input | 1 | Port A write enable |
| addr_a | input | 4 | Port A row address |
| din_a | input | 16 | Port A write data |
| ren_b | input | 1 | Port B read enable |
| addr_b | input | 4 | Port B row address |
| dout_b | output | 16 | Port B read data. Changes only after a read has been sensed and holds until the next read. |
| collision | output | 1 | High for the cycle after an edge that sampled both enables high with equal addresses. It is computed from the registered enables and addresses, so sample it at the next rising edge. |
| ibias | input | 1 | Sense bias current, 10 µA sunk by the macro from a source on vdd |
| vdd, vss | supply | | 1.62 to 1.98 V |

Inputs need 0.3 ns of set-up and 0.35 ns of hold at the slow corner, and
addr_b needs 0.5 ns of set-up: it passes port B's predecoder before the access
register, 0.19 ns at ss, -40 C (addr_b_predecode_ns of the access bench), and
the register's own set-up is 0.05 ns or less at ss (a sweep of the D edge in
25 ps steps, recorded in the design notes). After
vdd and ibias are up, hold rst_n low for 200 ns while vbn charges, and release
it away from a rising clock edge. When both ports name the same row in one
cycle, the read returns the old word and collision is raised.

## Running it

You need ngspice, Yosys, Magic, Icarus Verilog, OpenROAD with the
OpenROAD-flow-scripts in `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`,
Python 3 with the packages in `requirements.txt`, and `signoff`, the project's
sign-off tool.
Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in
`SIGNOFF OPEN` has every failure on the pending list and is not signed off.

Run the checkerboard at the typical corner (builds the generated netlists
first):

    pip install -r requirements.txt && make checkerboard

Run the measurement tests, as CI does:

    pip install -r requirements.txt && make test

`.ci/run` builds everything from source (the generated netlists and both
drawn cells, with `make all`), runs the tests, runs `signoff run` on each
configuration in `signoff/` and prints `signoff/pending`.

The model, logic and flow benches are commands that signoff runs like any
other bench: `python3 -m lbmeas.model_bench` (block decks, the model in
Icarus and a short run of the whole macro), `bash tb/run.sh` (the logic bench
and reset test) and `bash flow/ctrl.sh` (ctrl through the stock OpenROAD flow
in `$FLOW_HOME`). Run one of them at one corner with, for example, `signoff
sim signoff/linebuffer.toml model --corner ss`.

Outside CI, `make crossings` runs the sense amplifier's benches at the corner
crossings, `make offset-plot` redraws the offset picture, `make c2d-plot`,
`make power-plot` and `make budget-plot` run the datasheet's sweeps and draw
their curves, and `make layout-plots` draws the pictures of the drawn cells
(with `$PYTHON_EXE`, a Python that has the klayout module).

## CPU time

The whole of `.ci/run` on a clean clone of commit eb471b3 took 46 minutes on
8 cores, with five runs in parallel because of memory (below), and 190
CPU-minutes of user and system time for the script and everything it
started, which `.ci/run` prints at its end (`times`). The table gives each
bench's time, one core's time from the start to the end of every
single-threaded run, as `.ci/run` prints it after each configuration and for
each planted fault (`python3 -m lbmeas.runtimes`). The flow runs on one core
for the same reason.

| Configuration | Bench | Runs | CPU-minutes |
|---|---|---|---|
| linebuffer | checkerboard | 6 | 76.2 |
| linebuffer | offset | 150 | 59.4 |
| linebuffer | model | 5 | 15.6 |
| linebuffer | reset | 5 | 11.8 |
| linebuffer | split | 30 | 11.8 |
| fault weak_wordline_driver | access | 2 | 5.2 |
| linebuffer | access | 2 | 3.3 |
| linebuffer | flow | 1 | 2.0 |
| linebuffer | powerup | 1 | 1.9 |
| linebuffer | logic | 1 | 1.0 |
| fault collision_enables | logic | 1 | 1.0 |
| linebuffer | decoder | 5 | 0.6 |
| fault autozero_switch | loop | 5 | 0.2 |
| read_column | read_column_decision | 5 | 0.2 |
| linebuffer | bias | 5 | 0.1 |
| linebuffer | loop | 5 | 0.1 |
| bitcell | read | 5 | 0.0 |
| linebuffer | snm | 1 | 0.0 |
| Total | | 235 | 190.4 |

The same six checkerboard runs took between 62 and 74 CPU-minutes in three CI
runs of the same circuit, so a run's time moves with the machine by a tenth or
more; the design notes give the changes that brought CI under its 200
CPU-minutes. DRC, LVS and extraction of the two cells take under a minute.

A run of the whole macro holds about 3.5 GB of memory, so `.ci/run` starts
one parallel run for each 4 GB that is free.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | One hand-written subcircuit for each block. `array.spice` is written by `gen_array.py`, `ctrl.spice` by `ctrl_spice.py` from the Yosys netlist. |
| layout/ | Magic Tcl scripts that draw the bitcell and the read column from the kit's device generators, and `plot.py`, which draws a PNG of a built GDS |
| rtl/ | Control logic in SystemVerilog and its Yosys script |
| model/ | Real-number SystemVerilog model of both ports, and the testbench that times its access |
| tb/ | Logic testbench and reset test around the model, and the script that runs them |
| flow/ | Stock OpenROAD flow of ctrl: script, configuration, constraints and post-CTS hook |
| benches/ | ngspice decks, one for each bench, and two files that several decks include: `row_wordline.inc`, the wordline's other 15 cells (split, offset), and `sense_amp_wires.inc`, the sense amplifier's wire loads (offset, bias, latch) |
| lbmeas/ | Measurements that a deck cannot make (noise margins, idle probes, loop gain, checkerboard errors, the offset budget and plot), the model bench and its block decks, and the datasheet's curves, with tests in tests/ |
| signoff/ | Configurations of the macro and of the two drawn cells, locked limits and the pending list |
| crossings/ | Configuration of the sense amplifier's corner crossings, run by `make crossings` outside CI |
| tests/faults/ | Deliberate test bugs that signoff applies to a copy, each of which a check must catch |
| doc/ | Datasheet, design review table, design notes and the datasheet's pictures |
