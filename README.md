# ladport-linebuffer

ladport-linebuffer is a 16-word by 16-bit two-port SRAM line buffer for the
readout path of a CMOS image sensor, in SKY130 at 1.8 V. Port A writes one
whole row while port B reads another row, both launched by the same rising
clock edge at 125 MHz. Each row holds one word, so there is no column
multiplexer. Every column senses its read bitline pair with a sense amplifier
that stores and cancels its own offset between reads.

```
          clk  rst_n  wen_a addr_a din_a  ren_b addr_b
           |     |      |     |     |      |     |
         +-v-----v------v-----v-----v------v-----v-+
         |  ctrl: input registers, collision flag  |--> collision
         +---+--------+----------+------------+----+
       we, re|     a_q|       d_q|         b_q|
     +-------v----+ +-v-------+ +v----------+ +v--------+
clk->| timing_gen | |row_dec A| |16 x write | |row_dec B|
     +--+---------+ +----+----+ |  driver   | +----+----+
        |                | wwl  +-----+-----+      | rwl
        | wwl_en, wde,   |            | wbl, wblb  |
        | rwl_en, az,  +-v------------v------------v-+
        | pre_b, sae   |   array: 16 x 16 bitcell     |
        |              +--------------+---------------+
        |                             | rbl, rblb
        +---------------> 16 x read_column (precharge, sense_amp) --> dout_b
                                      ^ vbn
                    ibias --> sense_bias
```

A read comes first in every cycle. The timing generator ends the auto-zero
phase, releases the precharge, raises the read wordline and fires the sense
latch, and only then drives the write bitlines and the write wordline, so the
full swing of a write never falls in a read's sensing window. Between reads
the preamplifier outputs are fed back onto the gates of an auxiliary pair,
which holds the correction for the column's own offset.

## Results

The figures of the rows and of the access events below come from one whole
`signoff run signoff/linebuffer.toml`, made by `.ci/run` on a clean clone of
commit 5558258, whose verdict was SIGNOFF OPEN (the bitcell and the read
column each ended in SIGNOFF PASS); the same figures came from `signoff sim`
runs of each changed bench on commit 40d083e, whose circuit is the same. The
split comparison, the offset picture and the crossings name their own runs.
Offset and split figures are taken over 30 mismatch samples with signoff's
fixed seeds.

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

signoff labels every row "on the schematic" because some cells of each deck
have no layout. The Source column says whether the drawn cells' extraction was
in the run.

| Row | Limit | Result | Where | Source | Status |
|---|---|---|---|---|---|
| function_typical: checkerboard errors | 0 bits | 0 | tt | extraction | met |
| checkerboard: errors at every corner | 0 bits | 0 | tt, ss, ff, sf, fs | extraction | met |
| idle_floating: floating nodes | 0 | 0 | tt, ss, ff, sf, fs | extraction | met |
| clock_to_data | at most 3.5 ns | 3.80 / 3.74 ns | ss, 1.62 V, -40 / 85 C | extraction | missed |
| offset_sigma (30 samples) | at most 5 mV | 2.85 / 2.22 / 3.49 / 3.38 / 2.29 mV | tt / ss / ff / sf / fs | schematic sense amplifier | met |
| min_split (30 samples) | at most 50 mV | 5.87 mV worst sample | tt | extraction | met |
| loop_phase_margin | at least 45 deg | 85.7 deg lowest | ss (tt 92.3, ff 97.2, sf 93.9, fs 89.1) | schematic | met |
| read_snm | at least 120 mV | 348.5 mV | ff, 1.62 V, 85 C | extraction | met |
| power | at most 2.8 mW | 2.797 mW | tt | extraction | met |
| checkerboard_200mhz (stretch) | 0 bits | 0 | tt, 5 ns period | extraction | met |
| offset_sigma_2mv (stretch) | at most 2 mV | 3.49 mV worst | ff | schematic sense amplifier | missed |
| preamp_gain (own) | at least 4 | 4.41 lowest | sf (tt 5.17, ss 6.19, ff 4.42, fs 5.91) | schematic | met |
| loop_gain (own) | at least 3 | 3.07 lowest | sf (tt 3.54, ss 4.00, ff 3.10, fs 3.83) | schematic | met |
| input_headroom (own) | at least 50 mV | 116 mV lowest | sf | schematic | met |
| autozero_settling (own) | at most 1.5 ns | 1.32 ns worst | sf | schematic | met |
| decoder_errors (own) | 0 | 0 | every corner | schematic | met |
| powerup_errors (own) | 0 bits | 0 | tt | extraction | met |
| split_at_sae (own) | at least 100 mV | 607 mV lowest | ss (fs 653, sf 884, tt 956, ff 1234) | extraction | met |
| reset_during_write (own) | 0 bits | 0 | every corner | extraction | met |
| gain_at_sae (own, mean of 30 samples) | at least 3 | 3.95 at tt; 3.18 ff, 3.33 sf, 5.05 fs, 5.26 ss | every corner | schematic sense amplifier | met |
| offset_mean (own, 30 samples) | -3 to 3 mV | -1.16 mV at tt; -1.69 (ff) to -0.49 (ss) mV elsewhere | every corner | schematic sense amplifier | met |
| azb_before_az (own) | at least 0 ns | 0.077 ns lowest | ff | schematic | met |
| write_after_sense (own) | at least 0.1 ns | 0.39 ns | ss, 85 C (0.40 at -40 C) | extraction | met |

The rows model_agreement, logic_bench, logic_reset,
logic_setup_slack, logic_hold_slack and logic_route_violations have no bench
yet.

The access bench gives the time of each event from the rising edge at the clk
pin, at ss and 1.62 V, on the extracted cells (same run):

| Event | -40 C (ns) | 85 C (ns) |
|---|---|---|
| Registered enables | 0.73 | 0.68 |
| pre_b rises, az falls | 1.30, 1.37 | 1.25, 1.33 |
| rwl at 10% | 1.84 | 1.73 |
| rwl at 50% | 1.99 | 1.86 |
| rwl falls | 2.47 | 2.45 |
| sae rises | 3.06 | 2.96 |
| dout_b at 50% (worst bit) | 3.80 | 3.74 |
| pre_b falls, sae falls, az rises | 3.78, 3.80, 4.13 | 3.84, 3.86, 4.18 |
| wde rises | 4.20 | 4.24 |
| wwl pulse | 4.15 to 5.90 | 4.15 to 6.18 |
| wde falls | 6.08 | 6.33 |

sae now fires after the read wordline has fallen, behind a hold whose RC
tracks the preamplifier's own, so that the preamplifier settles on a held
split before the latch decides. That gives a gain at sae of 3.2 to 5.3 where
the first cut had 0.6 to 1.3, and it costs clock-to-data at ss. The write
wordline still rises 0.05 to 0.10 ns before wde at ss.

Checkerboard power at the other corners is 2.24 mW at ss, 3.50 mW at ff,
2.28 mW at sf and 2.31 mW at fs, and 3.70 mW at tt with a 5 ns period. The
power row is met with 3 uW to spare, after the latch's cross-coupled pairs, its
tail and the precharge devices were halved; the design notes give the measured
power budget and the attempts.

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
| collision | output | 1 | High for the cycle after an edge that sampled both enables high with equal addresses |
| ibias | input | 1 | Sense bias current, 10 µA sunk by the macro from a source on vdd |
| vdd, vss | supply | | 1.62 to 1.98 V |

Inputs need 0.3 ns of set-up and 0.35 ns of hold at the slow corner. After
vdd and ibias are up, hold rst_n low for 200 ns while vbn charges, and release
it away from a rising clock edge. When both ports name the same row in one
cycle, the read returns the old word and collision is raised.

## Running it

You need ngspice, Yosys, Magic, the SKY130 kit under `$PDK_ROOT`, Python 3
with the packages in `requirements.txt`, and `signoff`, the project's sign-off
tool.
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

Outside CI, `make crossings` runs the sense amplifier's benches at the corner
crossings, `make offset-plot` redraws the offset picture and `make
layout-plots` the pictures of the drawn cells (with `$PYTHON_EXE`, a Python
that has the klayout module).

## CPU time

The whole of `.ci/run` on a clean clone of commit 5558258 took 39 minutes on
8 cores, with five runs in parallel because of memory (below), and about 172
CPU-minutes of simulation. Each figure is one core's time, from the start to
the end of every single-threaded run, as `.ci/run` prints it after each
configuration (`python3 -m lbmeas.runtimes`):

| Configuration | Bench | Runs | CPU-minutes |
|---|---|---|---|
| linebuffer | offset | 150 | 75.9 |
| linebuffer | checkerboard | 6 | 66.1 |
| linebuffer | split | 30 | 14.1 |
| linebuffer | reset | 5 | 9.8 |
| linebuffer | access | 2 | 3.4 |
| linebuffer | powerup | 1 | 1.5 |
| linebuffer | decoder | 5 | 0.6 |
| linebuffer | bias | 5 | 0.1 |
| linebuffer | loop | 5 | 0.1 |
| linebuffer | snm | 1 | 0.0 |
| read_column | read_column_decision | 5 | 0.2 |
| bitcell | read | 5 | 0.1 |
| Total | | 220 | 171.9 |

The offset and split runs take longer than on commit 584fea6 (30 s against
23 s for each offset sample) because the row's other 15 drawn cells now sit on
their wordline. DRC, LVS and extraction of the two cells take under a
minute.

A run of the whole macro holds about 3.5 GB of memory, so `.ci/run` starts
one parallel run for each 4 GB that is free.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | One hand-written subcircuit for each block. `array.spice` is written by `gen_array.py`, `ctrl.spice` by `ctrl_spice.py` from the Yosys netlist. |
| layout/ | Magic Tcl scripts that draw the bitcell and the read column from the kit's device generators, and `plot.py`, which draws a PNG of a built GDS |
| rtl/ | Control logic in SystemVerilog and its Yosys script |
| benches/ | ngspice decks, one for each bench, and two files that several decks include: `row_wordline.inc`, the wordline's other 15 cells (split, offset), and `sense_amp_wires.inc`, the sense amplifier's wire loads (offset, bias, latch) |
| lbmeas/ | Measurements that a deck cannot make (noise margins, idle probes, loop gain, checkerboard errors, the offset budget and plot), with tests in tests/ |
| signoff/ | Configurations of the macro and of the two drawn cells, locked limits and the pending list |
| crossings/ | Configuration of the sense amplifier's corner crossings, run by `make crossings` outside CI |
| tests/faults/ | Deliberate test bugs that signoff applies to a copy, each of which a check must catch |
| doc/ | Design review table, design notes and the datasheet's pictures |
