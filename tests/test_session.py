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
