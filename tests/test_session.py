import math
import re

import pytest

from namra import session

# 1 kohm and 1 pF: a 1 V pulse of width W charges the output to 1 - exp(-W / 1 ns)
RC = """* rc
Vin in 0 pwl(0 0 1n 0 1.01n 1 2.01n 1 2.02n 0)
R1 in out 1k
C1 out 0 1p
.end
"""


def pulse(width):
    return f"alter @vin[pwl] = [ 0 0 1n 0 1.01n 1 {1.01 + width:g}n 1 {1.02 + width:g}n 0 ]"


def peak(output):
    match = re.search(r"^peak\s*=\s*(\S+)", output, re.M)
    assert match, output
    return float(match.group(1))


@pytest.fixture
def deck(tmp_path):
    path = tmp_path / "rc.sp"
    path.write_text(RC)
    return path


def test_width_change_between_transients(deck):
    measure = ["tran 5p 10n", "meas tran peak max v(out)", "destroy all"]
    with session.Session(deck) as run:
        narrow = peak(run.run(measure))
        wide = peak(run.run([pulse(3.0)] + measure))
        back = peak(run.run([pulse(1.0)] + measure))
        cpu = run.close()
    assert narrow == pytest.approx(1 - math.exp(-1.0), rel=0.01)
    assert wide == pytest.approx(1 - math.exp(-3.0), rel=0.01)
    assert back == pytest.approx(narrow, rel=1e-6)
    assert cpu > 0
    assert "peak" in (deck.parent / "rc.log").read_text()


def test_error_line_raises(deck):
    with session.Session(deck) as run:
        with pytest.raises(session.SessionError, match="out of interval"):
            run.run(["tran 5p 10n", "meas tran late find v(out) at=20n"])


def test_unknown_device_raises(deck):
    with session.Session(deck) as run:
        with pytest.raises(session.SessionError):
            run.run(["alter @vnone[pwl] = [ 0 0 1n 1 ]"])


def test_dead_process_raises(deck):
    run = session.Session(deck)
    with pytest.raises(session.SessionError, match="ended"):
        run.run(["quit"])
    assert run.cpu_s is not None
    with pytest.raises(session.SessionError):
        run.run(["tran 5p 10n"])


def test_missing_deck_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        session.Session(tmp_path / "none.sp")


def test_broken_deck_fails(tmp_path):
    path = tmp_path / "broken.sp"
    path.write_text("* broken\nR1 in out\n.end\n")
    with pytest.raises(session.SessionError):
        session.Session(path)


OLD = ["Vdd vdd 0 {vdd}", "Ven en_v 0 pwl(0 0 30.3n 0 30.35n {vdd} 31.3n {vdd} 31.35n 0)", "Vtrim0 trim0_s 0 0",
       "Rtrim0 trim0_s trim0 1k"]


def test_alterations_of_a_pwl_and_a_constant():
    new = list(OLD)
    new[1] = "Ven en_v 0 pwl(0 0 30.3n 0 30.35n {vdd} 32.3n {vdd} 32.35n 0)"
    new[2] = "Vtrim0 trim0_s 0 {vdd}"
    assert session.alterations(OLD, new, 1.35) == [
        "alter @ven[pwl] = [ 0 0 30.3n 0 30.35n 1.35 32.3n 1.35 32.35n 0 ]", "alter @vtrim0[dc] = 1.35"]
    assert session.alterations(new, OLD, 1.5)[1] == "alter @vtrim0[dc] = 0"
    assert session.alterations(OLD, OLD, 1.5) == []


@pytest.mark.parametrize("index, line", [
    (3, "Rtrim0 trim0_s trim0 2k"),
    (1, "Ven en_v 0 pwl(0 0 30.3n 0 30.35n {vdd} 31.3n {vdd})"),
    (1, "Ven en_x 0 pwl(0 0 30.3n 0 30.35n {vdd} 31.3n {vdd} 31.35n 0)"),
    (2, "Vtrim0 trim0_s 0 pwl(0 0 1n {vdd})"),
    (2, "Vtrim0 trim0_s 0 {2*vdd}"),
])
def test_alterations_refuse_other_changes(index, line):
    new = list(OLD)
    new[index] = line
    with pytest.raises(ValueError):
        session.alterations(OLD, new, 1.5)


def test_alterations_refuse_a_changed_line_count():
    with pytest.raises(ValueError):
        session.alterations(OLD, OLD + ["Cx a 0 1f"], 1.5)


LIBRARY = """* stand-in for the kit's cell library
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__wrap_1 A VGND VNB VPB VPWR X
X1 A VGND VNB VPB VPWR X sky130_fd_sc_hd__inv_1
.ends
"""


def _library(tmp_path):
    path = tmp_path / "kit" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    path.parent.mkdir(parents=True)
    path.write_text(LIBRARY)
    return path


def test_kit_cells_keeps_only_the_cells_used(tmp_path):
    library = _library(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("Xw a 0 0 vdd vdd b sky130_fd_sc_hd__wrap_1\n")
    deck = f"* deck\n.include {netlist}\n.include {library}\nXb a 0 0 vdd vdd b sky130_fd_sc_hd__buf_2\n.end\n"
    text = session.kit_cells(deck, tmp_path / "run")
    copied = (tmp_path / "run" / session.KIT_CELLS_FILE).resolve()
    assert text.splitlines()[2] == f".include {copied}" and str(library) not in text
    cells = copied.read_text()
    # the deck's buffer, the netlist's wrapper and the inverter inside it, and nothing else
    assert cells.count(".subckt") == 3 and "sky130_fd_sc_hd__inv_1 A" in cells and cells.startswith("* copied")


def test_kit_cells_leaves_a_deck_without_the_library(tmp_path):
    deck = "* deck\nR1 a 0 1k\n.end\n"
    assert session.kit_cells(deck, tmp_path) == deck
    assert not (tmp_path / session.KIT_CELLS_FILE).exists()


def test_kit_cells_fails_on_a_cell_the_library_lacks(tmp_path):
    library = _library(tmp_path)
    deck = f"* deck\n.include {library}\nXb a 0 0 vdd vdd b sky130_fd_sc_hd__buf_16\n.end\n"
    with pytest.raises(ValueError, match="buf_16"):
        session.kit_cells(deck, tmp_path / "run")


def test_kit_deck_prepares_the_folder_and_leaves_a_deck_without_kit_files(tmp_path):
    deck = "* deck\nR1 a 0 1k\n.end\n"
    assert session.kit_deck(deck, tmp_path / "run", "deck") == deck
    assert (tmp_path / "run" / ".spiceinit").read_text() == session.SPICEINIT
