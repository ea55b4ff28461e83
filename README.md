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

All figures below come from the schematic (no block is drawn yet), from the
whole `signoff run signoff/linebuffer.toml` that `.ci/run` made on a clean
clone. Offset and split figures are taken over 30 mismatch samples with
signoff's fixed seeds.

RESULTS_TABLE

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

CPU_TABLE

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | One hand-written subcircuit for each block. `array.spice` is written by `gen_array.py`, `ctrl.spice` by `ctrl_spice.py` from the Yosys netlist. |
| rtl/ | Control logic in SystemVerilog and its Yosys script |
| benches/ | ngspice decks, one for each bench |
| lbmeas/ | Measurements that a deck cannot make (noise margins, idle probes, loop gain, checkerboard errors), with tests in tests/ |
| signoff/ | Configuration, locked limits and the pending list |
| doc/ | Design review table and design notes |
