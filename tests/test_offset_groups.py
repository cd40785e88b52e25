import re

import pytest

from ocadet import offset_groups

NETLIST = """* part of a conveyor
XM1A foldb y1 cs1 cs1 sg13_hv_pmos w=25u l=1u as=10p ad=10p ps=51u pd=51u $ pair
XMT1A cs1 ib vdd vdd sg13_hv_pmos w=37.5u l=2u as=15p ad=15p ps=76u pd=76u
XMNAA folda folda vss vss sg13_hv_nmos w=12u l=2u as=4.8p ad=4.8p ps=25u pd=25u $ mirror
XRZ gx comp vss rppd w=1u l=8.5u b=0 $ zero
"""


def test_silence_keeps_only_the_group_matched():
    lines = offset_groups.silence(NETLIST, offset_groups.GROUPS["pairs"], conveyor=True).splitlines()
    assert "mm_ok" not in lines[1] and lines[1].endswith("$ pair")
    assert lines[2].endswith("pd=76u mm_ok=0")
    assert lines[3].endswith("pd=25u mm_ok=0 $ mirror")
    assert lines[4].endswith("b=0 mm_ok=0 $ zero")
    kept = offset_groups.silence(NETLIST, offset_groups.GROUPS["resistors"], conveyor=True).splitlines()
    assert "mm_ok" not in kept[4] and kept[1].endswith("mm_ok=0 $ pair")


def test_silence_outside_the_conveyor_matches_every_device():
    text = offset_groups.silence(NETLIST, offset_groups.GROUPS["all"], conveyor=False)
    assert text.count("mm_ok=0") == 4


def test_groups_do_not_overlap_on_the_conveyor():
    names = ["XM1A", "XM4D", "XMT1A", "XMB", "XMNAA", "XMNBD", "XMPAA", "XMPBD", "XMPV",
             "XMCBA", "XMV1", "XMV2", "XMXA", "XMKR", "XMKS", "XMKC", "XRZ"]
    for name in names:
        owners = [group for group, keep in offset_groups.GROUPS.items()
                  if group != "all" and re.fullmatch(keep, name)]
        assert len(owners) == 1, (name, owners)


def test_offsets_read_both_sides_and_refuse_a_missing_one():
    assert offset_groups.offsets("x\noffset_a_mv = 1.5\noffset_b_mv = -0.25\n") == [1.5, -0.25]
    with pytest.raises(ValueError):
        offset_groups.offsets("offset_a_mv = 1.5\n")
    with pytest.raises(ValueError):
        offset_groups.offsets("offset_a_mv = 1.5\noffset_b_mv = nope\n")


def test_sigma_of_a_known_sample():
    assert offset_groups.sigma([1.0, 3.0]) == pytest.approx(2 ** 0.5)
