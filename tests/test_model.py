import math
from pathlib import Path

import pytest

from namra import model_run, model_sim, read_fit, vectors

CASES = Path(__file__).parent / "cases"
def icarus(test):
    """Marks a test that runs Icarus; a machine without it fails the test, never skips it."""
    return test


# Icarus runner

def test_vector_lines_and_idle_tail():
    lines = model_sim.vector_lines([vectors.Cycle(3, 0x8000, None), vectors.Cycle(None, None, 3)], 5).splitlines()
    assert lines == ["1 3 8000 0 0 5", "0 0 0000 1 3 5", "0 0 0000 0 0 5"]


def test_wrong_bits_counts_x_and_values():
    assert model_sim.wrong_bits("ffff", 0xFFFF) == 0
    assert model_sim.wrong_bits("fffe", 0xFFFF) == 1
    assert model_sim.wrong_bits("7fff", 0xFFFF) == 1
    assert model_sim.wrong_bits("00x0", 0x0000) == 4


def test_parse_rejects_unknown_and_missing_lines():
    cycles = [vectors.Cycle(0, 1, None), vectors.Cycle(None, None, 0)]
    rows = "\n".join(f"row {r} 0000" for r in range(16))
    good = f"read_access_ns 0.3\nready_ns 0.7\nread 1 0001\n{rows}\ndone\n"
    reads, parsed_rows, found = model_sim.parse(good, cycles)
    assert reads == {1: "0001"} and found["read_access_ns"] == 0.3 and len(parsed_rows) == 16
    with pytest.raises(ValueError):
        model_sim.parse(good + "warning: something\n", cycles)
    with pytest.raises(ValueError):
        model_sim.parse(good.replace("done\n", ""), cycles)
    with pytest.raises(ValueError):
        model_sim.parse(good.replace("read 1 0001\n", ""), cycles)


def test_bad_parameter_name_fails(tmp_path):
    with pytest.raises(ValueError):
        model_sim.testbench({"rbl cap": 1.0}, {})


@icarus
def test_full_pattern_passes_at_code_5(tmp_path):
    result = model_sim.run_cycles({}, 5, vectors.full_pattern(), tmp_path)
    assert result["bits_expected"] == 1024 and result["bit_errors"] == 0


@icarus
def test_short_pulse_leaves_cells_unwritten(tmp_path):
    # a pulse of 0.5 ns is below every shortest writing pulse
    params = {"PULSE_P5_NS": 0.5}
    result = model_sim.run_cycles(params, 5, vectors.full_pattern(), tmp_path)
    assert result["bit_errors"] > 500


@icarus
def test_pulseless_code_writes_nothing(tmp_path):
    # a code with no WWL pulse on the transistors has width 0 in the model; code 4 beside it writes
    params = {"PULSE_P3_NS": 0.0, "PULSE_P4_NS": 5.0}
    cycles = [vectors.Cycle(0, 0x0000, None), vectors.Cycle(None, None, 0)]
    assert model_sim.run_cycles(params, 3, cycles, tmp_path / "p3", {0: 0xFFFF})["bit_errors"] == 32
    assert model_sim.run_cycles(params, 4, cycles, tmp_path / "p4", {0: 0xFFFF})["bit_errors"] == 0


@icarus
def test_each_code_takes_its_own_width(tmp_path):
    # widths that write only at code 6: a table read at the wrong code fails one of the two
    params = {f"PULSE_P{k}_NS": (3.0 if k == 6 else 0.2) for k in range(8)}
    cycles = [vectors.Cycle(0, 0x0000, None), vectors.Cycle(None, None, 0)]
    assert model_sim.run_cycles(params, 6, cycles, tmp_path / "p6", {0: 0xFFFF})["bit_errors"] == 0
    for code in (5, 7):
        assert model_sim.run_cycles(params, code, cycles, tmp_path / f"p{code}", {0: 0xFFFF})["bit_errors"] == 32


@icarus
def test_loaded_word_is_slowest(tmp_path):
    # the pulse lies between the lone and the loaded write 1
    params = {"PULSE_P0_NS": 1.0, "WRITE01_LONE_NS": 0.8, "WRITE01_LOADED_NS": 1.2}
    preset = {0: 0x0000, 1: 0x7FFF}
    loaded = [vectors.Cycle(0, 0x8000, None), vectors.Cycle(None, None, 0)]
    lone = [vectors.Cycle(1, 0xFFFF, None), vectors.Cycle(None, None, 1)]
    assert model_sim.run_cycles(params, 0, loaded, tmp_path / "loaded", preset)["bit_errors"] == 2
    assert model_sim.run_cycles(params, 0, lone, tmp_path / "lone", preset)["bit_errors"] == 0


@icarus
def test_pulse_is_cut_at_falling_clock(tmp_path):
    # a 40 ns planned pulse is cut to 15 ns minus the WWL delay, below the 14.9 ns needed
    params = {"PULSE_P0_NS": 40.0, "WWL_DELAY_NS": 0.2, "WRITE10_NS": 14.9}
    cycles = [vectors.Cycle(0, 0x0000, None), vectors.Cycle(None, None, 0)]
    result = model_sim.run_cycles(params, 0, cycles, tmp_path, {0: 0xFFFF})
    assert result["bit_errors"] == 32


# the model's read path: known answers for C dV / (I_read - I_keeper) along the far-end RWL edge

STEP_EDGE = [(-0.0005, 0.0), (0.0005, 1.5)]
READ_PARAMS = {"RBL_CAP_FF": 20.0, "SENSE_TRIP_V": 1.0, "SENSE_DELAY_NS": 0.2, "RWL_DELAY_NS": 0.4,
               "FF_SETUP_NS": 0.25, "CLK_TO_Q_NS": 0.3}


def read_table(folder, read_ua=100.0, keeper_ua=0.0, edge=STEP_EDGE, vdd=1.5, name="table.txt"):
    """A read table whose current is read_ua(rwl, rbl) (or a constant) at 0.01 V steps of RBL and tenths of VDD on RWL."""
    rbl = [round(k * 0.01, 6) for k in range(int(round(vdd / 0.01)) + 1)]
    rwl = [vdd * k / 10 for k in range(11)]
    current = read_ua if callable(read_ua) else (lambda w, b: read_ua)
    table = Path(folder) / name
    Path(folder).mkdir(parents=True, exist_ok=True)
    table.write_text(read_fit.table_text("test table", edge, rwl, rbl, [[current(w, b) for b in rbl] for w in rwl],
                                         [keeper_ua] * len(rbl)))
    return table


def model_read(tmp_path, name, params=None, **table):
    folder = tmp_path / name
    return model_sim.read_access(dict(READ_PARAMS, **(params or {})), folder, read_table(folder, **table))


@icarus
def test_model_read_access_known_answer(tmp_path):
    # 20 fF over 0.5 V at 100 uA less no keeper is 0.1 ns, plus 0.2 ns of sense delay;
    # the clock-high time adds 0.4 ns of RWL delay and 0.25 ns of setup
    access, high = model_read(tmp_path, "base")
    assert access == pytest.approx(0.3, abs=0.002)
    assert high == pytest.approx(0.95, abs=0.002)


@icarus
def test_model_read_access_moves_with_c_current_and_trip(tmp_path):
    base = model_read(tmp_path, "base")[0]
    # twice the capacitance, half the current, or the keeper taking half: twice the 0.1 ns discharge
    assert model_read(tmp_path, "c40", {"RBL_CAP_FF": 40.0})[0] == pytest.approx(0.4, abs=0.002)
    assert model_read(tmp_path, "c10", {"RBL_CAP_FF": 10.0})[0] == pytest.approx(0.25, abs=0.002)
    assert model_read(tmp_path, "i50", read_ua=50.0)[0] == pytest.approx(0.4, abs=0.002)
    assert model_read(tmp_path, "i200", read_ua=200.0)[0] == pytest.approx(0.25, abs=0.002)
    assert model_read(tmp_path, "k50", keeper_ua=50.0)[0] == pytest.approx(0.4, abs=0.002)
    # a lower trip is a larger swing: 1.0 V instead of 0.5 V
    assert model_read(tmp_path, "trip", {"SENSE_TRIP_V": 0.5})[0] == pytest.approx(0.4, abs=0.002)
    assert model_read(tmp_path, "trip_high", {"SENSE_TRIP_V": 1.25})[0] == pytest.approx(0.25, abs=0.002)
    assert base == pytest.approx(0.3, abs=0.002)


@icarus
def test_model_read_current_follows_rbl_and_the_rwl_edge(tmp_path):
    # I = 100 uA * V / 1.5 gives C * 1.5 V / 100 uA * ln(1.5 / 1.0)
    access = model_read(tmp_path, "rbl", read_ua=lambda w, b: 100.0 * b / 1.5)[0]
    assert access - 0.2 == pytest.approx(20e-15 * 1.5 / 100e-6 * math.log(1.5) * 1e9, abs=0.002)
    # I = 100 uA * RWL / 1.5 on a 1 ns linear edge centred on its 50% crossing: 100 fF over 0.5 V is
    # 50 fC, which the rising current delivers exactly at the end of the edge, 0.5 ns after 50%
    ramp = [(-0.5, 0.0), (0.5, 1.5)]
    access = model_read(tmp_path, "rwl", {"RBL_CAP_FF": 100.0}, read_ua=lambda w, b: 100.0 * w / 1.5, edge=ramp)[0]
    assert access == pytest.approx(0.7, abs=0.003)
    # the same edge, moved 0.3 ns later against its own 50% point, reads 0.3 ns sooner after it
    late = [(-0.2, 0.0), (0.8, 1.5)]
    access = model_read(tmp_path, "late", {"RBL_CAP_FF": 100.0}, read_ua=lambda w, b: 100.0 * w / 1.5, edge=late)[0]
    assert access == pytest.approx(1.0, abs=0.003)


@icarus
def test_model_late_read_and_late_q(tmp_path):
    # 0.6 uA needs 16.7 ns to the trip, so every read of the full pattern is past the 15 ns high phase
    folder = tmp_path / "slow"
    result = model_sim.run_cycles(READ_PARAMS, 5, vectors.full_pattern(), folder, table=read_table(folder, read_ua=0.6))
    assert result["read_bit_errors"] == result["bits_expected"]
    # Q comes CLK_TO_Q after the falling clock; the bench looks 1 ns after it
    folder = tmp_path / "late_q"
    table = read_table(folder)
    assert model_sim.run_cycles(READ_PARAMS, 5, vectors.full_pattern(), folder, table=table)["bit_errors"] == 0
    late = dict(READ_PARAMS, CLK_TO_Q_NS=1.5)
    result = model_sim.run_cycles(late, 5, vectors.full_pattern(), tmp_path / "late_q2", table=table)
    assert result["read_bit_errors"] > 0


@icarus
@pytest.mark.parametrize("damage", ["missing", "word", "short", "long", "narrow", "keeper_wins", "edge_back"])
def test_model_refuses_a_bad_read_table(tmp_path, damage):
    folder = tmp_path / damage
    table = read_table(folder, keeper_ua=150.0 if damage == "keeper_wins" else 0.0)
    lines = table.read_text().splitlines()
    if damage == "missing":
        table.unlink()
    elif damage == "word":
        lines[5] = lines[5].replace(lines[5].split()[0], "abc", 1)
    elif damage == "short":
        lines = lines[:-1]
    elif damage == "long":
        lines.append("1.0")
    elif damage == "narrow":
        # an RBL range that stops below VDD
        table.write_text(read_fit.table_text("narrow", STEP_EDGE, [0.15 * k for k in range(11)],
                                             [0.1 * k for k in range(13)], [[100.0] * 13] * 11, [0.0] * 13))
    elif damage == "edge_back":
        lines[2], lines[3] = lines[3], lines[2]
    if damage not in ("missing", "narrow", "keeper_wins"):
        table.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError):
        model_sim.read_access(READ_PARAMS, folder / "run", table)


# read fit

def test_spice_numbers():
    assert read_fit.spice_number("2.5f") == pytest.approx(2.5e-15)
    assert read_fit.spice_number("1e-15") == pytest.approx(1e-15)
    assert read_fit.spice_number("3meg") == pytest.approx(3e6)
    with pytest.raises(ValueError):
        read_fit.spice_number("abc")


def test_rbl_wire_caps():
    caps = read_fit.rbl_wire_caps((CASES / "model_extracted_array.sp").read_text())
    assert caps[0] == pytest.approx(3.5)
    assert caps[1] == pytest.approx(5.0)


def test_rbl_wire_caps_fail_without_extraction():
    with pytest.raises(ValueError):
        read_fit.rbl_wire_caps(".subckt namra_array RBL0\nX1 a b c d nfet\n.ends\n")
    with pytest.raises(ValueError):
        read_fit.rbl_wire_caps("* nothing\n")


def test_echoed_figures():
    text = "x = 1\nsense_trip_v = 0.83\nsense_delay_ns = 0.17\n"
    assert read_fit.echoed(text, ["sense_trip_v", "sense_delay_ns"]) == {"sense_trip_v": 0.83, "sense_delay_ns": 0.17}
    with pytest.raises(ValueError):
        read_fit.echoed(text, ["sense_trip_v", "column_access_ns"])
    with pytest.raises(ValueError):
        read_fit.echoed(text + "sense_trip_v = 0.9\n", ["sense_trip_v"])
    with pytest.raises(ValueError):
        read_fit.echoed("sense_trip_v = nan\n", ["sense_trip_v"])


def test_curve_and_interpolation():
    text = "\n".join(f" {v / 10:.2f} {v * 1e-6:.3e}" for v in range(15, -1, -1))
    pairs = read_fit.curve(text)
    assert read_fit.interpolate(pairs, 0.75) == pytest.approx(7.5e-6)
    with pytest.raises(ValueError):
        read_fit.interpolate(pairs, 1.6)
    with pytest.raises(ValueError):
        read_fit.curve(text + "\n1.0\n")


def sweep_text(levels, current):
    return "\n".join(f" {v:.4f} {current(v):.6e}" for v in levels)


def test_current_table_from_the_rwl_sweeps():
    levels = [1.5 - 0.01 * k for k in range(151)]
    texts = [sweep_text(levels, lambda v, k=k: 1e-6 * k * v) for k in range(read_fit.RWL_LEVELS)]
    rbl, rows = read_fit.current_table(texts, 1.5)
    assert rbl[0] == 0.0 and rbl[-1] == 1.5 and len(rbl) == 151
    # uA, rising RBL, one row a level
    assert rows[3][-1] == pytest.approx(4.5) and rows[10][75] == pytest.approx(7.5)
    with pytest.raises(ValueError, match="different RBL points"):
        read_fit.current_table(texts[:-1] + [sweep_text(levels[:-1], lambda v: 1e-6)], 1.5)
    with pytest.raises(ValueError, match="RWL levels"):
        read_fit.current_table(texts[:-1], 1.5)
    with pytest.raises(ValueError, match="not 0 to"):
        read_fit.current_table(texts, 1.65)
    with pytest.raises(ValueError):
        read_fit.current_table(texts[:-1] + [texts[1].replace("e-0", "x-0", 1)], 1.5)


def test_rwl_edge_of_a_known_ramp():
    # 0 to 1.5 V from 10 to 10.2 ns: 10% is 0.08 ns before the 50% point, 90% 0.08 ns after it
    rows = [(t / 1000, 0.0 if t < 10000 else min(1.5, 1.5 * (t - 10000) / 200)) for t in range(9000, 12000, 5)]
    text = "\n".join(f"{t * 1e-9:.6e} {v:.6f}" for t, v in rows)
    edge = read_fit.rwl_edge(text, 1.5, (0.1, 0.5, 0.9))
    assert edge == [(pytest.approx(-0.08, abs=1e-6), pytest.approx(0.15)), (0.0, 0.75),
                    (pytest.approx(0.08, abs=1e-6), pytest.approx(1.35))]
    # a falling edge has no rising crossing; an edge that stops at 80% never reaches 90%
    falling = "\n".join(f"{t * 1e-9:.6e} {1.5 - v:.6f}" for t, v in rows)
    with pytest.raises(ValueError):
        read_fit.rwl_edge(falling, 1.5, (0.1, 0.5, 0.9))
    low = "\n".join(f"{t * 1e-9:.6e} {0.8 * v:.6f}" for t, v in rows)
    with pytest.raises(ValueError, match="0.9"):
        read_fit.rwl_edge(low, 1.5, (0.1, 0.5, 0.9))
    # a second, slower edge from 30 to 30.4 ns is taken after 29 ns, and only then
    second = rows + [(t / 1000, 0.0 if t < 30000 else min(1.5, 1.5 * (t - 30000) / 400)) for t in range(25000, 32000, 5)]
    second = [(t, 0.0) if 15 <= t < 30 else (t, v) for t, v in second]
    text = "\n".join(f"{t * 1e-9:.6e} {v:.6f}" for t, v in second)
    assert read_fit.rwl_edge(text, 1.5, (0.1, 0.5, 0.9), after=29)[0][0] == pytest.approx(-0.16, abs=1e-6)
    assert read_fit.rwl_edge(text, 1.5, (0.1, 0.5, 0.9))[0][0] == pytest.approx(-0.08, abs=1e-6)


def test_charge_cap_known_answer():
    # 10 fC over 1.5 - 1.0 V is 20 fF, plus 5 fF of wire
    assert read_fit.charge_cap(10.0, 1.5, 1.0, 5.0) == pytest.approx(25.0)
    assert read_fit.charge_cap(10.0, 1.5, 0.5, 5.0) == pytest.approx(15.0)
    for args in [(-10.0, 1.5, 1.0, 5.0), (10.0, 1.5, 1.6, 5.0), (10.0, 1.5, 1.0, -1.0)]:
        with pytest.raises(ValueError):
            read_fit.charge_cap(*args)


def test_table_text_refuses_mismatched_sizes():
    text = read_fit.table_text("c", [(-0.1, 0.0), (0.1, 1.5)], [0.0, 1.5], [0.0, 0.75, 1.5], [[1, 2, 3], [4, 5, 6]], [0, 0, 1])
    assert text.splitlines()[:5] == ["// c", "2", "-0.100000 0.000000", "0.100000 1.500000", "2 3"]
    with pytest.raises(ValueError):
        read_fit.table_text("c", [(0, 0), (1, 1)], [0.0, 1.5], [0.0, 1.5], [[1, 2]], [0, 0])
    with pytest.raises(ValueError):
        read_fit.table_text("c\nd", [(0, 0), (1, 1)], [0.0, 1.5], [0.0, 1.5], [[1, 2], [3, 4]], [0, 0])


# bench figure

def test_error_pct_both_orders():
    assert model_run.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model_run.error_pct(1.0, 1.1) == pytest.approx(100 * 0.1 / 1.1)
    with pytest.raises(ValueError):
        model_run.error_pct(1.0, 0.0)


# read path deck: the macro's own clock block, read decoder and read columns

MACRO = (Path(__file__).parents[1] / "spice" / "namra_macro.sp").read_text()


def test_read_path_deck_takes_the_macros_own_instances():
    deck = read_fit.read_path_deck("h.spice", "n.spice", MACRO, 1.5)
    lines = deck.splitlines()
    assert lines[1:3] == [".include h.spice", ".include n.spice"]
    # the clock block with its continuation lines and wire loads, the read decoder with its sizes
    assert "XCLK CLK WE WA0 WA1 WA2 WA3 RE RA0 RA1 RA2 RA3 wpulse" in lines and "Cclki clki VSS 20f" in lines
    assert "+ VDD VSS namra_row_decoder wpo=4 wno=2 wpm=1.68 wnm=0.84 wpi=0.84 wni=0.42" in lines
    assert sum(line.startswith("XRC") for line in lines) == 16
    # no write decoder, write pulse generator, write drivers or array
    assert not any(line.split()[0] in ("XWDEC", "XWP", "XARR", "XWD0") for line in lines if line.strip())
    assert "Xbclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_8" in lines
    assert "meas tran t_rwl when v(rwl15_far)=0.7500 rise=2" in lines
    assert sum(line.startswith("meas tran t_q") for line in lines) == 16
    assert lines[-3] == "wrdata rwl_edge.txt v(rwl15_far)"


def test_read_path_deck_fails_without_its_parts():
    with pytest.raises(ValueError, match="XRC"):
        read_fit.read_path_deck("h", "n", MACRO.replace("XRC15 ", "* XRC15 "), 1.5)
    with pytest.raises(ValueError, match="XCLK"):
        read_fit.read_path_deck("h", "n", MACRO.replace("XCLK ", "XCLQ "), 1.5)
    with pytest.raises(ValueError, match="namra_macro"):
        read_fit.read_path_deck("h", "n", MACRO.replace(".subckt namra_macro", ".subckt other"), 1.5)
