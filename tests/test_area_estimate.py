from pathlib import Path

import pytest

from tools import area_estimate

CASE = (Path(__file__).parent / "cases" / "area_estimate.spice").read_text()
CELLS = {"sg13g2_inv_1": 1.44 * 3.78}

# leaf by hand: MOS 2 x (2 x 0.88 + 0.38) x (1 + 0.36), rppd 2 x 1.36 x (l + 1.2), MIM 12 x 12
MOS = 2 * 2.14 * 1.36
MIM = 144.0


def rppd(length):
    return 2 * 1.36 * (length + 1.2)


def test_known_areas_through_the_hierarchy():
    rows = area_estimate.estimate(area_estimate.read_subcircuits([CASE]), CELLS, top="top")
    blocks = {block: (count, areas) for block, count, areas in rows}
    count, leaf = blocks["leaf"]
    assert count == 4
    assert leaf["mos"] == pytest.approx(4 * MOS)
    assert leaf["mim"] == pytest.approx(4 * MIM)
    # one instance sets l = 10u, three take the default of 4u
    assert leaf["rppd"] == pytest.approx(rppd(10) + 3 * rppd(4))
    assert blocks["sg13g2_inv_1"][1]["cells"] == pytest.approx(1.44 * 3.78 / 0.5)


def test_values_and_suffixes():
    assert area_estimate.value("61.19u", {}) == pytest.approx(61.19e-6)
    assert area_estimate.value("2meg", {}) == pytest.approx(2e6)
    assert area_estimate.value("{l}", {"l": "3u"}) == pytest.approx(3e-6)
    with pytest.raises(area_estimate.NetlistError):
        area_estimate.value("{w}", {"l": "3u"})
    with pytest.raises(area_estimate.NetlistError):
        area_estimate.value("3 um", {})


@pytest.mark.parametrize("line", ["r1 a b 10k", "xm a b vss vss sg13_lv_nmos l=1u", "xq a b vss nokit_diode",
                                  ".param l=2u", "xr a b vss rppd w=1u l=10u b=2"])
def test_unreadable_line_fails(line):
    text = CASE.replace("xc n b cap_cmim w=10u l=10u", line)
    with pytest.raises(area_estimate.NetlistError):
        area_estimate.estimate(area_estimate.read_subcircuits([text]), CELLS, top="top")


def test_missing_top_or_cells_fail():
    subcircuits = area_estimate.read_subcircuits([CASE])
    with pytest.raises(area_estimate.NetlistError):
        area_estimate.estimate(subcircuits, CELLS, top="budra")
    with pytest.raises(area_estimate.NetlistError):
        area_estimate.estimate(subcircuits, {}, top="top")
    with pytest.raises(area_estimate.NetlistError):
        area_estimate.standard_cell_sizes("VERSION 5.8 ;\n")


def test_lef_sizes():
    lef = "MACRO sg13g2_inv_1\n  CLASS CORE ;\n  SIZE 1.44 BY 3.78 ;\nEND sg13g2_inv_1\n"
    assert area_estimate.standard_cell_sizes(lef) == {"sg13g2_inv_1": pytest.approx(1.44 * 3.78)}
