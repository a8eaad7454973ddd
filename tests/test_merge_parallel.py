import pytest

from medra import merge_parallel

UNITS = """\
.subckt tank vss vtune p n
X0 vtune p vtune vss sg13_lv_nmos ad=0.4p pd=2u as=0 ps=0 w=2u l=0.3u pre_layout=0
X1 vtune p vtune vss sg13_lv_nmos ad=0.2p pd=1u as=0.6p ps=3u w=2u l=0.3u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=5u l=0.13u
X3 b g a vss sg13_lv_nmos ad=3p pd=6u as=1p ps=2u w=5u l=0.13u
X4 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=4u l=0.13u
C0 p vss 1e-15
X5 vss a vss rppd l=12u w=0.5u b=4 ps=0.18u
.ends
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameter(words, key):
    return merge_parallel.number(next(word.split("=")[1] for word in words if word.startswith(key + "=")))


def test_parallel_units_become_one_instance_with_their_sum():
    merged = instances(merge_parallel.merge(UNITS))
    varactor = next(words for words in merged if words[0] == "X0")
    assert parameter(varactor, "m") == 2
    assert parameter(varactor, "ad") * 2 == pytest.approx(0.6e-12)
    assert parameter(varactor, "as") * 2 == pytest.approx(0.6e-12)
    assert parameter(varactor, "pd") * 2 == pytest.approx(3e-6)


def test_swapped_drain_and_source_merge_with_their_areas_swapped():
    merged = instances(merge_parallel.merge(UNITS))
    switch = next(words for words in merged if words[0] == "X2")
    assert parameter(switch, "m") == 2
    assert parameter(switch, "ad") * 2 == pytest.approx(2e-12)
    assert parameter(switch, "as") * 2 == pytest.approx(5e-12)
    assert parameter(switch, "ps") * 2 == pytest.approx(14e-6)


def test_other_sizes_and_other_devices_stay_apart():
    text = merge_parallel.merge(UNITS)
    merged = instances(text)
    assert [words[0] for words in merged] == ["X0", "X2", "X4", "X5"]
    assert parameter(merged[2], "m") == 1
    assert "C0 p vss 1e-15" in text and ".ends" in text


def test_garbled_or_multiplied_input_fails():
    with pytest.raises(merge_parallel.MergeError):
        merge_parallel.merge(UNITS.replace("pre_layout=0\nX1", "pre_layout\nX1"))
    with pytest.raises(merge_parallel.MergeError):
        merge_parallel.merge(UNITS.replace("l=0.3u pre_layout=0\nX1", "l=0.3u m=2\nX1"))
    with pytest.raises(merge_parallel.MergeError):
        merge_parallel.merge(UNITS.replace("ad=0.4p", "ad=0.4q"))


def test_missing_source_fails(tmp_path):
    with pytest.raises(OSError):
        merge_parallel.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
