import re

import pytest

from namra import decks, extraction, macro_run, read_fit, write_margin

PORTS = ([f"WWL{r}" for r in range(16)] + [f"RWL{r}" for r in range(16)] + [f"WBL{c}" for c in range(16)]
         + [f"RBL{c}" for c in range(16)] + ["VDD", "VSS"])

# kept: line against line, n1 against n2 of one cell, a cell node against its own word lines and a supply
KEPT = ["Cw0 RBL0 RWL3 1e-16", "Cw1 RBL0 WBL0 2e-15", "Cw2 xr3c0_n1 xr3c0_n2 3e-16", "Cw3 xr3c0_n1 WWL3 4e-16",
        "Cw4 RWL3 xr3c0_n2 5e-16", "Cw5 WWL4 WWL3 6e-16", "Cw6 xr3c0_n2 VDD 7e-16"]
# grounded: another cell, a word line of another row, a bit line
GROUNDED = ["Cw7 xr3c0_n1 xr3c1_n1 1e-17", "Cw8 xr3c0_n2 WWL4 2e-17", "Cw9 RBL0 xr3c0_n2 3e-17",
            "Cw10 xr3c0_n1 WBL0 4e-17"]
TO_GROUND = ["C11 xr3c0_n1 VSS 1e-15", "C12 RBL0 VSS 2e-15"]


def flat_array(capacitors=KEPT + GROUNDED + TO_GROUND, extra=""):
    """A flat namra_array as Magic names it: MN1, MN4 and MN2 of every cell and the given capacitors."""
    lines = ["* namra_array, extracted by Magic", ".subckt namra_array " + " ".join(PORTS)]
    count = 0
    for r in range(16):
        for c in range(16):
            n1, n2 = f"xr{r}c{c}_n1", f"xr{r}c{c}_n2"
            lines += [f"X{count} {n1} WWL{r} WBL{c} VSS sky130_fd_pr__nfet_01v8 w=2.4 l=1",
                      f"X{count + 1} {n2} {n1} VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15",
                      f"X{count + 2} RBL{c} RWL{r} {n2} VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"]
            count += 3
    lines += capacitors
    return "\n".join(lines) + extra + "\n.ends namra_array\n"


def capacitors(text):
    return {fields[0]: fields[1:] for fields in (line.split() for line in text.splitlines()) if fields[0][0] == "C"}


def test_rule_keeps_what_an_access_feels_and_grounds_the_rest():
    reduced, counts = extraction.reduce(flat_array())
    found = capacitors(reduced)
    for line in KEPT:
        name, a, b, value = line.split()
        assert found[name][:2] == [a, b]
        assert float(found[name][2]) == pytest.approx(float(value))
    assert not any(line.split()[0] in found for line in GROUNDED + TO_GROUND)
    assert counts == {"capacitors": 13, "lumped": 4, "coupled": 7, "written": 7 + 6}

    grounded = {a: float(value) for a, b, value in found.values() if b == "VSS"}
    assert grounded["xr3c0_n1"] == pytest.approx(1e-15 + 1e-17 + 4e-17)
    assert grounded["xr3c1_n1"] == pytest.approx(1e-17)
    assert grounded["xr3c0_n2"] == pytest.approx(2e-17 + 3e-17)
    assert grounded["WWL4"] == pytest.approx(2e-17)
    assert grounded["RBL0"] == pytest.approx(2e-15 + 3e-17)
    assert grounded["WBL0"] == pytest.approx(4e-17)


def test_every_net_keeps_its_capacitance():
    magic = flat_array()
    reduced, _ = extraction.reduce(magic)
    fractions = extraction.kept_fractions(magic, reduced)
    assert all(fractions[net] == pytest.approx(1.0) for net in fractions if net != "VSS")
    assert fractions["VSS"] == pytest.approx((3e-15 + 2 * 10e-17) / 3e-15)
    assert extraction.net_capacitance(reduced)["RBL0"] == pytest.approx(1e-16 + 2e-15 + 3e-17 + 2e-15)
    assert extraction.total_capacitance(reduced) == pytest.approx(extraction.total_capacitance(magic) + 10e-17)


def test_fraction_of_a_net_that_lost_capacitance():
    magic = flat_array()
    smaller = flat_array([line for line in KEPT + GROUNDED + TO_GROUND if not line.startswith("C12 ")])
    fractions = extraction.kept_fractions(magic, smaller)
    assert fractions["RBL0"] == pytest.approx((1e-16 + 2e-15 + 3e-17) / (1e-16 + 2e-15 + 3e-17 + 2e-15))
    assert extraction.kept_fractions(smaller, magic)["RBL0"] > 1
    with pytest.raises(ValueError, match="without a capacitor"):
        extraction.kept_fractions(magic, flat_array([line for line in KEPT + TO_GROUND]))


def test_devices_and_ports_stay_in_order():
    magic = flat_array()
    reduced, _ = extraction.reduce(magic)
    ports, devices, _ = extraction.parse(reduced)
    assert ports == PORTS
    assert devices == extraction.parse(magic)[1]
    assert reduced.splitlines()[-1] == ".ends namra_array"


def test_garbled_netlists_fail():
    with pytest.raises(ValueError, match="no namra_array"):
        extraction.reduce(".subckt namra_macro A\n.ends\n")
    with pytest.raises(ValueError, match="ports"):
        extraction.reduce(flat_array().replace(" VDD VSS\n", " VSS\n", 1))
    with pytest.raises(ValueError, match="cannot read"):
        extraction.reduce(flat_array(extra="\nR1 WBL0 WBL1 10"))
    with pytest.raises(ValueError, match="unknown node"):
        extraction.reduce(flat_array(extra="\nCw20 WBL0 stray 1e-15"))
    with pytest.raises(ValueError, match="cannot read the number"):
        extraction.reduce(flat_array(extra="\nCw20 WBL0 WBL1 one"))
    with pytest.raises(ValueError, match="to itself"):
        extraction.reduce(flat_array(extra="\nCw20 WBL0 WBL0 1e-15"))
    with pytest.raises(ValueError, match="no devices or no capacitors"):
        extraction.reduce(flat_array([]))


def test_main_writes_the_netlist_and_refuses_a_half_empty_one(tmp_path, capsys):
    source = tmp_path / "namra_array.spice"
    source.write_text(flat_array())
    target = tmp_path / "reduced" / "namra_array.spice"
    extraction.main([str(source), str(target)])
    assert "4 couplings grounded" in capsys.readouterr().out
    assert target.read_text() == extraction.reduce(flat_array())[0]
    with pytest.raises(SystemExit):
        extraction.main([str(source)])
    with pytest.raises(FileNotFoundError):
        extraction.main([str(tmp_path / "missing.spice"), str(target)])


def test_main_fails_below_half(tmp_path, monkeypatch):
    source = tmp_path / "namra_array.spice"
    source.write_text(flat_array())
    monkeypatch.setattr(extraction, "reduce", lambda text: (re.sub(r"^Cw1 .*\n", "", text, flags=re.M), {}))
    with pytest.raises(SystemExit, match="WBL0 keeps 0.020"):
        extraction.main([str(source), str(tmp_path / "out.spice")])
    assert not (tmp_path / "out.spice").exists()


def test_parsers_of_the_benches_read_the_reduced_netlist():
    magic = flat_array(KEPT + GROUNDED + TO_GROUND + [f"C{20 + c} RBL{c} VSS 1e-15" for c in range(1, 16)])
    reduced, _ = extraction.reduce(magic)
    assert decks.extracted_array(reduced)
    assert read_fit.rbl_wire_caps(reduced) == pytest.approx(read_fit.rbl_wire_caps(magic))
    row = write_margin.array_row(reduced, row=3)
    assert row.splitlines()[0] == ".subckt namra_array_row " + " ".join(PORTS)
    assert "Cw3 xr3c0_n1 WWL3 4e-16" in row.splitlines()
