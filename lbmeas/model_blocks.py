"""Corner figures of the real-number model, from short decks of each block alone."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lbmeas.budget import BudgetError, parse_figures, residual_terms, total

ROOT = Path(__file__).resolve().parents[1]
MISMATCH_SEEDS = range(1, 11)
PERIOD_NS = 8.0

# Order of the model's parameters in model/linebuffer.sv
PARAMETERS = (
    "VDD_V", "CLOCK_NS", "ENABLE_NS", "REGISTER_NS", "GATE_NS", "WORDLINE_ENABLE_NS",
    "WORDLINE_DISABLE_NS", "ROW_RISE_NS", "ROW_FALL_NS", "HOLD_NS", "READ_CURRENT_UA", "BITLINE_FF",
    "REFERENCE_SPLIT_MV", "RESOLVE_NS", "RESOLVE_TAU_NS", "OUTPUT_NS", "OFFSET_SIGMA_MV",
)


class ModelError(RuntimeError):
    """A block deck that did not run, or a figure that it did not print."""


def say(text):
    print(f"model_blocks: {text}", file=sys.stderr, flush=True)


# ngspice runs

def read_figures(text, names, deck):
    try:
        figures = parse_figures(text, deck)
    except BudgetError as error:
        raise ModelError(str(error)) from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{deck} printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise ModelError(f"{deck} printed {', '.join(bad)} as a non-finite number")
    return figures


def run_deck(folder, name, body, names, header, strict=True):
    """Write one deck beside the run's header and cells, run it, and return the named figures.

    strict=False lets measures other than the named ones fail, with the errors that follow them.
    """
    deck = folder / f"{name}.sp"
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck.write_text(f"* {name}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    say(f"running {deck.name}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise ModelError(f"ngspice stopped on {deck.name} with exit {done.returncode}; see {log}")
    for line in done.stdout.splitlines():
        follow_on = re.match(r"(?i)^\s*error: (measure|rhs )", line)
        if (re.match(r"(?i)^\s*error\b", line) and (strict or not follow_on)) or "valid modelname" in line:
            raise ModelError(f"{deck.name}: {line.strip()}; see {log}")
    figures = read_figures(done.stdout, names, deck.name)
    say(f"{name}: " + ", ".join(f"{key} {figures[key]:.4g}" for key in names[:12]))
    return figures


def positive(figures, deck, *names):
    for name in names:
        if not figures[name] > 0:
            raise ModelError(f"{deck}: {name} = {figures[name]:g} is not positive")


SUPPLIES = """vsupply vdd 0 {vdd}
vground vss 0 0
vbench vdd_bench 0 {vdd}
vhalf half 0 {vdd/2}
"""


def ports(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


def row_cells(wordline, name, count=15):
    """The other cells of a row on one wordline, read bitlines at the precharge level."""
    lines = [f"x{name}{index} vss {wordline} vdd vdd vdd vdd vdd vss bitcell" for index in range(count)]
    lines += [f".ic v(x{name}{index}.q)={{{index % 2}*vdd}} v(x{name}{index}.qb)={{{1 - index % 2}*vdd}}"
              for index in range(count)]
    return "\n".join(lines)


def measure(name, trigger, target):
    """A trig/targ measure, echoed in ns."""
    return (f"meas tran {name}_s trig {trigger} targ {target}\n"
            f"let {name}_ns = {name}_s * 1e9\n"
            f'echo "{name}_ns = $&{name}_ns"')


# Column-line loads of the split and offset benches, with the column that those benches hold
COLUMN_LOADS = """
* sixteen columns' gate load and drawn wire, and 4 fF from the timing generator:
* pre_b 4.35 + 1.2 fF a column (three PMOS), az 2.9 + 1.6 fF (two dummies), azb 5.7 + 1.6 fF (two
* switches), sae 7.0 + 4.1 fF (latch tail and four reset gates)
cpre_b pre_b vss 93f
caz az vss 76f
cazb azb vss 121f
csae sae vss 182f
* wde: sixteen write drivers' gates of 6 um (about 10 fF each) and 20 fF of wire
cwde wde vss 180f
"""


# Access register and its clock buffer

# Port B's predecoded lines ahead of the register and after it
LINES = [f"b_{stage}{name}{index}" for stage in ("d", "") for name in ("low", "high") for index in range(4)]


def register_deck():
    lines = []
    for level, sense in ((1, "rise"), (0, "fall")):
        for edge, line in ((2, f"b_low{level}"), (3, f"b_low{1 - level}")):
            lines.append(measure(f"line{edge}_{sense}", f"v(clk_buf) val=$&h rise={edge}",
                                 f"v({line}) val=$&h td={8 * edge - 6.1}n {sense}=1"))
    return SUPPLIES + f"""
* clock edges at 2, 10 and 18 ns; ren_b, wen_a and addr_b0 rise at 6 ns and fall at 14 ns
vclk clk_in 0 pulse(0 {{vdd}} 1.95n 100p 100p 3.9n 8n)
vrst rst_in 0 pwl(0 0 1n 0 1.1n {{vdd}})
vstep step_in 0 pwl(0 0 6n 0 6.1n {{vdd}} 14n {{vdd}} 14.1n 0)
vlow low_in 0 0
xbuf_clk clk_in vss vss vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4
xbuf_rst rst_in vss vss vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_2
xbuf_ren step_in vss vss vdd_bench vdd_bench ren_b sky130_fd_sc_hd__buf_2
xbuf_wen step_in vss vss vdd_bench vdd_bench wen_a sky130_fd_sc_hd__buf_2
xbuf_b0 step_in vss vss vdd_bench vdd_bench addr_b0 sky130_fd_sc_hd__buf_2
xbuf_low low_in vss vss vdd_bench vdd_bench low sky130_fd_sc_hd__buf_2

* the clock pin's other load: ctrl's clock buffer, with ctrl's 26 register clocks (about 1 fF
* each) and 12 fF of wire
xclkbuf_ctrl clk vss vss vdd vdd clk_ctrl sky130_fd_sc_hd__clkbuf_4
cclk_ctrl clk_ctrl vss 38f
* the sixteen output flops that sample dout_b, on the bench clock as in the access bench
{chr(10).join(f"xflop{index} clk low vss vss vdd_bench vdd_bench flop_q{index} sky130_fd_sc_hd__dfxtp_1"
              for index in range(16))}

xpredecoder addr_b0 low low low {ports("b_dlow", 4)} {ports("b_dhigh", 4)} vdd vss predecoder
xaccess clk rst_n {ports("b_dlow", 4)} {ports("b_dhigh", 4)} ren_b wen_a
+ clk_buf {ports("b_low", 4)} {ports("b_high", 4)} re we vdd vss access_register

* next stages: the timing generator and port B's row driver
xtiming clk_buf re we rst_n pre_b az azb rwl_en sae wde wwl_en vdd vss timing_gen
xrow {ports("b_low", 4)} {ports("b_high", 4)} rwl_en {ports("rwl", 16)} vdd vss row_driver
{COLUMN_LOADS}
* wires of the macro
cwire_clk clk vss 8f
cwire_clk_buf clk_buf vss 4f
cwire_re re vss 4f
cwire_we we vss 4f
{chr(10).join(f"cwire_{line} {line} vss 4f" for line in LINES)}
cwire_rwl_en rwl_en vss 6f
cwire_wwl_en wwl_en vss 6f

.tran 10p 22n 0 50p
.control
save v(half) v(clk) v(clk_buf) v(re) v(b_low0) v(b_low1) v(xtiming.dt1)
run
let h = v(half)[0]
{measure("clock", "v(clk) val=$&h rise=2", "v(clk_buf) val=$&h rise=2")}
{measure("enable", "v(clk_buf) val=$&h rise=2", "v(re) val=$&h rise=1")}
{measure("gate", "v(clk_buf) val=$&h rise=2", "v(xtiming.dt1) val=$&h rise=2")}
{chr(10).join(lines)}
.endc
"""


# Timing generator from the read gate on, and the row driver with its row

# Column deck events, after the delayed clock opens the read gate
TIMING_EVENTS = {
    "azb_rise": ("azb", "rise"), "az_fall": ("az", "fall"), "pre_rise": ("pre_b", "rise"),
    "wordline_enable": ("rwl_en", "rise"), "wordline_rise": ("rwl", "rise"),
    "wordline_disable": ("rwl_en", "fall"), "wordline_fall": ("rwl", "fall"),
    "sense_enable": ("sae", "rise"), "sense_disable": ("sae", "fall"), "pre_fall": ("pre_b", "fall"),
    "az_rise": ("az", "rise"), "azb_fall": ("azb", "fall"),
}


def gate_deck():
    measures = [measure(event, "v(xtiming.dt1) val=$&h rise=2", f"v({node}) val=$&h td=9.9n {sense}=1")
                for event, (node, sense) in TIMING_EVENTS.items()]
    return SUPPLIES + f"""
* clock edges at 2 and 10 ns, enables and row 0's lines high from the start
vclk clk_in 0 pulse(0 {{vdd}} 1.95n 100p 100p 3.9n 8n)
vrst rst_in 0 pwl(0 0 1n 0 1.1n {{vdd}})
vhigh high_in 0 pwl(0 0 0.5n 0 0.6n {{vdd}})
vlow low_in 0 0
* A clkbuf_4 stands in for the access register's clock buffer. The figures start at the delayed
* clock, whose own delay the register deck measures behind the real buffer.
xbuf_clk clk_in vss vss vdd_bench vdd_bench clk_buf sky130_fd_sc_hd__clkbuf_4
xbuf_rst rst_in vss vss vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_2
xbuf_re high_in vss vss vdd_bench vdd_bench re sky130_fd_sc_hd__buf_2
xbuf_we high_in vss vss vdd_bench vdd_bench we sky130_fd_sc_hd__buf_2
xbuf_select high_in vss vss vdd_bench vdd_bench select sky130_fd_sc_hd__buf_2
xbuf_low low_in vss vss vdd_bench vdd_bench low sky130_fd_sc_hd__buf_2
* the access register's ten register clocks (about 5 fF each), 60 um of wire there and 20 um here
cclk_buf clk_buf vss 66f

xtiming clk_buf re we rst_n pre_b az azb rwl_en sae wde wwl_en vdd vss timing_gen

* port B's row driver on row 0, port A's on no row
xrow select low low low select low low low rwl_en rwl {ports("unused_b", 15)} vdd vss row_driver
xrow_a low low low low low low low low wwl_en {ports("unused_a", 16)} vdd vss row_driver
* the row's 16 drawn cells
{row_cells("rwl", "row", 16)}
{COLUMN_LOADS}
* wires of the macro
cwire_re re vss 4f
cwire_we we vss 4f
cwire_rwl_en rwl_en vss 6f
cwire_wwl_en wwl_en vss 6f

.tran 10p 20n 0 50p
.control
save v(half) v(xtiming.dt1) v(azb) v(az) v(pre_b) v(rwl_en) v(rwl) v(sae)
run
let h = v(half)[0]
{chr(10).join(measures)}
.endc
"""


# Read column with its bitlines

COLUMN_LINES = ("pre_b", "az", "azb", "sae", "rwl_en")
# Each line's lag is taken to the node whose timing the column needs. rwl_en is placed by the first
# read's wordline, so that the window comes out as the gate deck's, whatever the stand-in's edges.
LAG_NODES = {"rwl_en": "wl_one"}
# Each read names its cell and the share of the cell's current that reaches the bitline. The
# last two reads return the rest to the falling bitline, for a smaller split in the same window.
READS = (("one", 1.0), ("zero", 1.0), ("one", 0.25), ("zero", 0.25))
READ_START_NS = 2.0
# Row lines change this long before each read, while rwl_en is low
SELECT_LEAD_NS = 3.0


def pwl(name, start, edges):
    points = [(0.0, start)]
    for time, level in edges:
        points += [(time - 0.05, 1 - level), (time + 0.05, level)]
    text = " ".join(f"{time:.4f}n {{{level}*vdd}}" for time, level in points)
    return f"v{name}_in {name}_in 0 pwl({text})"


def column_edges(timing, shift):
    """PWL sources of each control line's bench input over the four reads, and of the row lines.

    A read at base time b follows the gate deck's own events. shift holds each line's lag by
    edge, taken from a first run with the same edges, so that the buffered edges land on the
    events.
    """
    edges = {line: [] for line in COLUMN_LINES}
    selects = {"one": [], "zero": []}
    for index, (cell, reaching) in enumerate(READS):
        base = READ_START_NS + PERIOD_NS * index
        edges["pre_b"] += [(base + timing["pre_rise"], 1), (base + timing["pre_fall"], 0)]
        edges["az"] += [(base + timing["az_fall"], 0), (base + timing["az_rise"], 1)]
        edges["azb"] += [(base + timing["azb_rise"], 1), (base + timing["azb_fall"], 0)]
        edges["sae"] += [(base + timing["sense_enable"], 1), (base + timing["sense_disable"], 0)]
        edges["rwl_en"] += [(base + timing["wordline_rise"], 1), (base + timing["wordline_fall"], 0)]
        if index:
            previous = READS[index - 1][0]
            if previous != cell:
                selects[previous].append((base - SELECT_LEAD_NS, 0))
                selects[cell].append((base - SELECT_LEAD_NS, 1))
    start = {"pre_b": 0, "az": 1, "azb": 0, "sae": 0, "rwl_en": 0}
    sources = [pwl(line, start[line], [(time - shift.get((line, level), 0.0), level) for time, level in edges[line]])
               for line in COLUMN_LINES]
    sources += [pwl(f"select_{cell}", int(cell == READS[0][0]), selects[cell]) for cell in selects]
    return "\n".join(sources)


def column_deck(timing, shift, flat, calibrate=False):
    latch = "xcolumn.xsense_xcore_" if flat else "xcolumn.xsense.xcore."
    measures = []

    # lag of each line at its first two edges
    for line in COLUMN_LINES:
        for level, sense in ((1, "rise"), (0, "fall")):
            measures.append(measure(f"lag_{line}_{level}", f"v({line}_in) val=$&h {sense}=1",
                                    f"v({LAG_NODES.get(line, line)}) val=$&h {sense}=1"))

    # events and levels of each read
    for index, (cell, reaching) in enumerate(READS if not calibrate else ()):
        base = f"{READ_START_NS + PERIOD_NS * index - 0.5}n"
        node = "sa_n" if cell == "one" else "sa_p"
        sense = "rise" if cell == "one" else "fall"
        rows = [
            f"meas tran sae{index}_s when v(sae)=$&h rise=1 td={base}",
            *[f"meas tran wl{edge}{index}_s when v(wl_{cell})=$&h {sense}=1 td={base}"
              for edge, sense in (("r", "rise"), ("f", "fall")) if reaching == 1.0],
            f"meas tran decision{index}_s when v({latch}{node})=$&h fall=1 td={base}",
            f"meas tran dout{index}_s when v(dout)=$&h {sense}=1 td={base}",
            f"meas tran split{index}_v find split at=sae{index}_s",
            f"meas tran diff{index}_v find preamp at=sae{index}_s",
            f"meas tran qt{index}_c integ i(vsense_{cell}_t) from={base} to=sae{index}_s",
            f"meas tran qc{index}_c integ i(vsense_{cell}_c) from={base} to=sae{index}_s",
        ]
        for name in ("sae", "decision", "dout", *(("wlr", "wlf") if reaching == 1.0 else ())):
            rows.append(f"let {name}{index}_ns = {name}{index}_s * 1e9")
            rows.append(f'echo "{name}{index}_ns = $&{name}{index}_ns"')
        rows += [
            f"let split{index}_mv = split{index}_v * 1000",
            f"let diff{index}_mv = diff{index}_v * 1000",
            f"let charge{index}_fc = max(abs(qt{index}_c), abs(qc{index}_c)) * 1e15",
            f'echo "split{index}_mv = $&split{index}_mv"',
            f'echo "diff{index}_mv = $&diff{index}_mv"',
            f'echo "charge{index}_fc = $&charge{index}_fc"',
        ]
        measures += rows

    # The first run needs only the first read's edges
    stop = READ_START_NS + PERIOD_NS * (1 if calibrate else len(READS))
    share = 1 - READS[-1][1]
    returns = "\n".join(
        f"hsense_{cell}_{side} sensed_{cell}_{side} 0 vsense_{cell}_{side} 1k\n"
        f"breturn_{cell}_{side} vss {bitline} i = {share} * v(sensed_{cell}_{side}) * v(return) / 1k"
        for cell in ("one", "zero") for side, bitline in (("t", "rbl"), ("c", "rblb")))
    returned = READ_START_NS + PERIOD_NS * (len(READS) - 2.5)
    cells = "\n".join(f"xcell{index} vss vss vdd vdd rbl rblb vdd vss bitcell" for index in range(14))
    states = "\n".join(f".ic v(xcell{index}.q)={{{index % 2}*vdd}} v(xcell{index}.qb)={{{1 - index % 2}*vdd}}"
                       for index in range(14))
    return SUPPLIES + f"""
ireference vdd ibias 10u
vlow low_in 0 0
vrst rst_in 0 pwl(0 0 0.5n 0 0.6n {{vdd}})
vhigh high_in 0 pwl(0 0 0.2n 0 0.3n {{vdd}})
xbuf_rst rst_in vss vss vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_2
xbuf_low low_in vss vss vdd_bench vdd_bench low sky130_fd_sc_hd__buf_2

* control lines from bench buffers, placed at the timing generator's events
{column_edges(timing, shift)}
xbuf_pre pre_b_in vss vss vdd_bench vdd_bench pre_b sky130_fd_sc_hd__clkbuf_16
xbuf_az az_in vss vss vdd_bench vdd_bench az sky130_fd_sc_hd__clkbuf_16
xbuf_azb azb_in vss vss vdd_bench vdd_bench azb sky130_fd_sc_hd__clkbuf_16
xbuf_sae sae_in vss vss vdd_bench vdd_bench sae sky130_fd_sc_hd__clkbuf_16
* the other 15 columns' gate load and wire, and 4 fF from the generator
cpre_b pre_b vss 88f
caz az vss 71f
cazb azb vss 114f
csae sae vss 171f

* row driver on rows 0 (wl_one) and 1 (wl_zero), its enable from a clkbuf_16 in place of the
* timing generator's driver, as in the decoder bench
xbuf_rwl_en rwl_en_in vss vss vdd_bench vdd_bench rwl_en sky130_fd_sc_hd__clkbuf_16
xbuf_select_one select_one_in vss vss vdd_bench vdd_bench select_one sky130_fd_sc_hd__buf_2
xbuf_select_zero select_zero_in vss vss vdd_bench vdd_bench select_zero sky130_fd_sc_hd__buf_2
xbuf_high high_in vss vss vdd_bench vdd_bench high sky130_fd_sc_hd__buf_2
xrow select_one select_zero low low high low low low rwl_en wl_one wl_zero {ports("unused", 14)} vdd vss row_driver
cwire_rwl_en rwl_en vss 6f
cwire_select_one select_one vss 4f
cwire_select_zero select_zero vss 4f
cwire_high high vss 4f

* column under test, its bias, and the output flop's D pin
xcolumn rbl rblb pre_b az azb sae rst_n dout vbn vdd vss read_column
xbias ibias vbn vdd vss sense_bias
cwire_vbn vbn vss 14f
cwire_dout dout vss 10f
xflop low dout vss vss vdd_bench vdd_bench flop_q sky130_fd_sc_hd__dfxtp_1

* selected cells, one holding each bit, and 14 more on the bitlines
xcell_one vss wl_one vdd vdd one_t one_c vdd vss bitcell
vsense_one_t rbl one_t 0
vsense_one_c rblb one_c 0
xcell_zero vss wl_zero vdd vdd zero_t zero_c vdd vss bitcell
vsense_zero_t rbl zero_t 0
vsense_zero_c rblb zero_c 0
.ic v(xcell_one.q)={{vdd}} v(xcell_one.qb)=0 v(xcell_zero.q)=0 v(xcell_zero.qb)={{vdd}}

* in the last reads a share of each selected cell's current is returned to its bitline, as the
* split bench does, so the split keeps the cell's time course
* The currents are taken as voltages (1 V per mA) first, because a behavioural source of a branch
* current made the operating point five times slower.
vreturn return 0 pwl(0 0 {returned:.3f}n 0 {returned + 0.1:.3f}n 1)
{returns}
{cells}
{states}

* each selected wordline carries its row's other 15 cells
{row_cells("wl_one", "row_one")}
{row_cells("wl_zero", "row_zero")}

.tran 5p {stop}n 0 50p
.control
save v(half) v(rbl) v(rblb) v(sae) v(dout) v({latch}sa_n) v({latch}sa_p) v({latch}outp) v({latch}outn)
save i(vsense_one_t) i(vsense_one_c) i(vsense_zero_t) i(vsense_zero_c) v(wl_one) v(wl_zero)
{chr(10).join(f"save v({line}) v({line}_in)" for line in COLUMN_LINES)}
run
let h = v(half)[0]
let split = v(rbl) - v(rblb)
let preamp = v({latch}outp) - v({latch}outn)
{chr(10).join(measures)}
.endc
"""


def column_figures(figures):
    """Resolution against split, output delay, and read current and bitline capacitance."""
    reads = []
    for index, (cell, reaching) in enumerate(READS):
        split = abs(figures[f"split{index}_mv"])
        if split <= 0:
            raise ModelError(f"column deck: read {index} has no split at sae")
        read = {
            "cell": cell, "split_mv": split, "charge_fc": figures[f"charge{index}_fc"],
            "resolve_ns": figures[f"decision{index}_ns"] - figures[f"sae{index}_ns"],
            "output_ns": figures[f"dout{index}_ns"] - figures[f"decision{index}_ns"],
        }
        if not 0 < read["resolve_ns"] < 2 or not 0 < read["output_ns"] < 2:
            raise ModelError(f"column deck: read {index} was not decided within 2 ns of sae")
        # Only the full reads set the current and the capacitance
        if reaching == 1.0:
            read["on_ns"] = figures[f"wlf{index}_ns"] - figures[f"wlr{index}_ns"]
            if read["on_ns"] <= 0:
                raise ModelError(f"column deck: read {index} has a wordline of {read['on_ns']:g} ns")
        reads.append(read)

    # The slower polarity of the nominal reads sets the model, as the worst bit sets clock-to-data
    nominal = max(reads[:2], key=lambda read: read["resolve_ns"] + read["output_ns"])
    smaller = reads[2] if nominal["cell"] == "one" else reads[3]
    if not smaller["split_mv"] < nominal["split_mv"]:
        raise ModelError("column deck: the returned read's split is not below the full one")
    tau = (smaller["resolve_ns"] - nominal["resolve_ns"]) / math.log(nominal["split_mv"] / smaller["split_mv"])
    return {
        "READ_CURRENT_UA": nominal["charge_fc"] / nominal["on_ns"],
        "BITLINE_FF": nominal["charge_fc"] / (nominal["split_mv"] / 1000),
        "REFERENCE_SPLIT_MV": nominal["split_mv"],
        "RESOLVE_NS": nominal["resolve_ns"],
        # Less split never resolves faster: a fit below 0 is two nearly equal times
        "RESOLVE_TAU_NS": max(tau, 0.0),
        "OUTPUT_NS": nominal["output_ns"],
    }, reads, tau


# Sense amplifier offset terms

def bench_body(name, keep=()):
    """A bench deck of the project without its title, its leaf cell includes and its .end."""
    path = ROOT / "benches" / f"{name}.sp"
    lines = []
    for line in path.read_text().splitlines()[1:]:
        include = re.match(r"\.include\s+(\S+)", line, re.I)
        if include and include.group(1).startswith("../spice/") and Path(include.group(1)).stem not in keep:
            continue
        if include:
            line = f".include {(path.parent / include.group(1)).resolve()}"
        if line.strip().lower() == ".end":
            continue
        lines.append(line)
    return "\n".join(lines)


def mismatch_header(header, seed, folder):
    """The corner's header with the kit's mismatch switched on and a fixed seed."""
    text = Path(header).read_text()
    if ".param MC_MM_SWITCH=0" not in text or not re.search(r"(?m)^\.option seed=\d+", text):
        raise ModelError(f"{header} has no mismatch switch or seed to set")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    text = re.sub(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
    path = folder / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


def wordline_gain(a1, tau_ns, on_ns, hold_ns):
    """Preamplifier gain at sae for a split that ramps for on_ns and then holds for hold_ns."""
    ramp = 1 - (tau_ns / on_ns) * (1 - math.exp(-on_ns / tau_ns))
    return a1 * (1 - (1 - ramp) * math.exp(-hold_ns / tau_ns))


def offset_sigma(folder, header, on_ns, hold_ns):
    bias, latch = bench_body("bias"), bench_body("latch")
    nominal = run_deck(folder, "bias", bias, ("a1", "loop_gain", "tau_ns"), header)
    positive(nominal, "bias", "a1", "tau_ns")
    vos1, injection, latch_offset = [], [], []
    for seed in MISMATCH_SEEDS:
        seeded = mismatch_header(header, seed, folder)
        figures = run_deck(folder, f"bias_seed{seed}", bias, ("vos1_mv", "injection_mv"), seeded)
        vos1.append(figures["vos1_mv"])
        injection.append(figures["injection_mv"])
        figures = run_deck(folder, f"latch_seed{seed}", latch, ("latch_offset_mv",), seeded)
        latch_offset.append(figures["latch_offset_mv"])
    sigmas = {name: float(np.std(values, ddof=1))
              for name, values in (("vos1", vos1), ("latch", latch_offset), ("injection", injection))}
    gain = wordline_gain(nominal["a1"], nominal["tau_ns"], on_ns, hold_ns)
    terms = residual_terms(nominal["a1"], gain, nominal["loop_gain"], sigmas["vos1"], sigmas["latch"],
                           sigmas["injection"])
    details = {
        "a1": nominal["a1"], "loop_gain": nominal["loop_gain"], "preamp_tau_ns": nominal["tau_ns"],
        "gain_at_sae": gain, **{f"{name}_sigma_mv": value for name, value in sigmas.items()},
        **{f"{name}_term_mv": value for name, value in terms.items()},
    }
    return total(terms), details


# All blocks of one corner

def characterize(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    netlist_text = Path(netlist).read_text()
    flat = "xsense_xcore_sa_n" in netlist_text
    say(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, read column {'extracted' if flat else 'schematic'}")

    figures = {"VDD_V": float(os.environ["SIGNOFF_VDD"])}
    extra = {}

    line_names = tuple(f"line{edge}_{sense}_ns" for sense in ("rise", "fall") for edge in (2, 3))
    register = run_deck(folder, "register", register_deck(), ("clock_ns", "enable_ns", "gate_ns", *line_names), header)
    positive(register, "register", *register)
    figures["CLOCK_NS"] = register["clock_ns"]
    figures["ENABLE_NS"] = register["enable_ns"]
    figures["REGISTER_NS"] = max(register[name] for name in line_names)
    figures["GATE_NS"] = register["gate_ns"]

    gate = run_deck(folder, "gate", gate_deck(), tuple(f"{event}_ns" for event in TIMING_EVENTS), header)
    positive(gate, "gate", *gate)
    events = {event: gate[f"{event}_ns"] for event in TIMING_EVENTS}
    figures["WORDLINE_ENABLE_NS"] = events["wordline_enable"]
    figures["WORDLINE_DISABLE_NS"] = events["wordline_disable"]
    figures["ROW_RISE_NS"] = events["wordline_rise"] - events["wordline_enable"]
    figures["ROW_FALL_NS"] = events["wordline_fall"] - events["wordline_disable"]
    figures["HOLD_NS"] = events["sense_enable"] - events["wordline_fall"]
    positive(figures, "gate", "ROW_RISE_NS", "ROW_FALL_NS", "HOLD_NS")
    on = events["wordline_fall"] - events["wordline_rise"]
    if on <= 0.05:
        raise ModelError(f"the read wordline is at half of vdd for {on:.3f} ns at most, "
                         "so the column deck has no read to measure")

    # Column events after the read gate opens; a second run takes out the bench buffers' delays
    lags = [f"lag_{line}_{level}_ns" for line in COLUMN_LINES for level in (1, 0)]
    names = list(lags)
    for index, (cell, reaching) in enumerate(READS):
        names += [f"{name}{index}_ns" for name in ("sae", "decision", "dout")]
        names += [f"{name}{index}_ns" for name in ("wlr", "wlf") if reaching == 1.0]
        names += [f"split{index}_mv", f"diff{index}_mv", f"charge{index}_fc"]
    first = run_deck(folder, "column_first", column_deck(events, {}, flat, calibrate=True), lags, header, strict=False)
    shift = {(line, level): first[f"lag_{line}_{level}_ns"] for line in COLUMN_LINES for level in (1, 0)}
    column = run_deck(folder, "column", column_deck(events, shift, flat), names, header, strict=False)
    column_terms, reads, fitted = column_figures(column)
    extra["resolve_tau_fit_ns"] = fitted
    figures.update(column_terms)
    for index, read in enumerate(reads):
        for key, value in read.items():
            if key != "cell":
                extra[f"column_read{index}_{key}"] = value

    sigma, details = offset_sigma(folder, header, on, figures["HOLD_NS"])
    figures["OFFSET_SIGMA_MV"] = sigma
    extra.update(details)

    missing = [name for name in PARAMETERS if name not in figures]
    if missing:
        raise ModelError(f"no figure for {', '.join(missing)}")
    return figures, extra


def write_figures(figures, path):
    Path(path).write_text("".join(f"{name} = {figures[name]:.6g}\n" for name in PARAMETERS))


def print_figures(figures, extra):
    """The model's parameters, then the other block figures, as 'name = value' lines."""
    for name in PARAMETERS:
        print(f"{name.lower()} = {figures[name]:.6g}")
    for name, value in extra.items():
        print(f"{name} = {value:.6g}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lbmeas.model_blocks")
    parser.add_argument("action", choices=["characterize"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    options = parser.parse_args(arguments)
    try:
        figures, extra = characterize(options.dir)
    except (ModelError, OSError, KeyError, ValueError) as error:
        say(f"failed: {error}")
        return 1
    write_figures(figures, Path(options.dir) / "model_figures.txt")
    print_figures(figures, extra)
    return 0


if __name__ == "__main__":
    sys.exit(main())
