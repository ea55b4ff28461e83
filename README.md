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

Every figure below comes from the schematic, since no block is drawn yet. All
were taken from one whole `signoff run signoff/linebuffer.toml`, made by
`.ci/run` on a clean clone of commit 7e17875, whose verdict was SIGNOFF OPEN.
Offset and split figures are taken over 30 mismatch samples with signoff's
fixed seeds.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| function_typical: checkerboard errors | 0 bits | 0 | tt | met |
| checkerboard: errors at every corner | 0 bits | 0 | tt, ss, ff, sf, fs | met |
| idle_floating: floating nodes | 0 | 0 | tt, ss, ff, sf, fs | met |
| clock_to_data | at most 3.5 ns | 2.975 / 2.982 ns | ss, 1.62 V, -40 / 85 C | met on the schematic |
| offset_sigma (30 samples) | at most 5 mV | 4.91 / 1.64 / 10.19 / 5.92 / 1.87 mV | tt / ss / ff / sf / fs | missed at ff and sf |
| min_split (30 samples) | at most 50 mV | 15.97 mV worst sample | tt | met |
| loop_phase_margin | at least 45 deg | 88.2 deg lowest | ss (tt 93.3, ff 97.3, sf 95.5, fs 90.1) | met |
| read_snm | at least 120 mV | 348.5 mV | ff, 1.62 V, 85 C | met |
| power | at most 2.8 mW | 2.636 mW | tt | met |
| checkerboard_200mhz (stretch) | 0 bits | 0 | tt, 5 ns period | met |
| offset_sigma_2mv (stretch) | at most 2 mV | 10.19 mV worst | ff | missed |
| preamp_gain (own) | at least 4 | 4.29 lowest | ff (tt 5.06, ss 6.09, sf 4.33, fs 5.78) | met |
| loop_gain (own) | at least 3 | 3.07 lowest | sf (tt 3.55, ss 4.00, ff 3.10, fs 3.84) | met |
| input_headroom (own) | at least 50 mV | 116 mV lowest | sf | met |
| autozero_settling (own) | at most 1.5 ns | 1.30 ns worst | sf | met |
| decoder_errors (own) | 0 | 0 | every corner | met |
| powerup_errors (own) | 0 bits | 0 | tt | met |
| split_at_sae (own) | at least 100 mV | 399.5 mV lowest | ss (fs 410.8, tt 661.3, sf 672.6, ff 935.3) | met |
| reset_during_write (own) | 0 bits | 0 | every corner | met |

The rows model_agreement, logic_bench, logic_reset, logic_setup_slack,
logic_hold_slack and logic_route_violations have no bench yet.

The access bench gives the time of each event from the rising edge at the clk
pin, at ss and 1.62 V (same run):

| Event | -40 C (ns) | 85 C (ns) |
|---|---|---|
| Registered enables | 0.72 | 0.68 |
| az falls | 1.21 | 1.15 |
| pre_b rises | 1.38 | 1.31 |
| rwl at 10% | 1.79 | 1.73 |
| rwl at 50% | 1.90 | 1.84 |
| sae rises | 2.15 | 2.12 |
| dout_b at 50% (worst bit) | 2.98 | 2.98 |
| rwl falls, pre_b falls, az rises | 2.68, 2.86, 3.04 | 2.67, 2.87, 3.06 |
| wde rises | 2.77 | 2.91 |
| wwl pulse | 3.51 to 5.23 | 3.58 to 5.58 |
| wde falls | 5.40 | 5.73 |

Checkerboard power at the other corners is 2.17 mW at ss, 3.21 mW at ff,
2.17 mW at sf and 2.20 mW at fs, and 3.45 mW at tt with a 5 ns period.

Rows that are not met, and the parts that are not built yet, are listed in
`signoff/pending` with their best figures. The design notes
(`doc/design_notes.rst`) record the four attempts made on the offset so far.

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

You need ngspice, Yosys, the SKY130 kit under `$PDK_ROOT`, Python 3 with the
packages in `requirements.txt`, and `signoff`, the project's sign-off tool.
Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in
`SIGNOFF OPEN` has every failure on the pending list and is not signed off.

Run the checkerboard at the typical corner (builds the generated netlists
first):

    pip install -r requirements.txt && make checkerboard

Run the measurement tests, as CI does:

    pip install -r requirements.txt && make test

`.ci/run` builds everything from source, runs the tests, runs `signoff run`
on each configuration in `signoff/` and prints `signoff/pending`.

## CPU time

The whole run took 24.7 minutes on 8 cores, with five runs in parallel
because of memory (below), and 101 CPU-minutes in all. Each figure is one
core's time, from the start to the end of every single-threaded run, summed
by `python3 -m lbmeas.runtimes` over the same run:

| Bench | Runs | CPU-minutes |
|---|---|---|
| checkerboard | 6 | 59.4 |
| offset | 150 | 20.4 |
| reset | 5 | 9.5 |
| split | 30 | 6.1 |
| access | 2 | 3.3 |
| powerup | 1 | 1.5 |
| decoder | 5 | 0.8 |
| bias | 5 | 0.1 |
| loop | 5 | 0.1 |
| snm | 1 | 0.0 |
| Total | 210 | 101.2 |

A run of the whole macro holds about 3.5 GB of memory, so `.ci/run` starts
one parallel run for each 4 GB that is free.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | One hand-written subcircuit for each block. `array.spice` is written by `gen_array.py`, `ctrl.spice` by `ctrl_spice.py` from the Yosys netlist. |
| rtl/ | Control logic in SystemVerilog and its Yosys script |
| benches/ | ngspice decks, one for each bench |
| lbmeas/ | Measurements that a deck cannot make (noise margins, idle probes, loop gain, checkerboard errors), with tests in tests/ |
| signoff/ | Configuration, locked limits and the pending list |
| doc/ | Design review table and design notes |
