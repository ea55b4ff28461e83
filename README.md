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

The figures of the rows below come from one whole `signoff run
signoff/linebuffer.toml`, made by `.ci/run` on a clean clone of commit
e938f06, whose verdict was SIGNOFF OPEN (the bitcell and the read column each ended
in SIGNOFF PASS). Offset and split figures are taken over 30 mismatch samples
with signoff's fixed seeds. The datasheet (`doc/datasheet.rst`) gives the same
rows with their margins, the model's terms, the offset budget, the crossings
and what is not checked.

The bitcell and the read column are drawn, and signoff simulates their
extraction (capacitance only) wherever a deck holds them. The run's netlists
show which benches hold which:

| Bench | Extracted | Schematic |
|---|---|---|
| checkerboard, access, reset, powerup | bitcell (all 256), read column (all 16) | access register, predecoders, row drivers, timing generator, write drivers, sense bias, ctrl |
| split | bitcell (16 on the bitlines, 15 more on the wordline), read column | access register, timing generator, row driver, sense bias |
| offset | bitcell (one on the bitlines, 15 more on the wordline) | precharge and sense amplifier, as the specification states, with the extracted column's wire loads added to their nets; access register, timing generator, row driver, sense bias |
| loop, bias | | sense amplifier and sense bias, with the same wire loads |
| snm | bitcell | |
| decoder | | predecoder, access register and row driver |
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
| clock_to_data | at most 3.5 ns | 3.082 / 3.123 ns | ss, 1.62 V, -40 / 85 C | extraction | met |
| offset_sigma (30 samples) | at most 5 mV | 3.06 / 2.41 / 3.89 / 3.43 / 2.63 mV | tt / ss / ff / sf / fs | schematic sense amplifier | met |
| min_split (30 samples) | at most 50 mV | 11.14 mV worst sample | tt | extraction | met |
| loop_phase_margin | at least 45 deg | 85.5 deg lowest | ss (tt 92.2, ff 97.1, sf 93.5, fs 89.1) | schematic | met |
| read_snm | at least 120 mV | 348.5 mV | ff, 1.62 V, 85 C | extraction | met |
| power | at most 2.8 mW | 2.8292 mW | tt | extraction | missed (pending) |
| model_agreement | at most 15% | 0.90 / 1.68 / 1.25 / 0.87 / 0.88% | tt / ss / ff / sf / fs | model against extraction | met |
| logic_bench | 0 failures | 0 of 9,884 checks | tt figures | model in Icarus | met |
| logic_reset | 0 bits | 0 | tt figures | model in Icarus | met |
| logic_setup_slack | at least 0 ns | +0.074 ns | Liberty slow and fast, 5% derate | stock OpenROAD flow | met |
| logic_hold_slack | at least 0 ns | +0.141 ns | Liberty slow and fast, 5% derate | stock OpenROAD flow | met |
| logic_route_violations | 0 | 0 | | stock OpenROAD flow | met |
| checkerboard_200mhz (stretch) | 0 bits | 0 | tt, 5 ns period | extraction | met |
| offset_sigma_2mv (stretch) | at most 2 mV | 3.89 mV worst | ff | schematic sense amplifier | missed |
| preamp_gain (own) | at least 4 | 5.03, 6.01, 4.28, 4.33, 5.71 | tt, ss, ff, sf, fs | schematic | met |
| loop_gain (own) | at least 3 | 3.59, 4.08, 3.13, 3.14, 3.89 | tt, ss, ff, sf, fs | schematic | met |
| input_headroom (own) | at least 50 mV | 216, 222, 232, 131, 284 mV | tt, ss, ff, sf, fs | schematic | met |
| autozero_settling (own) | at most 1.5 ns | 1.15, 1.01, 1.18, 1.31, 0.95 ns | tt, ss, ff, sf, fs | schematic | met |
| decoder_errors (own) | 0 | 0 | every corner | schematic | met |
| powerup_errors (own) | 0 bits | 0 | tt | extraction | met |
| split_at_sae (own) | at least 100 mV | 660, 514, 816, 532, 485 mV | tt, ss, ff, sf, fs | extraction | met |
| reset_during_write (own) | 0 bits | 0, reset inside the write wordline pulse | every corner | extraction | met |
| gain_at_sae (own, mean of 30 samples) | at least 3 | 3.92, 5.37, 3.23, 3.51, 4.90 | tt, ss, ff, sf, fs | schematic sense amplifier | met |
| offset_mean (own, 30 samples) | -3 to 3 mV | -0.89, -0.60, -1.76, -1.11, -0.42 mV | tt, ss, ff, sf, fs | schematic sense amplifier | met |
| azb_before_az (own) | at least 0 ns | 0.065, 0.092, 0.054, 0.079, 0.074 ns lowest | tt, ss, ff, sf, fs | schematic | met |
| write_after_sense (own) | at least 0.1 ns | 0.463 / 0.434 ns | ss, -40 / 85 C | extraction | met |
| register_lead, register_lead_slow (own) | at least 0.1 ns | 0.126, 0.131 / 0.157, 0.120, 0.126, 0.144 ns | tt, ss -40 / 85 C, ff, sf, fs | extraction | met |
| wordline_after_autozero (own, both rows) | at least 0.2 ns | 0.265, 0.346 / 0.365, 0.215, 0.348, 0.253 ns | tt, ss -40 / 85 C, ff, sf, fs | extraction | met |
| wordline_level, wordline_level_cold, wordline_level_hot (own) | at least 0.98 of vdd | 1.010, 1.036 / 1.016, 1.012, 1.003, 1.010 | tt, ss -40 / 85 C, ff, sf, fs | extraction | met |
| write_data_to_wordline (own, both rows) | at least 0.1 ns | 0.409, 0.610 / 0.584, 0.325, 0.494, 0.492 ns | tt, ss -40 / 85 C, ff, sf, fs | extraction | met |

The planted faults are caught: the auto-zero switch on the opposite gate fails
loop_phase_margin, the collision flag that ignores the enables fails the logic
bench, the swapped auxiliary drain fails the read column's LVS, and the
half-width wordline driver leaves the read wordline at 0.921 of vdd at ss,
-40 C, which fails wordline_level_cold. With clock_to_data at 3.1 ns the weak
driver no longer fails it (3.077 against 3.082 ns at ss, -40 C), since sae is
timed from the wordline's end; the design notes say so.

Power is the one row missed: 2.8292 mW at tt against 2.8 mW. The rebuilt
access's register and timing generator cost about 0.15 mW more than the plan
booked, and the three attempts in the design notes ("Power after the
rebuild") leave the static sense amplifiers, through a bias that tracks its
loads, as the lever. It stands in `signoff/pending`.

The access bench gives the time of each event from the rising edge at the clk
pin, at ss and 1.62 V, beside the plan's budget (the access bench in the same
run; each term is printed by the bench):

| Event | Plan (ns) | -40 C (ns) | 85 C (ns) |
|---|---|---|---|
| Access register's outputs (latest) | 0.5 | 0.49 | 0.48 |
| pre_b rises, az falls | | 0.77, 0.83 | 0.79, 0.86 |
| rwl_en rises | | 1.18 | 1.23 |
| rwl at 10%, at 50% | 1.1 (50%) | 1.29, 1.35 | 1.35, 1.40 |
| rwl falls (50%) | | 1.61 | 1.71 |
| sae rises | 2.0 | 2.32 | 2.34 |
| dout_b at 50%, worst bit (clock_to_data) | 2.6, and 2.9 with 0.3 for the blocks still to be drawn | 3.08 | 3.12 |
| sae falls, pre_b falls, az rises | | 3.49, 3.50, 3.93 | 3.50, 3.50, 3.92 |
| wde rises | | 3.95 | 3.94 |
| wwl pulse | | 4.56 to 5.99 | 4.52 to 5.97 |
| wde falls | | 6.79 | 6.77 |

The second term, from the registers to the wordline, holds the 0.2 ns that
rwl_en must follow the auto-zero's end at ff, which grows to about 0.35 ns at
ss; the design notes give the terms at both temperatures and each lead.

![Clock-to-data against temperature at ss](doc/c2d_temperature.png)
![Power against frequency at tt](doc/power_frequency.png)
![Offset sigma against its budget](doc/offset_budget.png)

The three pictures come from the sweeps of `make c2d-plot` (commit 6a3465c),
`make power-plot` (on the circuit of commit d6644b8) and `make budget-plot`
(on the sense amplifier of commit 0f3ed10, with the offset search's earlier
1 mV bracket); their captions in the datasheet give every point. All three
come from before the rebuilt access: the clock-to-data curve lies about
0.7 ns above today's figures, and the sweeps were not rerun for this commit.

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
| read_column | 5.00 x 79.10 | 395.48 | drc, lvs, pex and column_decision pass, and the swapped-drain fault is caught (`signoff run signoff/read_column.toml` in the CI run of commit e938f06; the narrower input-pair tail took 0.2 um off its height) |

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

Inputs need 0.3 ns of set-up at the pins. Change every input at the falling
edge of clk, as every bench here does, and launch inputs from registers on the
falling edge. The 0.35 ns hold with which ctrl's flow is signed off assumes an
ideal edge at the clk pin and is not enough: with clk from a clkbuf_4 that also
clocked the 16 output registers, inputs that changed a little over 0.35 ns
after the rising edge wrote wrong words at the slow corner, and inputs straight
from registers on the clk net wrote wrong words at the typical corner. addr_b
needs 0.5 ns of set-up: it passes port B's predecoder before the access
register, 0.19 ns at ss, -40 C (addr_b_predecode_ns of the access bench), and
the register's own set-up is 0.05 ns or less at ss (a sweep of the D edge in
25 ps steps, recorded in the design notes). After vdd and ibias are up, hold
rst_n low for 200 ns while vbn charges, and release it away from a rising clock
edge. When both ports name the same row in one cycle, the read returns the old
word and collision is raised.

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

The whole of `.ci/run` on a clean clone of commit e938f06 took 83 minutes on
8 cores, with at most four runs in parallel (below), and 311.5 CPU-minutes of
user and system time for the script and everything it started (306.4 user,
5.2 system), which `.ci/run` prints at its end (`times`). That is over the
budget of 200 CPU-minutes, and it stands in `signoff/pending`. The table gives
each bench's time, one core's time from the start to the end of every
single-threaded run, as `.ci/run` prints it after each configuration and for
each planted fault (`python3 -m lbmeas.runtimes`). The flow runs on one core
for the same reason.

| Configuration | Bench | Runs | CPU-minutes |
|---|---|---|---|
| linebuffer | checkerboard | 6 | 113.3 |
| linebuffer | offset | 150 | 104.8 |
| linebuffer | split | 30 | 22.7 |
| linebuffer | model | 5 | 22.6 |
| linebuffer | access | 6 | 18.1 |
| linebuffer | reset | 5 | 15.5 |
| linebuffer | decoder | 5 | 2.6 |
| fault weak_wordline_driver | access | 1 | 2.4 |
| linebuffer | powerup | 1 | 2.3 |
| linebuffer | flow | 1 | 1.4 |
| fault collision_enables | logic | 1 | 1.3 |
| linebuffer | logic | 1 | 1.2 |
| fault autozero_switch | loop | 5 | 0.3 |
| read_column | read_column_decision | 5 | 0.3 |
| linebuffer | loop | 5 | 0.2 |
| linebuffer | bias | 5 | 0.1 |
| bitcell | read | 5 | 0.1 |
| linebuffer | snm | 1 | 0.0 |
| Total | | 238 | 309.2 |

The CI run of record of commit 3dc98c7, whose circuit differs from this one
only in the trims of the design notes ("Power after the rebuild"), printed
210.6 CPU-minutes and 49 minutes; how much of the difference is the machine's
was not measured. The cuts made here (the access deck's lead-in, the block
benches' decision time, the weak-driver fault on one run, at most four runs at
once) did not bring CI under its budget. The checkerboard (18.9 minutes a run,
against 12.7 in the CI run of commit eb471b3) and the offset bench take 70% of
the total; cutting a macro run's memory and the longest benches is the next
piece of work.

A run of the whole macro holds about 3.8 GB of memory, so `.ci/run` starts
one parallel run for each 4 GB that is free, and at most four.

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
