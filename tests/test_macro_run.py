import pytest

from namra import macro_run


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
    assert macro_run.extracted_array(FLAT)
    assert not macro_run.extracted_array(SCHEMATIC)
    with pytest.raises(ValueError):
        macro_run.extracted_array(".subckt namra_macro A\n.ends\n")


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
