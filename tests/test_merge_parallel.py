# ----------------------------------------------------------------------
# test_merge_parallel.py  Parallel devices of an extracted netlist
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/extracted_fingers.spice"

spec = importlib.util.spec_from_file_location("merge_parallel", ROOT / "layout/merge_parallel.py")
merge_parallel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_parallel)


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in "XC"]


def find(rows, *nets):
    return [row for row in rows if row[1:1 + len(nets)] == list(nets)]


def test_fingers_merge_across_drain_and_source():
    text, before, after = merge_parallel.merge(CASE.read_text())
    rows = devices(text)

    # X0 and X1 are one finger turned round, X2 has other junctions
    pairs = [row for row in rows if "nfet" in " ".join(row) and "in" in row]
    assert len(pairs) == 2
    counts = sorted(" ".join(t for t in row if t.startswith("m")) for row in pairs)
    assert counts == ["", "m=2 mult=2"]
    assert before == 14 and after == 7


def test_mim_plates_keep_their_order_and_counts_add():
    rows = devices(merge_parallel.merge(CASE.read_text())[0])
    top_out = find(rows, "out", "bit")
    top_bit = find(rows, "bit", "out")
    assert len(top_out) == 1 and top_out[0][-2:] == ["m=4", "mf=4"]
    assert len(top_bit) == 1 and not any(t.startswith("m") for t in top_bit[0][-2:])


def test_shorted_devices_drop_and_junction_dummies_stay():
    rows = devices(merge_parallel.merge(CASE.read_text())[0])
    assert not find(rows, "vss", "vss")
    assert len(find(rows, "tail", "tail", "tail")) == 1


def test_parallel_capacitors_sum():
    rows = devices(merge_parallel.merge(CASE.read_text())[0])
    ground = [row for row in rows if row[0].startswith("C") and set(row[1:3]) == {"out", "vss"}]
    assert len(ground) == 1
    assert float(ground[0][3]) == pytest.approx(4.0e-15)


@pytest.mark.parametrize("broken, message", [
    ("X0 out in tail vss w=8 l=0.15", "no kit model"),
    ("X0 out in tail sky130_fd_pr__nfet_01v8 w=8 l=0.15", "four nets"),
    ("C0 out vss two", "not a number"),
    ("L0 out vss 1n", "not handled"),
    ("X0 out bit sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=1.5", "whole count"),
    ("X0 out bit sky130_fd_pr__cap_mim_m3_1 l=1 w=1 m=2 mf=4", "m and mf differ"),
])
def test_garbled_lines_fail(broken, message):
    text = f".subckt core out vss\n{broken}\n.ends core\n"
    with pytest.raises(merge_parallel.NetlistError, match=message):
        merge_parallel.merge(text)


def test_missing_subckt_fails():
    with pytest.raises(merge_parallel.NetlistError, match="exactly one"):
        merge_parallel.merge("X0 out bit sky130_fd_pr__cap_mim_m3_1 l=1 w=1\n")


def test_missing_file_exits_non_zero(tmp_path):
    assert merge_parallel.main(["merge", str(tmp_path / "none.spice"),
                                str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
