import subprocess
import sys

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

NETLIST = """* extracted
.subckt amp VDD VSS A B G
X1 A G B VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.5u pre_layout=0
X2 B G A VSS sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=1u pre_layout=0
X4 VDD VDD VDD VDD sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=5u l=0.5u pre_layout=0
X5 A B cap_cmim l=10u w=10u
X6 A B cap_cmim l=10u w=10u
X7 A VSS rppd l=10u w=1u b=0
Cw0 A B 1e-15
.ends amp
"""


def devices(lines):
    return [line.split() for line in lines if line[:1] == "X"]


def test_parallel_fingers_become_one_device():
    merged = devices(merge_fingers.merge(NETLIST.splitlines(keepends=True)))
    short = [d for d in merged if "l=0.5u" in d and d[5] == "sg13_lv_nmos"]
    assert len(short) == 1
    params = dict(word.split("=") for word in short[0][6:])
    assert params["ng"] == "2"
    assert abs(float(params["w"]) - 4e-6) < 1e-12
    # the second finger is written with drain and source swapped; its areas follow them
    assert abs(float(params["ad"]) - 1.0e-12) < 1e-18
    assert abs(float(params["as"]) - 0.6e-12) < 1e-18


def test_other_length_is_kept_apart():
    merged = devices(merge_fingers.merge(NETLIST.splitlines(keepends=True)))
    assert sum(1 for d in merged if d[5] == "sg13_lv_nmos") == 2


def test_dummy_dropped_and_units_counted():
    lines = merge_fingers.merge(NETLIST.splitlines(keepends=True))
    merged = devices(lines)
    assert not any(d[5] == "sg13_lv_pmos" for d in merged)
    mim = [d for d in merged if d[3] == "cap_cmim"]
    assert len(mim) == 1 and "m=2" in mim[0]
    assert any(d[3] == "rppd" for d in merged)
    assert any(line.startswith("Cw0 A B") for line in lines)


def test_input_without_subckt_fails(tmp_path):
    source = tmp_path / "broken.spice"
    source.write_text("X1 A G B VSS sg13_lv_nmos w=1u l=1u\n")
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(source),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0


def test_garbled_parameter_fails():
    try:
        merge_fingers.merge([".subckt amp A B\n", "X1 A G B VSS sg13_lv_nmos w=1u l=1u junk\n"])
    except ValueError:
        return
    raise AssertionError("a word that is neither a net nor a parameter was accepted")
