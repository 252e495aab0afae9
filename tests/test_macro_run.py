import pytest

from namra import decks, macro_run


def test_figures_are_read_from_their_own_lines():
    output = "vdd_level = 1.35\nfigure e_cycle_pj = 5.52\nnoise\nfigure cell_errors = 0\n"
    assert macro_run.figures(output) == {"e_cycle_pj": 5.52, "cell_errors": 0.0}


def test_measure_lines_are_not_figures():
    assert macro_run.figures("q_2_0               =  1.349000e+00\n") == {}


@pytest.mark.parametrize("output", ["figure e_cycle_pj = nan\n", "figure e_cycle_pj = 5.5 pJ\n",
                                    "figure e_cycle_pj = \n", "figure a = 1\nfigure a = 2\n",
                                    "figure 1bad = 3\n"])
def test_garbled_or_repeated_figures_fail(output):
    with pytest.raises(ValueError):
        macro_run.figures(output)


SCHEMATIC = ".subckt namra_array WWL0 VDD VSS\nXR0C0 WWL0 RWL0 WBL0 RBL0 VDD VSS namra_bitcell\n.ends namra_array\n"
FLAT = ".subckt namra_array WWL0 VDD VSS\nX0 WBL1 WWL13 xr13c1_n1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1\nX1 xr0c0_n1 a b VSS n\n.ends\n"


def test_extracted_array_is_told_from_the_schematic():
    assert decks.extracted_array(FLAT)
    assert not decks.extracted_array(SCHEMATIC)
    with pytest.raises(ValueError):
        decks.extracted_array(".subckt namra_macro A\n.ends\n")


def test_cell_nodes_follow_the_array():
    line = ".ic v(xm.xarr.xr12c3.n1)=0 v(xm.xarr.xr12c3.n2)={vdd}\nsave xm.xarr.xr0c15.n1 xm.wwl3"
    assert macro_run.cell_nodes(line, False) == line
    assert macro_run.cell_nodes(line, True) == (".ic v(xm.xarr.xr12c3_n1)=0 v(xm.xarr.xr12c3_n2)={vdd}\n"
                                               "save xm.xarr.xr0c15_n1 xm.wwl3")


def test_set_trim_replaces_the_one_code():
    from namra.macro_run import set_trim
    assert set_trim("* deck\n.param trim_code=5\nV1 a 0 1\n", 2) == "* deck\n.param trim_code=2\nV1 a 0 1\n"


@pytest.mark.parametrize("text", ["* deck\nV1 a 0 1\n", "* deck\n.param trim_code=5\n.param trim_code=5\n"])
def test_set_trim_needs_exactly_one_line(text):
    from namra.macro_run import set_trim
    with pytest.raises(ValueError):
        set_trim(text, 2)


GOOD_BIAS = ("Doing analysis at TEMP = 27.000000\nvdd = 1.5\nwpulse = 1.0e-07\nxwp.sink = 6.9851016436e-02\n"
             "xwp.sout = 1.4933219856e+00\nxwp.vrep = 7.9714335634e-01\nxwp.vx = 1.6649008917e-01\n"
             "xwp.xand.m1 = 2.67e-02\nm.xwp.xmf.msky130_fd_pr__nfet_01v8#body = 1.9e-11\nxwp.y0 = -1.0e-07\n")


def test_bias_levels_are_read():
    levels = macro_run.parse_bias(GOOD_BIAS, 1.5)
    assert levels == {"sink": pytest.approx(0.069851016), "sout": pytest.approx(1.493321986),
                      "vrep": pytest.approx(0.797143356), "vx": pytest.approx(0.166490089),
                      "xand.m1": pytest.approx(0.0267), "y0": pytest.approx(-1e-7)}


@pytest.mark.parametrize("change", [("xwp.vrep = 7.9714335634e-01\n", ""),
                                    ("xwp.vrep = 7.9714335634e-01", "xwp.vrep = nan"),
                                    ("xwp.vrep = 7.9714335634e-01", "xwp.vrep = 0"),
                                    ("xwp.sout = 1.4933219856e+00", "xwp.sout = 1.6"),
                                    ("xwp.vx = 1.6649008917e-01", "xwp.vx = 0.17 V"),
                                    ("xwp.y0 = -1.0e-07", "xwp.y0 = -1.0e-07\nxwp.y0 = 0.1")])
def test_missing_garbled_or_railed_bias_fails(change):
    with pytest.raises(ValueError):
        macro_run.parse_bias(GOOD_BIAS.replace(*change), 1.5)


TRIMS = [".param trim_code=5", "Vtrim0 trim0_s 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}",
         "Vtrim1 trim1_s 0 0", "Vtrim2 trim2_s 0 {vdd}"]


def test_bias_deck_solves_the_write_pulse_alone_at_the_deck_code():
    lines = ["* deck", "Vclk clk_s 0 0"] + TRIMS + ["Rtrim0 trim0_s trim0 1k", "Xm clk we namra_macro"]
    assert macro_run.trim_lines(lines) == TRIMS
    with pytest.raises(ValueError):
        macro_run.trim_lines(lines[:3])
    text = macro_run.bias_deck("/h/header.spice", "/h/cells.spice", TRIMS)
    assert ".include /h/header.spice" in text and ".include /h/cells.spice" in text
    assert all(line in text.splitlines() for line in TRIMS)
    assert "Xwp 0 0 trim0_s trim1_s trim2_s wpulse vdd 0 namra_write_pulse" in text
    assert "\nop\n" in text and "\ntran" not in text
