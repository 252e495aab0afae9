import re

import pytest

from conftest import ROOT
from namra import decks, read_access_post, write_margin

VDD = 1.5


def cells_text(words, flip=None, level=VDD):
    lines = [f"vdd {VDD}"]
    for k, word in enumerate(words):
        for column in range(16):
            one = (word >> column) & 1
            if flip == (k, column):
                one = 1 - one
            lines.append(f"{k} {column} {level if one else 0.0}")
    return "\n".join(lines) + "\n"


def test_row_written():
    assert write_margin.cell_failures(cells_text(write_margin.WORDS)) == (0, pytest.approx(1.0))
    assert write_margin.written(cells_text(write_margin.WORDS))


def test_lost_far_end_one_counts():
    # the single 1 of 0x8000 at column 15 is not written
    failed, _ = write_margin.cell_failures(cells_text(write_margin.WORDS, flip=(1, 15)))
    assert failed == 1
    assert not write_margin.written(cells_text(write_margin.WORDS, flip=(1, 15)))


def test_weak_one_is_not_a_one():
    failed, lowest = write_margin.cell_failures(cells_text(write_margin.WORDS, level=0.6 * VDD))
    assert failed == 16 and lowest == pytest.approx(0.6)


def test_loaded_word_far_end_one():
    start, words = write_margin.LOADED
    assert start == 0 and words == [0x8000]
    assert write_margin.written(cells_text(words), words)
    # the far-end 1 left at 0 fails, and so does a 0 written as a 1 beside it
    assert write_margin.cell_failures(cells_text(words, flip=(0, 15)), words) == (1, 0.0)
    assert write_margin.cell_failures(cells_text(words, flip=(0, 3)), words)[0] == 1


def test_lone_word_differs_only_at_far_end():
    start, words = write_margin.LONE
    assert start ^ words[0] == 0x8000
    assert write_margin.LOADED[0] ^ write_margin.LOADED[1][0] == 0x8000


def test_loaded_levels_against_the_long_sequence_fail():
    # levels of the one-word loaded run read against the five-word sequence
    with pytest.raises(ValueError):
        write_margin.cell_failures(cells_text(write_margin.LOADED[1]))


def test_missing_cell_level_fails():
    text = "\n".join(cells_text(write_margin.WORDS).splitlines()[:-1]) + "\n"
    with pytest.raises(ValueError):
        write_margin.cell_failures(text)


def test_widths_taken_per_write():
    times = write_margin.write_times()
    lines = []
    pulses = [1.0, 1.2, 1.4, 1.6, 1.8]
    for i in range(13000):
        t = i * 0.01
        high = any(start + 1.5 <= t < start + 1.5 + width for start, width in zip(times, pulses))
        lines.append(f"{t * 1e-9:.6e} {VDD if high else 0.0}")
    got = write_margin.widths("\n".join(lines), VDD)
    assert got == [pytest.approx(w, abs=0.02) for w in pulses]


def traces(access_ns, zero_rises=False, cycles=decks.READ_ACCESS):
    """Word lines of rows 0 and 15 and 16 sense outputs for the cycles of a read_access deck."""
    count = 2 + 16
    rows = []
    windows = decks.read_access_windows(cycles)
    for i in range(int(decks.rise(len(cycles) + 1) * 100)):
        t = i * 0.01
        values = [0.0] * count
        for start, end, word, cycle in windows:
            edge = decks.rise(cycle) + 0.5
            if edge <= t < decks.rise(cycle) + 10:
                row = cycles[cycle].read_row
                values[0 if row == 0 else 1] = VDD
                for column in range(16):
                    if ((word >> column) & 1 or zero_rises) and t >= edge + access_ns[column]:
                        values[2 + column] = VDD
        rows.append(" ".join(f"{t * 1e-9:.6e} {v}" for v in values))
    return "\n".join(rows) + "\n"


def test_slowest_read_of_one():
    access = [0.4] * 16
    access[15] = 0.9
    access[3] = 0.6
    times, columns = read_access_post.read_traces(traces(access), 18)
    worst, held = read_access_post.worst_access(times, columns, VDD)
    assert worst == pytest.approx(0.9, abs=0.02)
    assert held == 32          # two reads of row 0, all zeros


def test_read_of_zero_that_rises_fails():
    times, columns = read_access_post.read_traces(traces([0.4] * 16, zero_rises=True), 18)
    with pytest.raises(ValueError, match="read of 0"):
        read_access_post.worst_access(times, columns, VDD)


def test_model_deck_reads_zero_then_the_far_one():
    reads = [(c.read_row, w) for c, (_, _, w, _) in zip(decks.MODEL_ACCESS, decks.read_access_windows(decks.MODEL_ACCESS))]
    assert reads == [(0, 0x0000), (15, 0xFFFF)]


def test_model_deck_runs_past_its_last_window():
    stop = [line for line in decks.model_access().splitlines() if line.startswith("tran ")]
    # 2 ns past the last falling clock at 45 ns, for Q
    assert stop == ["tran 20p 47n 0 100p uic"]
    assert any(line.startswith("wrdata timing.txt clk xm.xrc0.master_f") and line.endswith(" q15")
               for line in decks.model_access().splitlines())
    assert max(end for _, end, _, _ in decks.read_access_windows(decks.MODEL_ACCESS)) == 45.5


def test_model_slowest_read_of_one():
    from namra import model_run
    access = [0.4] * 16
    access[9] = 0.75
    times, columns = read_access_post.read_traces(traces(access, cycles=decks.MODEL_ACCESS), 18)
    assert model_run.slowest_read(times, columns, VDD) == pytest.approx(0.75, abs=0.02)
    access[9], access[2] = 0.3, 0.62
    times, columns = read_access_post.read_traces(traces(access, cycles=decks.MODEL_ACCESS), 18)
    assert model_run.slowest_read(times, columns, VDD) == pytest.approx(0.62, abs=0.02)


def test_model_read_of_zero_that_rises_fails():
    from namra import model_run
    times, columns = read_access_post.read_traces(traces([0.4] * 16, zero_rises=True, cycles=decks.MODEL_ACCESS), 18)
    with pytest.raises(ValueError, match="read of 0"):
        model_run.slowest_read(times, columns, VDD)


def test_garbled_trace_fails():
    with pytest.raises(ValueError):
        read_access_post.read_traces("0 1 2\n", 18)


def flat_array(swap_row=None, extra=""):
    """A flat namra_array as Magic names it: MN1, MN4 and MN2 of every cell and four capacitors."""
    ports = ([f"WWL{r}" for r in range(16)] + [f"RWL{r}" for r in range(16)] + [f"WBL{c}" for c in range(16)]
             + [f"RBL{c}" for c in range(16)] + ["VDD", "VSS"])
    lines = [".subckt namra_array " + " ".join(ports)]
    count = 0
    for r in range(16):
        for c in range(16):
            n1, n2 = f"xr{r}c{c}_n1", f"xr{r}c{c}_n2"
            mn1 = f"WBL{c} WWL{r} {n1}" if r == swap_row else f"{n1} WWL{r} WBL{c}"
            lines += [f"X{count} {mn1} VSS sky130_fd_pr__nfet_01v8 w=2.4 l=1",
                      f"X{count + 1} {n2} {n1} VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15",
                      f"X{count + 2} RBL{c} RWL{r} {n2} VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"]
            count += 3
    lines += ["Cw1 xr15c0_n1 xr14c0_n1 1e-15", "Cw2 xr14c0_n1 xr14c0_n2 2e-15", "Cw3 WBL0 xr3c0_n1 3e-15",
              "Cw4 xr15c0_n2 WWL15 4e-15"]
    return "\n".join(lines) + extra + "\n.ends\n"


def test_array_row_keeps_the_row_and_the_other_mn1():
    text = write_margin.array_row(flat_array(swap_row=3))
    lines = text.splitlines()
    assert lines[0].startswith(".subckt namra_array_row WWL0 ")
    devices = [line for line in lines if line.startswith("X")]
    # 16 cells of row 15 with three devices each, and MN1 of the 240 other cells
    assert len(devices) == 16 * 3 + 240
    assert not any("xr14" in line or "xr3c" in line for line in devices)
    assert "X0 0 WWL0 WBL0 VSS sky130_fd_pr__nfet_01v8 w=2.4 l=1" in lines
    # a swapped MN1, drain on WBL, keeps its WBL side
    assert any(line.startswith("X") and line.split()[1:4] == ["WBL0", "WWL3", "0"] for line in lines)
    assert "Cw1 xr15c0_n1 0 1e-15" in lines
    assert not any(line.startswith("Cw2 ") for line in lines)
    assert "Cw3 WBL0 0 3e-15" in lines
    assert "Cw4 xr15c0_n2 WWL15 4e-15" in lines


def test_array_row_refuses_what_it_cannot_read():
    with pytest.raises(ValueError, match="no extracted namra_array"):
        write_margin.array_row(".subckt namra_array WWL0\nX0 a b c d nfet\n.ends\n")
    with pytest.raises(ValueError, match="unknown node"):
        write_margin.array_row(flat_array(extra="\nCw9 WBL0 stray 1e-15"))
    with pytest.raises(ValueError, match="cannot read"):
        write_margin.array_row(flat_array(extra="\nR1 WBL0 WBL1 10"))
    # one MN1 of another row missing
    text = flat_array().replace("X0 xr0c0_n1 WWL0 WBL0 VSS sky130_fd_pr__nfet_01v8 w=2.4 l=1\n", "")
    with pytest.raises(ValueError, match="240 of MN1"):
        write_margin.array_row(text)


def test_deck_array_modes():
    with pytest.raises(ValueError, match="array is one of"):
        write_margin.deck("bench", width=5.0, header="h.spice", netlist="n.spice", array=True)


def subcircuits():
    """{name: (ports, nodes, {instance: subcircuit})} of the macro's schematics, names in lower case."""
    found = {}
    for path in sorted((ROOT / "spice").glob("namra_*.sp")):
        lines = []
        for line in path.read_text().lower().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                lines.append(line)
        current = None
        for line in lines:
            fields = line.split()
            if fields[0] == ".subckt":
                ports = [f for f in fields[2:] if "=" not in f]
                current = found.setdefault(fields[1], (set(ports), set(ports), {}))
            elif fields[0].startswith(".ends"):
                current = None
            elif current is not None and fields[0][0] in "xmrc":
                plain = [f for f in fields[1:] if "=" not in f]
                if fields[0][0] == "x":
                    current[2][fields[0]] = plain[-1]
                    plain = plain[:-1]
                elif fields[0][0] in "rc":
                    plain = plain[:2]
                current[1].update(plain)
    return found


def test_every_start_node_is_inside_its_subcircuit():
    # ngspice drops an .ic on a missing node or a port without a word, so each path is resolved here
    circuits = subcircuits()
    body, _ = decks.stimulus(decks.READ_ACCESS, decks.read_access_contents(), bias=True)
    nodes = [n for line in body if line.startswith(".ic") for n in re.findall(r"v\(([^)]+)\)", line)]
    assert len(nodes) == 2 * 256 + 3 * 26 + 8 * 16
    for node in nodes:
        parts = node.split(".")
        assert parts[0] == "xm"
        if parts[1] == "xarr":
            continue            # cells: the array may be the extraction, whose names macro_run maps
        ports, inside, instances = circuits["namra_macro"]
        for instance in parts[1:-1]:
            ports, inside, instances = circuits[instances[instance]]
        assert parts[-1] in inside and parts[-1] not in ports, node


def timing_traces(master_ns, q_ns, cycles=decks.MODEL_ACCESS):
    """CLK, 16 master nodes and 16 Q of a model deck: the last read's master nodes rise master_ns after
    its rising clock and its Q q_ns after its falling clock."""
    last = len(cycles) - 1
    rows = []
    for i in range(int((decks.rise(last) + decks.HIGH + decks.MODEL_AFTER_FALL) * 100) + 1):
        t = i * 0.01
        high = any(decks.rise(c) <= t < decks.rise(c) + decks.HIGH for c in range(len(cycles)))
        values = [VDD if high else 0.0]
        values += [VDD if t >= decks.rise(last) + m else 0.0 for m in master_ns]
        values += [VDD if t >= decks.rise(last) + decks.HIGH + q else 0.0 for q in q_ns]
        rows.append(" ".join(f"{t * 1e-9:.6e} {v}" for v in values))
    return "\n".join(rows) + "\n"


def test_read_timing_takes_the_slowest_master_and_q():
    from namra import model_run
    master, q = [0.9] * 16, [0.3] * 16
    master[4], q[11] = 1.2, 0.5
    times, columns = read_access_post.read_traces(timing_traces(master, q), 33)
    high, clk_to_q = model_run.read_timing(times, columns, VDD)
    # each edge is a 10 ps step from 0 to VDD, so its 50% crossing is 5 ps before the step's sample
    assert high == pytest.approx(1.2, abs=0.011)
    assert clk_to_q == pytest.approx(0.5, abs=0.011)
    master[4], master[7], q[11], q[2] = 0.9, 1.6, 0.3, 0.8
    times, columns = read_access_post.read_traces(timing_traces(master, q), 33)
    high, clk_to_q = model_run.read_timing(times, columns, VDD)
    assert high == pytest.approx(1.6, abs=0.011)
    assert clk_to_q == pytest.approx(0.8, abs=0.011)


def test_read_timing_fails_without_an_edge():
    from namra import model_run
    master, q = [0.9] * 16, [0.3] * 16
    # a master node that never rises within the high phase, a Q past the end of the deck
    master[3] = decks.HIGH + 1
    times, columns = read_access_post.read_traces(timing_traces(master, q), 33)
    with pytest.raises(ValueError, match="master"):
        model_run.read_timing(times, columns, VDD)
    master[3], q[5] = 0.9, decks.MODEL_AFTER_FALL + 1
    times, columns = read_access_post.read_traces(timing_traces(master, q), 33)
    with pytest.raises(ValueError, match="Q"):
        model_run.read_timing(times, columns, VDD)
    with pytest.raises(ValueError):
        model_run.read_timing(times, columns[:-1], VDD)
