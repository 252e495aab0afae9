#!/usr/bin/env python3
"""Types out the whole-macro benches (march, read_access, energy) from cycle tables in namra.vectors."""
import random
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from namra import vectors  # noqa: E402

PERIOD = 20.0        # ns
# A 15 ns high phase, because the write pulse ends with the falling clock and a loaded row
# (0x8000 over 0s) needs 7.3 ns at fs, 1.35 V, 0 C, times the trim's guard and extraction.
HIGH = 15.0
LOW_FIRST = 10.0     # first rising edge
INPUT_DELAY = 1.0    # inputs change 1 ns after each rising edge
EDGE = 0.1
TRIM_CODE = 5
SEED = 7             # fixed stand-in for the unknown power-up contents


# The operating point of the whole macro goes straight to source stepping. Dynamic gmin stepping
# had not finished after 30 minutes at sf, where source stepping took seconds.
# KLU for the linear solves: on same_row at sf with the extracted array it took the operating
# point from 378 s to 130 s and 5 ns of transient from 7.1 s to 2.7 s against Sparse 1.3.
OP_OPTIONS = "option gminsteps=0 klu"

# The macro benches skip the operating point and start the transient from .ic (tran ... uic).
# Every bistable node is set, and every node of the write pulse from its own operating point
# (bias.spice, written by namra/macro_run.py), since the replica bias's 0.5 pF settles over
# up to a microsecond from 0 V (912 ns at fs, doc/wakeup.py).
START_OPTIONS = "option klu"
BIAS_INCLUDE = ".include bias.spice"


def rise(cycle):
    return LOW_FIRST + PERIOD * cycle


def pwl(levels):
    """levels[c] is the value during cycle c; it changes 1 ns after the edge before cycle c."""
    points = [f"0 {levels[0]}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            t = rise(cycle - 1) + INPUT_DELAY
            points.append(f"{t:g}n {levels[cycle - 1]}")
            points.append(f"{t + EDGE:g}n {levels[cycle]}")
    return "pwl(" + " ".join(points) + ")"


def held(values):
    """Keeps the last value where a cycle leaves an input unused."""
    out, last = [], 0
    for value in values:
        last = value if value is not None else last
        out.append(last)
    return out


def level(bit):
    return "{vdd}" if bit else "0"


def random_contents(seed=SEED):
    rng = random.Random(seed)
    return {row: rng.getrandbits(vectors.WIDTH) for row in range(vectors.ROWS)}


def stimulus(cycles, contents, trim=TRIM_CODE, bias=False):
    """Clock, inputs through kit buffers, the macro on its own supply, and .ic for every bistable node.

    An idle cycle follows the table, so the last rising edge reads and writes nothing. With bias the
    deck also takes the write pulse's .ic from bias.spice, as a deck run with uic needs.
    """
    driven = list(cycles) + [vectors.Cycle(None, None, None)]
    count = len(driven)
    lines = [".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
             ".include spice/namra_macro.sp",
             "",
             "* bench buffers on vdd, the macro on its own vddm",
             "Vdd vdd 0 {vdd}",
             "Vddm vddm 0 {vdd}",
             ""]

    # clock and inputs through kit buffers
    clock = ["0 0"]
    for cycle in range(count):
        t = rise(cycle)
        clock += [f"{t:g}n 0", f"{t + EDGE:g}n {{vdd}}", f"{t + HIGH:g}n {{vdd}}", f"{t + HIGH + EDGE:g}n 0"]
    lines.append("* clock")
    lines.append("Vclk clk_s 0 pwl(" + " ".join(clock) + ")")
    lines.append("Xbclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_8")
    lines.append("")

    inputs = {}
    inputs["we"] = [1 if c.write_row is not None else 0 for c in driven]
    inputs["re"] = [1 if c.read_row is not None else 0 for c in driven]
    write_rows = held([c.write_row for c in driven])
    read_rows = held([c.read_row for c in driven])
    write_data = held([c.write_data for c in driven])
    for bit in range(4):
        inputs[f"wa{bit}"] = [(row >> bit) & 1 for row in write_rows]
        inputs[f"ra{bit}"] = [(row >> bit) & 1 for row in read_rows]
    for bit in range(vectors.WIDTH):
        inputs[f"wd{bit}"] = [(word >> bit) & 1 for word in write_data]
    lines.append("* inputs, changed 1 ns after each rising edge")
    for name, values in inputs.items():
        lines.append(f"V{name} {name}_s 0 " + pwl([level(v) for v in values]))
        lines.append(f"Xb{name} {name}_s 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    lines.append("")

    if trim is None:
        # the runner sets trim_code to the trimmed code
        lines.append(f".param trim_code={TRIM_CODE}")
    else:
        lines.append(f"* trim code {trim}, static")
    for bit in range(3):
        if trim is None:
            lines.append(f"Vtrim{bit} trim{bit}_s 0 {{vdd*(floor(trim_code/{1 << bit})-2*floor(trim_code/{2 << bit}))}}")
        else:
            lines.append(f"Vtrim{bit} trim{bit}_s 0 {level((trim >> bit) & 1)}")
        lines.append(f"Rtrim{bit} trim{bit}_s trim{bit} 1k")
    lines.append("")

    q = " ".join(f"q{b}" for b in range(vectors.WIDTH))
    wd = " ".join(f"wd{b}" for b in range(vectors.WIDTH))
    lines.append("Xm clk we wa0 wa1 wa2 wa3 " + wd)
    lines.append("+ re ra0 ra1 ra2 ra3 trim0 trim1 trim2")
    lines.append(f"+ {q} vddm 0 namra_macro")
    lines += [f"Cq{b} q{b} 0 5f" for b in range(vectors.WIDTH)]
    lines.append("")

    lines.append("* cells")
    ic = []
    for row in range(vectors.ROWS):
        for bit in range(vectors.WIDTH):
            one = (contents[row] >> bit) & 1
            ic.append(f"v(xm.xarr.xr{row}c{bit}.n1)={level(one)} v(xm.xarr.xr{row}c{bit}.n2)={level(not one)}")
    for start in range(0, len(ic), 4):
        lines.append(".ic " + " ".join(ic[start:start + 4]))
    lines += start_state({name: values[0] for name, values in inputs.items()})
    if bias:
        lines.append("* write pulse and its replica bias, from their own operating point")
        lines.append(BIAS_INCLUDE)
    lines.append("")
    return lines, rise(count) - 1.0


LATCHES = {"we": "xclk.xlwe", "re": "xclk.xlre",
           **{f"wa{bit}": f"xclk.xlwa{bit}" for bit in range(4)},
           **{f"ra{bit}": f"xclk.xlra{bit}" for bit in range(4)},
           **{f"wd{bit}": f"xwd{bit}" for bit in range(vectors.WIDTH)}}


def start_state(first):
    """.ic of the latches, output flip-flops, sense and keeper nodes before the first edge.

    first: level of each input in the first cycle. The latches are open while CLK is low, so they hold
    their inputs; each flip-flop holds Q low, and each RBL is precharged with its sense output low.
    """
    lines = ["* input and data latches, open before the first edge"]
    for name, path in LATCHES.items():
        bit = first[name]
        lines.append(f".ic v(xm.{path}.store)={level(bit)} v(xm.{path}.store_b)={level(not bit)} "
                     f"v(xm.{path}.feedback)={level(bit)}")
    lines.append("* output flip-flops holding Q low, RBL precharged and kept")
    for column in range(vectors.WIDTH):
        flop = f"xm.xrc{column}"
        lines.append(f".ic v({flop}.master)=0 v({flop}.master_b)={{vdd}} v({flop}.master_f)=0 "
                     f"v({flop}.slave)={{vdd}} v({flop}.slave_b)=0 v({flop}.slave_f)={{vdd}}")
        lines.append(f".ic v(xm.rbl{column})={{vdd}} v({flop}.sense)=0")
    return lines


# Largest time step of the march. Against 200 ps, 1 ns read the same bits, cell levels within 10 uV
# and the same word-line glitch at tt, at 10,472 time points and 553 s of transient against 14,873
# and 666 s (2 ns: 10,101 and 545 s).
MARCH_STEP = "1n"
WORDLINES = [f"wwl{r}" for r in range(vectors.ROWS)] + [f"rwl{r}" for r in range(vectors.ROWS)]

# Cycles run after the march and its compare of every cell, for the output flip-flops and the
# same-row write. The march leaves the checkerboard, so the two reads around the cycle with RE low
# return complementary words, row 6 is cleared so that 0x8000 goes over zeros, and the same-row
# write of row 5 flips every cell.
Q_HOLD = [
    vectors.Cycle(7, 0x0F0F, 3),
    vectors.Cycle(9, 0xF0F0, None),
    vectors.Cycle(None, None, 12),
]
SAME_ROW_TAIL = [
    vectors.Cycle(6, 0x0000, None),
    vectors.Cycle(5, 0x5555, 5),
    vectors.Cycle(6, 0x8000, 6),
    vectors.Cycle(None, None, 5),
    vectors.Cycle(None, None, 6),
]
IDLE = vectors.Cycle(None, None, None)


def wordline_busy(part):
    """Cycles that address each word line."""
    busy = {name: [] for name in WORDLINES}
    for local, cycle in enumerate(part):
        if cycle.write_row is not None:
            busy[f"wwl{cycle.write_row}"].append(local)
        if cycle.read_row is not None:
            busy[f"rwl{cycle.read_row}"].append(local)
    return busy


def edges(part):
    """Rising CLK edges of the cycles and of the idle cycle after them."""
    return [rise(local) for local in range(len(part) + 1)]


def march_table(cycles):
    """The march, its idle cycle, the Q-hold cycles and the same-row cycles, with the first cycle of each."""
    table = list(cycles) + [IDLE] + Q_HOLD + SAME_ROW_TAIL
    marks = {"q_hold": len(cycles) + 1, "same_row": len(cycles) + 1 + len(Q_HOLD)}
    vectors.check(table, same_row=True)
    return table, marks


def march_compare_time(cycles):
    """When every cell is compared after the march: late in its idle cycle, as at the end of a deck."""
    return rise(len(cycles) + 1) - 1.5


def held_window(marks):
    """Q must keep the first Q-hold read from just after its falling edge to the third falling edge."""
    first = marks["q_hold"]
    return rise(first) + HIGH + 4, rise(first + 2) + HIGH


def march_deck(cycles, trim=TRIM_CODE):
    """The whole march in one deck from the power-up contents by .ic, then the Q-hold and same-row cycles.

    Q of every read is sampled, every n1 is sampled after the march's idle cycle and again at the
    end, and Q is bounded through the cycle with RE low.
    """
    table, marks = march_table(cycles)
    reads, _ = vectors.expected(table, same_row=True)
    head = ["* march: whole macro, simultaneous read and write over the full pattern, then Q hold and same-row writes",
            "* generated by namra/decks.py from the cycle tables in namra/vectors.py and namra/decks.py", ""]
    body, stop = stimulus(table, random_contents(), trim, bias=True)
    lines = head + body
    q = " ".join(f"q{b}" for b in range(vectors.WIDTH))
    cells = " ".join(f"xm.xarr.xr{r}c{b}.n1" for r in range(vectors.ROWS) for b in range(vectors.WIDTH))
    lines += [".control", "set num_threads=1", "option method=gear reltol=2e-3", START_OPTIONS,
              "save vdd clk " + q + " " + " ".join(f"xm.wwl{r} xm.rwl{r}" for r in range(vectors.ROWS)) + " " + cells,
              f"tran 200p {stop:g}n 0 {MARCH_STEP} uic", "rusage tranpoints trantime", ""]

    # read data, sampled late in the next cycle's high phase; Q changes after the falling edge
    lines.append("* read data")
    lines.append("meas tran vdd_level find v(vdd) at=1n")
    lines.append("echo \"vdd $&vdd_level\" > levels.txt")
    for cycle, word in enumerate(reads):
        if word is None:
            continue
        t = rise(cycle) + PERIOD * 1.4
        for bit in range(vectors.WIDTH):
            lines.append(f"meas tran q_{cycle}_{bit} find v(q{bit}) at={t:g}n")
            lines.append(f"echo \"q {cycle} {bit} $&q_{cycle}_{bit}\" >> levels.txt")

    lines.append("* Q through the cycle with RE low")
    held_from, held_to = held_window(marks)
    for bit in range(vectors.WIDTH):
        lines.append(f"meas tran qmin_{bit} min v(q{bit}) from={held_from:g}n to={held_to:g}n")
        lines.append(f"meas tran qmax_{bit} max v(q{bit}) from={held_from:g}n to={held_to:g}n")
        lines.append(f"echo \"held {bit} $&qmin_{bit} $&qmax_{bit}\" >> levels.txt")

    for label, t in (("n1", march_compare_time(cycles)), ("end", stop - 0.5)):
        lines.append(f"* every cell at {t:g} ns")
        for row in range(vectors.ROWS):
            for bit in range(vectors.WIDTH):
                lines.append(f"meas tran {label}_{row}_{bit} find v(xm.xarr.xr{row}c{bit}.n1) at={t:g}n")
                lines.append(f"echo \"{label} {row} {bit} $&{label}_{row}_{bit}\" >> levels.txt")

    # word lines for the glitch measure, which follows each line's own pulse
    lines.append("wrdata wordlines.txt " + " ".join(f"xm.{name}" for name in WORDLINES))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


READ_STEP = "100p"      # largest time step of the read decks
READ_ACCESS = [
    vectors.Cycle(15, 0xFFFF, 0),
    vectors.Cycle(0, 0x0000, 15),
    vectors.Cycle(1, 0x5555, 0),
    vectors.Cycle(None, None, 15),
]


def read_access_windows(cycles=READ_ACCESS):
    """(start, end, bit, cycle) of each read in a read_access deck, one window per high phase."""
    reads, _ = vectors.expected(cycles, read_access_contents())
    windows = []
    for cycle, word in enumerate(reads):
        if word is not None:
            windows.append((rise(cycle) - 0.5, rise(cycle) + HIGH + 0.5, word, cycle))
    return windows


def read_access_contents():
    # row 0 holds zeros under fifteen rows of ones, the keeper's worst case
    return {row: 0x0000 if row == 0 else 0xFFFF for row in range(vectors.ROWS)}


def read_access(cycles=READ_ACCESS, title="read_access: whole macro, reads of 1 from the far row timed each in its own window",
                end=None, timing_nodes=()):
    """The read_access deck of cycles, run to end (ns) or through the idle cycle after them.

    timing_nodes are saved as well and written to timing.txt in that order."""
    head = [f"* {title}", "* generated by namra/decks.py, do not edit", ""]
    body, stop = stimulus(cycles, read_access_contents(), bias=True)
    stop = end or stop
    senses = " ".join(f"xm.xrc{c}.sense" for c in range(vectors.WIDTH))
    extra = " ".join(timing_nodes)
    # A 100 ps largest step: the model's read of 1 at tt took 0.4207 ns against 0.4181 ns with a 20 ps
    # step, at 741 time points against 2,389. trtol 2 gave 0.4189 ns, but trtol 1 and 3 stopped at the
    # first picosecond, since the deck starts by uic, so the default trtol stays.
    lines = head + body + [".control", "set num_threads=1", "option method=gear", START_OPTIONS,
                           f"save xm.rwl0 xm.rwl15 {senses}{' ' + extra if extra else ''}",
                           f"tran 20p {stop:g}n 0 {READ_STEP} uic",
                           "rusage tranpoints trantime",
                           f"wrdata access.txt xm.rwl0 xm.rwl15 {senses}"]
    if timing_nodes:
        lines.append(f"wrdata timing.txt {extra}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# the model bench's short deck: a read of 0, then a read of 1 from the far row
MODEL_ACCESS = READ_ACCESS[:2]
# CLK, the output flip-flops' master nodes fed back and Q, for the clock-high time of a read and CLK to Q
MODEL_TIMING_NODES = ("clk", *(f"xm.xrc{c}.master_f" for c in range(vectors.WIDTH)),
                      *(f"q{c}" for c in range(vectors.WIDTH)))
# the deck runs this long past the last falling clock, for Q
MODEL_AFTER_FALL = 2.0


def model_access():
    end = rise(len(MODEL_ACCESS) - 1) + HIGH + MODEL_AFTER_FALL
    return read_access(MODEL_ACCESS, "model read: whole macro, a read of 0, then a read of 1 from the far row", end,
                       MODEL_TIMING_NODES)


ENERGY_WARMUP = 2
ENERGY_CYCLES = 8


def energy_cycles():
    # inverse checkerboard over the checkerboard, so every written cell flips, read eight rows away
    count = ENERGY_WARMUP + ENERGY_CYCLES
    return [vectors.Cycle(k, vectors.checkerboard(k) ^ vectors.MASK, (k + 8) % vectors.ROWS) for k in range(count)]


def energy():
    head = ["* energy: whole macro, simultaneous read and write on the checkerboard, VDD energy over eight cycles",
            "* generated by namra/decks.py, do not edit", ""]
    contents = {row: vectors.checkerboard(row) for row in range(vectors.ROWS)}
    body, stop = stimulus(energy_cycles(), contents, trim=None, bias=True)
    start = rise(ENERGY_WARMUP) - 1.0
    end = start + PERIOD * ENERGY_CYCLES
    lines = head + body
    lines += [".control", "set num_threads=1", "option method=gear", START_OPTIONS,
              "save i(vddm) vdd", f"tran 100p {end + 1:g}n uic", "rusage tranpoints trantime",
              f"meas tran charge integ i(vddm) from={start:g}n to={end:g}n",
              "meas tran supply find v(vdd) at=1n",
              f"let e_pj = -1e12*charge*supply/{ENERGY_CYCLES}",
              "echo \"figure e_cycle_pj = $&e_pj\"", ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    benches = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[1] / "benches"
    (benches / "read_access.sp").write_text(read_access())
    (benches / "energy.sp").write_text(energy())


if __name__ == "__main__":
    main()


def replace_lines(text, rules):
    """text with the one line that each rule's pattern matches replaced; rules: {pattern: new line}."""
    lines = text.splitlines()
    found = dict.fromkeys(rules, 0)
    for number, line in enumerate(lines):
        for pattern, replacement in rules.items():
            if re.fullmatch(pattern, line, re.I):
                lines[number] = replacement
                found[pattern] += 1
    missing = [pattern for pattern, count in found.items() if count != 1]
    if missing:
        raise ValueError(f"the header has no single line of {' or '.join(missing)}")
    return "\n".join(lines) + "\n"


def extracted_array(cells):
    """True when the namra_array that signoff supplies is Magic's flat extraction."""
    match = re.search(r"^\.subckt\s+namra_array\b(.*?)^\.ends", cells, re.I | re.M | re.S)
    if not match:
        raise ValueError("signoff's netlist has no namra_array")
    return re.search(r"\bxr0c0_n1\b", match.group(1)) is not None
