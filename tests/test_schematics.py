import re
from collections import defaultdict
from pathlib import Path

import pytest

CELLS = sorted((Path(__file__).resolve().parents[1] / "cells").glob("*.sch"))
LABEL = re.compile(r"^C \{devices/(?:lab_pin|ipin|opin|iopin)\.sym\} (\S+) (\S+) .*\blab=([^\s}]+)")


def labels_by_point(text):
    points = defaultdict(set)
    for line in text.split("\n"):
        match = LABEL.match(line)
        if match:
            points[(float(match[1]), float(match[2]))].add(match[3])
    return points


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.stem)
def test_no_point_joins_two_labels(path):
    clashes = {point: names for point, names in labels_by_point(path.read_text()).items() if len(names) > 1}
    assert not clashes, f"{path.name}: labels that xschem would join: {clashes}"


def test_clash_is_found():
    text = (
        "C {devices/lab_pin.sym} 20 420 0 0 {name=l1 lab=vss}\n"
        "C {devices/lab_pin.sym} 20 420 0 0 {name=l2 lab=vdd}\n"
        "C {devices/lab_pin.sym} 20 480 0 0 {name=l3 lab=vdd}\n"
    )
    points = labels_by_point(text)
    assert points[(20.0, 420.0)] == {"vss", "vdd"}
    assert points[(20.0, 480.0)] == {"vdd"}
