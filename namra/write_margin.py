#!/usr/bin/env python3
"""Row decks of the write benches and their searches; the benches themselves run from namra/write_run.py.

write_margin judges the trimmed write pulse over the shortest pulse that writes all four transitions.

One row of 16 cells under its WWL driver (the write row decoder with row 15 addressed), 16 write
drivers, and the other 15 cells of each column as the junction load of their MN1 on WBL. The
row is written five times: 0x0F0F over 0x00FF (all four transitions), 0x0000, 0x8000 over it (a
single 1 at the far end with 15 cells writing 0 over 0), 0xFFFF, then 0x5555. Both widths are
taken at 50% of the far-end WWL: the trimmed one from the write pulse generator, the shortest
one from a bench pulse on the decoder's enable whose width a bracketing bisection sets.

Three rows can be written. write_margin, write_mismatch, trim_sweep and the trim's fit write
row 15 cut from the extracted array that signoff supplies: its 16 drawn cells with every
extracted capacitor that touches them or the array's lines, the other rows' MN1 kept as the
junction load on WBL, and every other node of those rows, which holds still, taken as ground for
the capacitance to it. At fs write_margin also writes row 15 of the whole extracted array (the
other rows holding a checkerboard), about 240 s and 3.2 GB a deck with the kit's whole card
file, so the cut and the whole array are compared there; no other corner compares them.
write_loading writes a row of schematic cells.
"""
import contextlib
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from namra import decks, session, timing  # noqa: E402

START = 0x00FF
WORDS = [0x0F0F, 0x0000, 0x8000, 0xFFFF, 0x5555]
PERIOD = 20.0
ROW = 15
# MN1 drain junction of one unaddressed cell on WBL (0.7 um2 and 5.4 um at about 1 fF/um2 and 0.1 fF/um)
IDLE_CELL_FF = 1.24

# single 1 at the far end, written over 0s (loaded) and over 1s (lone)
LOADED = (0x0000, [0x8000])
LONE = (0x7FFF, [0xFFFF])
LOADING_LONGEST = 18.0
CODES = range(8)
SAMPLES = 16
SAMPLES_AT_ONCE = 4
# corners where write_margin also writes row 15 of the whole extracted array
WHOLE_CORNERS = ("fs",)


def write_times(words=WORDS, first=30.0):
    """Rising edge of each write's clock."""
    return [first + PERIOD * k for k in range(len(words))]


ARRAYS = (False, "row", "whole")
CELL_NODE = re.compile(r"xr(\d+)c\d+_n[12]")


def cell(column, array=False):
    """n1 of the written row's cell in a column: a schematic cell, or row 15 of the flat extraction."""
    return f"xarr.xr{ROW}c{column}_n1" if array else f"xc{column}.n1"


def array_row(cells, row=ROW):
    """namra_array_row: the flat namra_array of a signoff netlist cut down to one row.

    The row's devices and every capacitor on the row or the array's lines stay. Of the other rows
    only MN1 stays, gate on its WWL, drain on WBL and n1 at ground; their other nodes hold still in
    a write, so a capacitor to them goes to ground, and one between two of them is left out.
    """
    match = re.search(r"^\.subckt\s+namra_array\b(.*?)^\.ends", cells, re.I | re.M | re.S)
    if not match or not decks.extracted_array(cells):
        raise ValueError("the netlist has no extracted namra_array")
    lines = match.group(1).splitlines()
    ports = lines[0].split()
    if len(ports) != 66:
        raise ValueError(f"namra_array has {len(ports)} ports, expected 66")

    def other(node):
        found = CELL_NODE.fullmatch(node)
        if found:
            return int(found.group(1)) != row
        if node not in ports:
            raise ValueError(f"unknown node {node} in namra_array")
        return False

    out = [".subckt namra_array_row " + " ".join(ports)]
    kept = {"X": 0, "C": 0, "MN1": 0}
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "Xx":
            terminals = fields[1:5]
            if not any(other(node) for node in terminals):
                out.append(line)
                kept["X"] += 1
            elif re.fullmatch(r"WWL\d+", terminals[1]) and re.fullmatch(r"WBL\d+", terminals[2]) and other(terminals[0]):
                out.append(" ".join([fields[0], "0"] + fields[2:]))
                kept["MN1"] += 1
            elif re.fullmatch(r"WWL\d+", terminals[1]) and re.fullmatch(r"WBL\d+", terminals[0]) and other(terminals[2]):
                out.append(" ".join(fields[:3] + ["0"] + fields[4:]))
                kept["MN1"] += 1
        elif fields[0][0] in "Cc":
            a, b = fields[1:3]
            if other(a) and other(b):
                continue
            out.append(" ".join([fields[0], "0" if other(a) else a, "0" if other(b) else b] + fields[3:]))
            kept["C"] += 1
        else:
            raise ValueError(f"cannot read {line!r} in namra_array")
    if kept["MN1"] != 15 * 16 or kept["X"] == 0:
        raise ValueError(f"kept {kept['X']} row devices and {kept['MN1']} other MN1, expected 240 of MN1")
    out.append(".ends namra_array_row")
    return "\n".join(out) + "\n"


def deck(source, trim=decks.TRIM_CODE, width=None, start=START, words=WORDS, first=30.0, tail=PERIOD, probes=(),
         header=None, netlist=None, array=False):
    """source 'generator' uses namra_write_pulse; 'bench' drives the enable with a pulse of width ns.

    trim is one code, or a code for each write that changes in the low phase before it. The
    cells are sampled tail - 0.5 ns after each write's edge, and probes are extra saved nodes.
    array "row" writes row 15 cut from the extracted namra_array in netlist, "whole" row 15 of it.
    """
    lines, setup, commands = parts(source, trim, width, start, words, first, tail, probes, header, netlist, array)
    return "\n".join(lines + [".control"] + setup + commands + [".endc", ".end", ""])


def parts(source, trim=decks.TRIM_CODE, width=None, start=START, words=WORDS, first=30.0, tail=PERIOD, probes=(),
          header=None, netlist=None, array=False):
    """deck() as the circuit's lines, the control block's setup, and the commands of one run."""
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    if array not in ARRAYS:
        raise ValueError(f"array is one of {ARRAYS}")
    if array and not decks.extracted_array(Path(netlist).read_text()):
        raise ValueError(f"{netlist} has no extracted namra_array")
    times = write_times(words, first)
    stop = times[-1] + tail
    clock = ["0 0"]
    for t in times:
        clock += [f"{t:g}n 0", f"{t + 0.1:g}n {{vdd}}", f"{t + decks.HIGH:g}n {{vdd}}", f"{t + decks.HIGH + 0.1:g}n 0"]
    lines = ["* write_margin run, generated by namra/write_margin.py",
             f".include {header or os.environ['SIGNOFF_HEADER']}",
             f".include {netlist}",
             f".include {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
             "Vdd vdd 0 {vdd}",
             "Vclk clk_v 0 pwl(" + " ".join(clock) + ")",
             # 200 ohm sources: a bare source on a gate stalled the time step at a data edge
             "Rclk clk_v clk_s 200",
             "Xbclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4",
             "Xcd1 clk cd1 vdd 0 namra_inv", "Xcd2 cd1 ckd vdd 0 namra_inv wn=2 wp=4",
             # data latches wait for the enable to end, as in the macro
             "Xwpd1 en wpd1 vdd 0 namra_inv", "Xwpd2 wpd1 wpd vdd 0 namra_inv",
             "Xckw1 ckd wpd ckw_b vdd 0 namra_nor2", "Xckw2 ckw_b ckw vdd 0 namra_inv wn=3 wp=6"]

    if source == "generator":
        lines += ["Vwe we 0 {vdd}"]
        codes = [trim] * len(words) if isinstance(trim, int) else list(trim)
        for bit in range(3):
            points = [f"0 {level((codes[0] >> bit) & 1)}"]
            for before, after, t in zip(codes, codes[1:], times[1:]):
                if (before >> bit) & 1 != (after >> bit) & 1:
                    points += [f"{t - 2.5:g}n {level((before >> bit) & 1)}", f"{t - 2.4:g}n {level((after >> bit) & 1)}"]
            source = f"pwl({' '.join(points)})" if len(points) > 1 else level((codes[0] >> bit) & 1)
            lines.append(f"Vtrim{bit} trim{bit}_s 0 {source}")
            lines.append(f"Rtrim{bit} trim{bit}_s trim{bit} 1k")
        lines.append("Xwp clk we trim0 trim1 trim2 en vdd 0 namra_write_pulse")
    else:
        points = ["0 0"]
        for t in times:
            begin = t + 0.3
            points += [f"{begin:g}n 0", f"{begin + 0.05:g}n {{vdd}}", f"{begin + width:g}n {{vdd}}", f"{begin + width + 0.05:g}n 0"]
        lines += ["Ven en_v 0 pwl(" + " ".join(points) + ")", "Ren en_v en_s 200", "Xen1 en_s en_b vdd 0 namra_inv wn=1 wp=2",
                  "Xen2 en_b en vdd 0 namra_inv wn=2 wp=4"]
    lines.append("Cen en 0 60f")

    # row 15 addressed
    lines.append("Xdec " + " ".join(["vdd 0"] * 4) + " en " + " ".join(f"wl_d{r}" for r in range(16)) + " vdd 0 namra_row_decoder")
    if array:
        # the extraction has the rows' capacitance but no resistance: 50 ohm of met1 per row, lumped
        lines += [f"Rw{r} wl_d{r} {'wwl' if r == ROW else f'wwl{r}'} 50" for r in range(16)]
    else:
        lines += [f"Rwa wl_d{ROW} wl_m 25", "Cwa wl_m 0 5f", "Rwb wl_m wwl 25", "Cwb wwl 0 5f"]

    # data, changed 1 ns after each write's edge through kit buffers
    for column in range(16):
        points = [f"0 {'{vdd}' if (words[0] >> column) & 1 else 0}"]
        for before, after, t in zip(words, words[1:], times):
            if (before >> column) & 1 != (after >> column) & 1:
                points += [f"{t + 1:g}n {'{vdd}' if (before >> column) & 1 else 0}", f"{t + 1.1:g}n {'{vdd}' if (after >> column) & 1 else 0}"]
        lines.append(f"Vwd{column} wd{column}_v 0 pwl(" + " ".join(points) + ")")
        lines.append(f"Rwd{column} wd{column}_v wd{column}_s 200")
        lines.append(f"Xbwd{column} wd{column}_s 0 0 vdd vdd wd{column} sky130_fd_sc_hd__buf_2")
        lines.append(f"Xwd{column} wd{column} ckw wbl{column} vdd 0 namra_write_driver")
        if not array:
            lines.append(f"Cwbl{column} wbl{column} 0 {15 + 15 * IDLE_CELL_FF:g}f")
            lines.append(f"Xc{column} wwl 0 wbl{column} vdd vdd 0 namra_bitcell")
    ic = []
    if array:
        # read port idle: RWL low, RBL held at its precharge level
        rows = " ".join("wwl" if r == ROW else f"wwl{r}" for r in range(16))
        name = "namra_array" if array == "whole" else "namra_array_row"
        lines.append(f"Xarr {rows} {' '.join(['0'] * 16)} {' '.join(f'wbl{c}' for c in range(16))} "
                     f"{' '.join(['vdd'] * 16)} vdd 0 {name}")
        if array == "row":
            lines.append(array_row(Path(netlist).read_text()))
    if array == "whole":
        contents = {r: start if r == ROW else (0x5555 if r % 2 else 0xAAAA) for r in range(16)}
    else:
        contents = {ROW: start}
    for row, word in contents.items():
        for column in range(16):
            one = (word >> column) & 1
            n1 = f"xarr.xr{row}c{column}_n1" if array else f"xc{column}.n1"
            ic.append(f"v({n1})={'{vdd}' if one else 0} v({n1[:-1]}2)={0 if one else '{vdd}'}")
    for k in range(0, len(ic), 4):
        lines.append(".ic " + " ".join(ic[k:k + 4]))

    # A 200 ps largest step: with the 10 ps print step as the largest, the time step collapsed
    # at the end of a 7.025 ns bench pulse at tt, whatever the integration method. Against 50 ps
    # the write fit at tt, 1.5 V, 27 C moved by 0.007 ns at most, within its 0.02 ns tolerance, at
    # 0.72 of the CPU; 500 ps and 1 ns gave the same as 200 ps. A relative tolerance of 3e-4 against
    # 1e-4 moved the write fit at tt by 0.01 ns at most, within the search's 0.02 ns, at 0.84 of the CPU.
    setup = ["set num_threads=1", "option method=gear reltol=3e-4 klu",
             "save vdd wwl " + " ".join(cell(c, array) for c in range(16)) + "".join(f" {p}" for p in probes)]
    commands = [f"tran 10p {stop:g}n 0 200p", "wrdata wwl.txt wwl" + "".join(f" {p}" for p in probes),
                "meas tran supply find v(vdd) at=1n",
                "echo \"vdd $&supply\" > cells.txt"]
    for k, t in enumerate(times):
        for column in range(16):
            commands.append(f"meas tran n_{k}_{column} find v({cell(column, array)}) at={t + tail - 0.5:g}n")
            commands.append(f"echo \"{k} {column} $&n_{k}_{column}\" >> cells.txt")
    return lines, setup, commands


def level(bit):
    return "{vdd}" if bit else "0"


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(session.kit_deck(text, folder))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*error", done.stdout + done.stderr, re.I | re.M):
        raise RuntimeError(f"{folder.name}: ngspice failed")
    return (folder / "wwl.txt").read_text(), (folder / "cells.txt").read_text()


class Runs:
    """Runs of one row deck in one ngspice session, so that its devices expand once.

    Each run takes deck arguments over the fixed ones. Between runs only voltage sources may
    change, and they change by alter; wwl.txt and cells.txt of each run are kept under its tag.
    """

    def __init__(self, folder, vdd, **fixed):
        self.folder = Path(folder)
        self.vdd = vdd
        self.fixed = fixed
        self.lines = None
        self.session = None

    def run(self, tag, **changes):
        lines, setup, commands = parts(**{**self.fixed, **changes})
        if self.session is None:
            self.folder.mkdir(parents=True, exist_ok=True)
            (self.folder / "deck.sp").write_text(session.kit_deck("\n".join(lines + [".end", ""]), self.folder))
            self.session = session.Session(self.folder / "deck.sp")
            prefix = setup
        else:
            prefix = session.alterations(self.lines, lines, self.vdd)
        self.lines = lines
        for name in ("wwl", "cells"):
            (self.folder / f"{name}.txt").unlink(missing_ok=True)
        self.session.run(prefix + commands + ["destroy all"])
        texts = []
        for name in ("wwl", "cells"):
            kept = self.folder / f"{name}_{tag}.txt"
            os.replace(self.folder / f"{name}.txt", kept)
            texts.append(kept.read_text())
        # the deck's sources take {vdd} from the header, an alter takes the number given here
        supply = float(texts[1].split()[1])
        if abs(supply - self.vdd) > 1e-6:
            raise ValueError(f"{self.folder.name}: the deck runs at {supply:g} V, the session alters at {self.vdd:g} V")
        return texts

    def close(self):
        """CPU seconds of the session's ngspice, or 0 when nothing ran."""
        return self.session.close() if self.session else 0.0

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if self.session:
            self.session.__exit__(kind, value, traceback)
        return False


def written(cells_text, words=WORDS):
    """True when every cell holds its word after every write."""
    failed, _ = cell_failures(cells_text, words)
    return failed == 0


def widths(wwl_text, vdd, words=WORDS, first=30.0):
    times, values = [], []
    for line in wwl_text.splitlines():
        t, v = line.split()[:2]
        times.append(float(t) * 1e9)
        values.append(float(v))
    return [timing.pulse_width(times, values, vdd / 2, after=t - 1) for t in write_times(words, first)]


def cell_failures(cells_text, words=WORDS):
    """Cells of the row that missed any of the writes, and the lowest written 1 over VDD."""
    lines = cells_text.splitlines()
    vdd = float(lines[0].split()[1])
    failed, lowest_one, count = set(), math.inf, 0
    for line in lines[1:]:
        count += 1
        k, column, volts = line.split()
        k, column, volts = int(k), int(column), float(volts)
        want = (words[k] >> column) & 1
        if want:
            lowest_one = min(lowest_one, volts / vdd)
        if not math.isfinite(volts) or not ((volts >= 0.7 * vdd) if want else (volts <= 0.3 * vdd)):
            failed.add(column)
    if count != 16 * len(words):
        raise ValueError(f"{count} cell levels, expected {16 * len(words)}")
    return len(failed), lowest_one


def mismatch_header(text, seed):
    """The nominal header as signoff writes it for mismatch sample seed: the kit's mismatch switch on, and the seed."""
    lines = decks.replace_lines(text, {r"\.param\s+MC_MM_SWITCH\s*=\s*0\s*": ".param MC_MM_SWITCH=1",
                                      r"\.option\s+seed\s*=\s*1\s*": f".option seed={seed}"}).splitlines()
    if not re.fullmatch(r"\*\s*\w+\s*", lines[0]):
        raise ValueError(f"the header's first line {lines[0]!r} names no corner")
    lines[0] = f"{lines[0].rstrip()} sample {seed}"
    return "\n".join(lines) + "\n"


def slot_for(array):
    """A machine-wide slot for the whole extracted array, nothing for a row."""
    if array != "whole":
        return contextlib.nullcontext()
    from namra import slots
    return slots.slot()


def shortest_write(out, vdd, start=START, words=WORDS, longest=decks.HIGH - 1, name="bench", array=False,
                   low=0.05, tolerance=0.02, high=None):
    """Far-end WWL width of the shortest bench pulse that writes the row, by bracketing bisection.

    A high guess that fails becomes the low bound of a search up to longest. Every run of the
    search alters the enable's PWL in one ngspice session."""
    runs, results = {}, {}
    with slot_for(array), Runs(out / name, vdd, source="bench", start=start, words=words, array=array) as row:

        def passes(width):
            if width not in results:
                wwl_text, cells_text = row.run(f"{width:.4f}", width=width)
                results[width] = written(cells_text, words)
                # a pulse too short to reach 50% writes nothing, so only a passing run is measured
                if results[width]:
                    runs[width] = min(widths(wwl_text, vdd, words))
            return results[width]

        # a low bound that writes halves until it fails
        while low > 0.05 and passes(low):
            low = max(0.05, low / 2)
        if high is not None and high < longest and not passes(high):
            low, high = high, None
        return runs[timing.bisect(passes, low, high or longest, tolerance)]


def step_ratio(pulses):
    """Least P(k+2)/P(k) over codes 0 to 7."""
    if len(pulses) != len(CODES) or any(not math.isfinite(p) or p <= 0 for p in pulses):
        raise ValueError(f"the step ratio needs {len(CODES)} positive pulse widths")
    return min(pulses[k + 2] / pulses[k] for k in range(len(pulses) - 2))
