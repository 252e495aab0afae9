"""Known answers for namra/cards.py: the kit's binned cards cut to those that a deck's devices select."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from namra import cards  # noqa: E402

MODELS = """* kit models, three NMOS bins and one PMOS bin
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w} nf = {nf}

.model nshort_model.0 nmos
+ level = 54 lmin = 1.45E-7 lmax = 1.55E-7 wmin = 4.15E-7
+ wmax = 5.05E-7 vth0 = 0.40

.model nshort_model.1 nmos
+ level = 54 lmin = 1.45E-7 lmax = 1.55E-7 wmin = 5.05E-7
+ wmax = 1.0E-6 vth0 = 0.41

.model nshort_model.2 nmos
+ level = 54 lmin = 9.95E-7 lmax = 2.0E-6 wmin = 4.15E-7
+ wmax = 1.0E-6 vth0 = 0.42
.ends sky130_fd_pr__nfet_01v8
.subckt sky130_fd_pr__pfet_01v8 d g s b mult=1
.param l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8 d g s b pshort_model l = {l} w = {w} nf = {nf}
.model pshort_model.0 pmos
+ level = 54 lmin = 1.45E-7 lmax = 1.55E-7 wmin = 4.15E-7
+ wmax = 1.0E-6 vth0 = -0.5
.ends sky130_fd_pr__pfet_01v8
"""

LINE = ("  2327 : m.xbclk.x0.msky130_fd_pr__nfet_01v8 clk xbclk.a_27_47# 0 0 xbclk.x0:nshort_model "
        "l=    1.500000000000000e-01     w=    6.500000000000000e-01     ad=    0.000000000000000e+00 "
        "nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00")


def test_number_reads_spice_suffixes():
    assert cards.number("420000u") == pytest.approx(0.42)
    assert cards.number("1.5e-07") == pytest.approx(1.5e-7)
    assert cards.number("2meg") == pytest.approx(2e6)
    assert cards.number("3k") == pytest.approx(3e3)
    assert cards.number("1.0u") == pytest.approx(1e-6)
    for garbled in ("", "abc", "1.2.3", "u"):
        with pytest.raises(ValueError):
            cards.number(garbled)


def test_blocks_give_each_card_and_its_bin_in_metres():
    found = cards.blocks(MODELS)
    assert [(name, kind) for _, _, name, kind, _ in found] == [
        ("nshort_model", "nmos"), ("nshort_model", "nmos"), ("nshort_model", "nmos"), ("pshort_model", "pmos")]
    assert found[1][4] == pytest.approx((1.45e-7, 1.55e-7, 5.05e-7, 1.0e-6))
    assert found[2][4] == pytest.approx((9.95e-7, 2.0e-6, 4.15e-7, 1.0e-6))
    lines = MODELS.split("\n")
    start, end = found[0][:2]
    assert lines[start] == ".model nshort_model.0 nmos" and lines[end - 1].endswith("vth0 = 0.40")


def test_blocks_fail_on_a_half_bin_and_on_no_card():
    with pytest.raises(ValueError, match="only"):
        cards.blocks(".model n.0 nmos\n+ lmin = 1e-7 lmax = 2e-7\n")
    with pytest.raises(ValueError, match="no .model"):
        cards.blocks("* nothing\n")


def test_devices_read_length_width_and_fingers_in_metres():
    second = ("  2400 : m.x9.msky130_fd_pr__nfet_01v8 a b 0 0 x9.nshort_model l=    1.000000000000000e+00 "
              "w=    2.400000000000000e+00     nf=    2.000000000000000e+00")
    listing = "\n".join([LINE, second, "  12 : .end"])
    found = cards.devices(listing, 1e-6)
    assert found[0] == ("nshort_model", pytest.approx(1.5e-7), pytest.approx(6.5e-7), 1.0)
    assert found[1] == ("nshort_model", pytest.approx(1.0e-6), pytest.approx(2.4e-6), 2.0)
    # a scale of 1 leaves the listing's numbers as they are
    assert cards.devices(LINE, 1.0)[0][1] == pytest.approx(0.15)


def test_devices_fail_on_a_line_without_its_fingers():
    with pytest.raises(ValueError, match="finger"):
        cards.devices(LINE.split(" nf=")[0], 1e-6)


def test_kept_selects_the_bin_of_each_size():
    size = ("nshort_model", 1.5e-7, 4.2e-7, 1.0)
    assert cards.kept(MODELS, [size]) == ({0}, [])
    assert cards.kept(MODELS, [("nshort_model", 1.5e-7, 6.5e-7, 1.0)]) == ({1}, [])
    assert cards.kept(MODELS, [("nshort_model", 1.0e-6, 4.2e-7, 1.0)]) == ({2}, [])
    assert cards.kept(MODELS, [("pshort_model", 1.5e-7, 1.0e-6, 1.0)]) == ({3}, [])


def test_kept_keeps_both_cards_of_a_shared_edge_and_the_finger_width():
    assert cards.kept(MODELS, [("nshort_model", 1.5e-7, 5.05e-7, 1.0)]) == ({0, 1}, [])
    # 1.3 um in two fingers: the whole width is in no bin, a finger's 0.65 um is in bin 1
    assert cards.kept(MODELS, [("nshort_model", 1.5e-7, 1.3e-6, 2.0)]) == ({1}, [])


def test_kept_names_the_size_that_no_card_holds_in_either_order():
    held, unheld = ("nshort_model", 1.5e-7, 4.2e-7, 1.0), ("nshort_model", 5e-7, 4.2e-7, 1.0)
    assert cards.kept(MODELS, [held, unheld]) == ({0}, [unheld])
    assert cards.kept(MODELS, [unheld, held]) == ({0}, [unheld])


def test_pruned_copies_the_kept_cards_unchanged_and_in_order():
    text = cards.pruned(MODELS, [("nshort_model", 1.0e-6, 4.2e-7, 1.0), ("nshort_model", 1.5e-7, 4.2e-7, 1.0)], "kit")
    assert text.startswith("* copied at run time") and "the 2 of its 4" in text
    assert text.index(".model nshort_model.0") < text.index(".model nshort_model.2")
    assert ".model nshort_model.1" not in text and "pshort_model.0" not in text
    assert "+ level = 54 lmin = 9.95E-7 lmax = 2.0E-6 wmin = 4.15E-7\n+ wmax = 1.0E-6 vth0 = 0.42" in text
    assert "Msky130_fd_pr__pfet_01v8 d g s b pshort_model" in text and text.rstrip().endswith(".ends sky130_fd_pr__pfet_01v8")


def test_pruned_fails_on_a_size_that_no_card_holds():
    with pytest.raises(ValueError, match="no kit card"):
        cards.pruned(MODELS, [("nshort_model", 5e-7, 4.2e-7, 1.0)], "kit")


def test_stub_gives_one_unbinned_card_a_model_name():
    text = cards.stub(MODELS)
    assert text.count(".model") == 2 and "lmin" not in text
    assert ".model nshort_model nmos level=54" in text and ".model pshort_model pmos level=54" in text


def test_scale_of_the_header():
    assert cards.scale_of(["* none"]) == 1.0
    assert cards.scale_of([".option scale=1.0u\n.options parser scale=1.0u\n"]) == pytest.approx(1e-6)
    with pytest.raises(ValueError, match="scale"):
        cards.scale_of([".option scale=1.0u", ".option scale=1.0n"])


def test_kit_cards_leaves_a_deck_without_the_header(tmp_path):
    deck = "* deck\nR1 a 0 1k\n.end\n"
    assert cards.kit_cards(deck, tmp_path) == deck


def test_kit_cards_leaves_a_deck_with_mismatch_switched_on(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"))
    deck = f"* three devices\n.include {header}\n{DEVICES}{PRINT}"
    assert cards.kit_cards(deck, _hs(tmp_path / "cut"), "deck") == deck
    assert not (tmp_path / "cut" / "deck.kit_cards.spice").exists()


def _fake_ngspice(tmp_path, body):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + body)
    tool.chmod(0o755)
    return {**os.environ, "PATH": f"{tool.parent}:{os.environ['PATH']}"}


def test_listing_fails_without_its_end_line(tmp_path, monkeypatch):
    env = _fake_ngspice(tmp_path, f"printf '  1 : * deck\\n{LINE}\\n' > deck.listed.txt\n")
    monkeypatch.setenv("PATH", env["PATH"])
    with pytest.raises(RuntimeError, match=r"\.end"):
        cards.listing("* deck\n.end\n", tmp_path, "deck")


def test_listing_fails_when_ngspice_fails(tmp_path, monkeypatch):
    env = _fake_ngspice(tmp_path, "echo 'Error: unknown subckt' ; exit 1\n")
    monkeypatch.setenv("PATH", env["PATH"])
    with pytest.raises(RuntimeError, match="listing pass failed"):
        cards.listing("* deck\n.end\n", tmp_path, "deck")


PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
HEADER = f"""* run at tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {PDK}/continuous/parameters_fet_tt.spice
.include {PDK}/continuous/parameters_res_nom.spice
.include {PDK}/continuous/parameters_cap_nom.spice
.include {PDK}/continuous/models_global.spice
.include {PDK}/continuous/models_fet.spice
.include {PDK}/continuous/models_bjt.spice
.include {PDK}/continuous/models_diodes.spice
.include {PDK}/continuous/models_resistors.spice
.include {PDK}/continuous/models_capacitors.spice
.include {PDK}/corners/tt.spice
.include {PDK}/corners/tt/specialized_cells.spice
.include {PDK}/rescap/res_typical__cap_typical.spice
.include {PDK}/rescap/res_typical__cap_typical__lin.spice
.temp 27
"""
DEVICES = """Vd d 0 1.5
Vg g 0 1.0
XN1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 d g 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=1 nf=2
XP1 0 0 d d sky130_fd_pr__pfet_01v8 w=1 l=0.15
"""
PRINT = ".control\nop\nprint @m.xn1.msky130_fd_pr__nfet_01v8[id] @m.xn2.msky130_fd_pr__nfet_01v8[id] " \
        "@m.xp1.msky130_fd_pr__pfet_01v8[id]\n.endc\n.end\n"


def _hs(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hs\n")
    return folder


def _currents(folder, deck):
    _hs(folder)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = re.findall(r"^@m\.\S+\[id\]\s*=\s*(\S+)", done.stdout, re.M)
    return done, [float(value) for value in found]


def test_the_kit_cards_give_the_devices_the_currents_of_the_whole_kit(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    deck = f"* three devices\n.include {header}\n{DEVICES}{PRINT}"
    _, whole = _currents(tmp_path / "whole", deck)
    cut = cards.kit_cards(deck, _hs(tmp_path / "cut"))
    done, kept = _currents(tmp_path / "cut", cut)
    assert len(whole) == 3 and kept == whole and whole[0] > 0, done.stdout
    models = (tmp_path / "cut" / "deck.kit_cards.spice").read_text()
    assert 3 <= models.count("\n.model ") <= 6


def test_a_device_without_its_card_stops_ngspice(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    deck = f"* three devices\n.include {header}\n{DEVICES}{PRINT}"
    cut = cards.kit_cards(deck, _hs(tmp_path / "cut"))
    models = tmp_path / "cut" / "deck.kit_cards.spice"
    # the card of XN1 (l = 0.15, w = 0.42) dropped: ngspice must refuse the deck, not pick another card
    found = cards.blocks(models.read_text())
    lines = models.read_text().split("\n")
    own = [b for b in found if b[2] == "nshort_model" and b[4][0] <= 1.5e-7 <= b[4][1] and b[4][2] <= 4.2e-7 <= b[4][3]]
    assert own
    for start, end, *_ in reversed(own):
        del lines[start:end]
    models.write_text("\n".join(lines))
    done, kept = _currents(tmp_path / "cut", cut)
    assert not kept and re.search(r"error|could not find", done.stdout + done.stderr, re.I)
