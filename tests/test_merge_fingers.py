import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).parents[1] / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

FINGERS = [
    "X0 OUTP LOP a VSS sky130_fd_pr__nfet_01v8 ad=1.32 pd=8.33 as=2.48 ps=16.62 w=8 l=0.15\n",
    "X1 a LOP OUTP VSS sky130_fd_pr__nfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15\n",
    "C0 a VSS 1.5f\n",
    "X2 OUTP LOP a VSS sky130_fd_pr__nfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15\n",
    "X3 a LOP OUTP VSS sky130_fd_pr__nfet_01v8 ad=2.48 pd=16.62 as=1.32 ps=8.33 w=8 l=0.15\n",
    "X4 OUTN LON a VSS sky130_fd_pr__nfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15\n",
]


def sizes(line):
    return {key: merge_fingers.number(value) for key, value in merge_fingers.SIZE.findall(line)}


def test_fingers_of_one_device_become_one_instance_of_a_finger_times_n():
    merged = merge_fingers.merge(FINGERS)
    device = [line for line in merged if line.startswith("X0 ")]
    assert len(device) == 1
    words, size = device[0].split(), sizes(device[0])
    assert words[1:6] == ["OUTP", "LOP", "a", "VSS", "sky130_fd_pr__nfet_01v8"]
    # the kit scales the corner's Vth shift by the instance's w: it stays one finger's
    assert size["w"] == 8 and size["l"] == 0.15 and "nf" not in size
    assert size["m"] == 4 and size["mult"] == 4


def test_junction_areas_are_the_fingers_mean_in_the_first_fingers_orientation():
    size = sizes([line for line in merge_fingers.merge(FINGERS) if line.startswith("X0 ")][0])
    # drains on OUTP: 1.32 + 1.32 + 1.32 + 1.32; sources on a: 2.48 + 1.32 + 1.32 + 2.48
    assert size["ad"] == pytest.approx(1.32) and size["as"] == pytest.approx(1.9)
    assert size["pd"] == pytest.approx(8.33) and size["ps"] == pytest.approx(12.475)


def test_capacitors_and_other_devices_are_kept_in_place():
    merged = merge_fingers.merge(FINGERS)
    assert merged[1] == "C0 a VSS 1.5f\n"
    assert [line.split()[0] for line in merged] == ["X0", "C0", "X4"]
    assert sizes(merged[2])["m"] == 1
