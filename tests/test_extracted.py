import pytest

from nitdsm import extracted

NETLIST = """* integrator1, extracted by Magic
.subckt cell a b vdd vss
X0 a g vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X3 b g vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.3n ps=1.8m w=1u l=0.13u pre_layout=0
X5 vdd vdd vdd vss sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X6 a n1 vss rppd l=0.17m w=1u
Cw0 a b 3.1e-15
.ends cell
"""


def test_parallel_fingers_merge_and_dummies_go():
    merged = extracted.merge(NETLIST)
    devices = [line for line in merged.splitlines() if extracted.MOSFET.match(line)]
    # X0 and X1 are one device with drain and source swapped; X2 has other junctions
    assert sorted(line.split()[0] for line in devices) == ["X0", "X2", "X3", "X5"]
    assert [line for line in devices if line.startswith("X0 ")][0].endswith("m=2")
    assert not any(line.startswith(("X2 ", "X3 ")) and "m=" in line for line in devices)
    assert "X6 a n1 vss rppd l=0.17m w=1u" in merged
    assert "Cw0 a b 3.1e-15" in merged
    assert merged.count(".ends") == 1


def test_junctions_stay_with_their_terminal():
    merged = extracted.merge(NETLIST)
    line = [line for line in merged.splitlines() if line.startswith("X0 ")][0]
    words = line.split()
    values = dict(word.split("=") for word in words[6:])
    drain, source = words[1], words[3]
    expected = {"a": ("0.19p", "1.38u"), "vss": ("0.34p", "2.68u")}
    assert (values["ad"], values["pd"]) == expected[drain]
    assert (values["as"], values["ps"]) == expected[source]


def test_multiplied_or_unclosed_input_fails():
    with pytest.raises(extracted.ExtractedError):
        extracted.merge(NETLIST.replace("w=2u l=0.5u pre_layout=0\nX4", "w=2u l=0.5u pre_layout=0 m=2\nX4"))
    with pytest.raises(extracted.ExtractedError):
        extracted.merge(NETLIST.replace(".ends cell\n", ""))
