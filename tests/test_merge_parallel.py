import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import merge_parallel as mp  # noqa: E402


def instances(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, nets, model, values = mp.split_instance(line)
            found[name] = (nets, model, values)
    return found


FINGERS = """.subckt ring a b vdd vss
X1 out in vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.1p ps=1.2u w=1u l=0.5u pre_layout=0
X2 vss in out vss sg13_lv_nmos ad=0.4p pd=1.8u as=0.3p ps=1.6u w=1u l=0.5u pre_layout=0
X3 out in vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u pre_layout=0
Cw0 out in 1.5e-15
.ends ring
"""


def test_fingers_with_swapped_drain_merge_into_one():
    merged = instances(mp.merge(FINGERS))
    assert list(merged) == ["X1"]
    nets, model, values = merged["X1"]
    assert nets == ["out", "in", "vss", "vss"] and model == "sg13_lv_nmos"
    assert float(values["m"]) == 3
    # X2's source faces out, so its as counts as a drain area: (0.2 + 0.3 + 0.2) / 3
    assert float(values["ad"]) == pytest.approx(0.7e-12 / 3)
    assert float(values["as"]) == pytest.approx(0.7e-12 / 3)
    assert float(values["pd"]) == pytest.approx(4.4e-6 / 3)
    assert float(values["ps"]) == pytest.approx(4.4e-6 / 3)
    assert values["w"] == "1u" and values["l"] == "0.5u"


def test_total_junction_area_is_kept():
    merged = instances(mp.merge(FINGERS))["X1"][2]
    assert float(merged["ad"]) * float(merged["m"]) + float(merged["as"]) * float(merged["m"]) == \
        pytest.approx((0.2 + 0.4 + 0.2 + 0.1 + 0.3 + 0.2) * 1e-12)


def test_capacitors_and_other_lines_are_kept():
    text = mp.merge(FINGERS)
    assert "Cw0 out in 1.5e-15" in text
    assert text.splitlines()[0] == ".subckt ring a b vdd vss"
    assert text.splitlines()[-1] == ".ends ring"


def test_different_gate_or_size_stays_apart():
    text = """.subckt t a vss
X1 a g1 vss vss sg13_lv_nmos w=1u l=0.13u
X2 a g2 vss vss sg13_lv_nmos w=1u l=0.13u
X3 a g1 vss vss sg13_lv_nmos w=2u l=0.13u
X4 a g1 vss vss sg13_lv_pmos w=1u l=0.13u
.ends t
"""
    merged = instances(mp.merge(text))
    assert sorted(merged) == ["X1", "X2", "X3", "X4"]
    assert all("m" not in values for _, _, values in merged.values())


def test_mim_units_add_their_multiplicity():
    text = """.subckt t a b
X1 a b cap_cmim l=1.3u w=1.3u
X2 a b cap_cmim l=1.3u w=1.3u m=2
X3 b a cap_cmim l=1.3u w=1.3u
.ends t
"""
    merged = instances(mp.merge(text))
    # a capacitor's plates are not interchangeable: the MIM's top plate comes first
    assert float(merged["X1"][2]["m"]) == 3
    assert "m" not in merged["X3"][2]


def test_continuation_lines_are_joined():
    text = ".subckt t a vss\nX1 a g vss vss\n+ sg13_lv_nmos w=1u l=0.13u\nX2 a g vss vss sg13_lv_nmos w=1u l=0.13u\n.ends t\n"
    merged = instances(mp.merge(text))
    assert float(merged["X1"][2]["m"]) == 2


@pytest.mark.parametrize("text", [
    ".subckt t a\nX1 a sg13_lv_nmos w=1u\n.ends t\n",
    ".subckt t a\nX1 a g vss vss sg13_lv_nmos w=\n.ends t\n",
    ".subckt t a\nX1 a g vss sg13_lv_nmos w=1u l=1u\n.ends t\n",
    ".subckt t a\nX1 a g vss vss sg13_lv_nmos w=1u l=1u\n",
    ".subckt t a\nX1 a g vss vss sg13_lv_nmos w=1u l=1u ad=big\nX2 a g vss vss sg13_lv_nmos w=1u l=1u ad=1p\n.ends t\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(mp.MergeError):
        mp.merge(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        mp.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])


def test_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "ring.spice"
    source.write_text(FINGERS)
    mp.main([str(source), str(tmp_path / "out" / "merged.spice")])
    assert len(instances((tmp_path / "out" / "merged.spice").read_text())) == 1
