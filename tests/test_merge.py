import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tools import merge_fingers

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def merged(text):
    return merge_fingers.merge(text)


def devices(text):
    return {item.name: item for item in merge_fingers.read(text) if isinstance(item, merge_fingers.Device)}


def value(device, key):
    return merge_fingers.number(device.parameters[key], device.name)


# KNOWN MERGE
def test_fingers_joined_as_copies_with_swapped_drain_and_source():
    text, counts = merged((CASES / "merge_fingers.spice").read_text())
    result = devices(text)
    one = result["X1"]
    assert one.nodes == ["d", "g", "s", "b"]
    assert value(one, "w") == pytest.approx(1e-6)
    assert value(one, "l") == pytest.approx(0.5e-6)
    assert one.parameters["m"] == "3"
    assert "ng" not in one.parameters
    # junctions of one copy; X2 has its drain on s, so its ad and pd count on the source side
    assert 3 * value(one, "ad") == pytest.approx(1.9e-12)
    assert 3 * value(one, "as") == pytest.approx(1.1e-12)
    assert 3 * value(one, "pd") == pytest.approx(9.5e-6)
    assert 3 * value(one, "ps") == pytest.approx(5.5e-6)
    assert one.parameters["pre_layout"] == "0"
    assert "X2" not in result and "X3" not in result
    assert counts["mos"] == 7 and counts["mos_units"] == 6 and counts["mos_merged"] == 4 and counts["mos_dropped"] == 1


def test_swapped_finger_first_takes_its_own_drain():
    text = (CASES / "merge_fingers.spice").read_text()
    first, second = "X1 d g s b sg13_lv_nmos", "X2 s g d b sg13_lv_nmos"
    swapped = text.replace(first, "XTMP").replace(second, first.replace("X1", "X2")).replace("XTMP", second.replace("X2", "X1"))
    one = devices(merged(swapped)[0])["X1"]
    # X1 is now drawn from s to d, so the merged drain is s and the areas follow it
    assert one.nodes == ["s", "g", "d", "b"]
    assert 3 * value(one, "ad") == pytest.approx(0.6e-12 + 0.7e-12 + 0.4e-12)
    assert 3 * value(one, "as") == pytest.approx(0.4e-12 + 0.3e-12 + 0.6e-12)


def test_copies_of_a_multiplied_finger_add_up():
    text = (CASES / "merge_fingers.spice").read_text().replace("w=1u l=0.5u pre_layout=0\nX2", "w=1u l=0.5u pre_layout=0 m=2\nX2")
    one = devices(merged(text)[0])["X1"]
    assert one.parameters["m"] == "4"
    assert 4 * value(one, "ad") == pytest.approx(2 * 0.6e-12 + 0.7e-12 + 0.6e-12)


def test_shorted_dummies_dropped_with_a_reason():
    text, counts = merged((CASES / "merge_fingers.spice").read_text())
    result = devices(text)
    assert "X4" not in result and "X8" not in result
    assert "* dropped X4 (sg13_lv_nmos): drain, gate, source and bulk on b, so it carries no current" in text
    assert "* dropped X8 (rppd): every terminal on b, so it carries no current" in text
    assert counts["dropped"] == 2


def test_other_length_nets_or_model_not_merged():
    result = devices(merged((CASES / "merge_fingers.spice").read_text())[0])
    assert value(result["X5"], "l") == pytest.approx(1e-6) and value(result["X5"], "w") == pytest.approx(1e-6)
    assert result["X6"].nodes == ["d", "g", "n1", "b"] and value(result["X6"], "w") == pytest.approx(1e-6)
    assert result["X7"].model == "sg13_lv_pmos" and value(result["X7"], "w") == pytest.approx(1e-6)


def test_other_finger_width_not_merged():
    text = (CASES / "merge_fingers.spice").read_text().replace("as=0.4p ps=2u w=1u l=0.5u pre_layout=0\nX2",
                                                             "as=0.4p ps=2u w=2u l=0.5u pre_layout=0\nX2")
    result = devices(merged(text)[0])
    assert value(result["X1"], "w") == pytest.approx(2e-6) and "m" not in result["X1"].parameters
    assert value(result["X2"], "w") == pytest.approx(1e-6) and result["X2"].parameters["m"] == "2"


def test_capacitors_and_resistors_kept_as_written():
    source = (CASES / "merge_fingers.spice").read_text()
    text, counts = merged(source)
    for line in ("Cw0 d g 1.5e-15", "Cw1 g s 2e-16", "Cw2 n1 b 3.1e-16", "X9 n1 s b rppd l=10u w=1u"):
        assert line in text.splitlines()
    assert counts["capacitors"] == 3


# FAILURES
def test_garbled_line_fails():
    with pytest.raises(merge_fingers.MergeError, match="line 3"):
        merged((CASES / "merge_garbled.spice").read_text())


@pytest.mark.parametrize("line, message", [
    ("X9 d g s b sg13_lv_nfet w=1u l=1u as=1p ad=1p ps=1u pd=1u", "unknown device"),
    ("D1 d s dantenna", "unknown element"),
    ("X9 d g s sg13_lv_nmos w=1u l=1u as=1p ad=1p ps=1u pd=1u", "drain, gate, source and bulk"),
    ("X9 d g s b sg13_lv_nmos w=1u as=1p ad=1p ps=1u pd=1u", "l missing"),
    ("X9 d g s b sg13_lv_nmos w=1u l=1x as=1p ad=1p ps=1u pd=1u", "cannot read"),
    ("Cw9 d g", "value"),
    ("X9 d g s b sg13_lv_nmos w=1u l=1u d2 as=1p ad=1p ps=1u pd=1u", "parameters must follow"),
    (".param big=1", "unexpected card"),
])
def test_unknown_or_broken_lines_fail(line, message):
    text = (CASES / "merge_fingers.spice").read_text().replace(".ends pair", f"{line}\n.ends pair")
    with pytest.raises(merge_fingers.MergeError, match=message):
        merged(text)


def test_finger_without_junction_area_fails():
    text = (CASES / "merge_fingers.spice").read_text().replace("as=0.7p ps=3.5u", "as=0 ps=0")
    with pytest.raises(merge_fingers.MergeError, match="zero junction area"):
        merged(text)


def test_unclosed_subcircuit_fails():
    text = (CASES / "merge_fingers.spice").read_text().replace(".ends pair", "")
    with pytest.raises(merge_fingers.MergeError, match="ends inside"):
        merged(text)


def swap_sides(text, name):
    """The merged line of name with its drain and source junctions exchanged."""
    lines = []
    for line in text.splitlines():
        if line.startswith(name + " "):
            words = {word.split("=")[0]: word for word in line.split() if "=" in word}
            exchange = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
            line = " ".join(f"{exchange[word.split('=')[0]]}={word.split('=')[1]}" if word.split("=")[0] in exchange
                            else word for word in line.split())
            assert all(key in words for key in exchange)
        lines.append(line)
    return "\n".join(lines)


def test_counts_that_do_not_add_up_fail():
    text = (CASES / "merge_fingers.spice").read_text()
    result, counts = merged(text)
    with pytest.raises(merge_fingers.MergeError, match="7 MOS read"):
        merge_fingers.check(text, result, {**counts, "mos_units": 5}, "case")
    lost = "\n".join(line for line in result.splitlines() if not line.startswith("X6 "))
    with pytest.raises(merge_fingers.MergeError, match="devices written"):
        merge_fingers.check(text, lost, counts, "case")
    fewer = result.replace("pre_layout=0 m=3", "pre_layout=0 m=2")
    with pytest.raises(merge_fingers.MergeError, match="do not add up"):
        merge_fingers.check(text, fewer, counts, "case")
    with pytest.raises(merge_fingers.MergeError, match="do not add up"):
        merge_fingers.check(text, swap_sides(result, "X1"), counts, "case")


def test_command_fails_on_a_garbled_file(tmp_path):
    out = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"), str(CASES / "merge_garbled.spice"),
                           str(out)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "line 3" in done.stderr
    assert not out.exists()


# SAME CIRCUIT IN NGSPICE
DECK = """merge check
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
{subcircuit}
vd d 0 0.6 ac {drain}
vs s 0 0.1 ac {source}
vg g 0 0.8
vb b 0 0
vdd vdd 0 1.2
x1 d g s b vdd pair
.control
set num_threads=1
op
echo "@op $&i(vd) $&i(vs) $&i(vdd)"
ac lin 1 1g 1g
let drain = imag(i(vd))
let source = imag(i(vs))
echo "@ac $&drain $&source"
.endc
.end
"""


def simulate(folder, subcircuit, drain, source):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not shutil.which("ngspice"):
        pytest.fail("ngspice and PDK_ROOT are needed to compare the netlists")
    kit = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(exist_ok=True)
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(DECK.format(models=kit / "models", subcircuit=subcircuit, drain=drain, source=source))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    rows = {}
    for line in done.stdout.splitlines():
        if line.startswith("@"):
            tag, *numbers = line[1:].split()
            rows[tag] = [float(number) for number in numbers]
    assert done.returncode == 0 and rows.keys() == {"op", "ac"}, done.stdout[-2000:] + done.stderr[-2000:]
    return rows


@pytest.mark.parametrize("drain, source", [(1, 0), (0, 1)])
def test_merged_fingers_simulate_alike(tmp_path, drain, source):
    original = (CASES / "merge_fingers.spice").read_text()
    before = simulate(tmp_path / "before", original, drain, source)
    after = simulate(tmp_path / "after", merged(original)[0], drain, source)
    assert after["op"] == pytest.approx(before["op"], rel=1e-5)
    assert after["ac"] == pytest.approx(before["ac"], rel=1e-4)
    # junctions on the wrong sides move the drain or source current by about 20 %
    swapped = simulate(tmp_path / "wrong", swap_sides(merged(original)[0], "X1"), drain, source)
    assert swapped["ac"] != pytest.approx(before["ac"], rel=1e-3)
