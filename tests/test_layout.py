import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("rectifier_layout", ROOT / "layout" / "rectifier.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

KINDS = {"sg13_hv_pmos": "pmos", "sg13_hv_nmos": "nmos", "rppd": "rppd", "cap_cmim": "cmim"}


def read_subckt(path, name):
    ports, elements, inside = None, {}, False
    for line in (ROOT / path).read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt" and fields[1] == name:
            ports, inside = fields[2:], True
        elif fields[0] == ".ends":
            inside = False
        elif inside:
            params = dict(field.split("=") for field in fields if "=" in field)
            nodes = [field for field in fields[1:] if "=" not in field]
            elements[fields[0]] = (nodes[-1], nodes[:-1], params)
    assert ports is not None, "no subcircuit %s in %s" % (name, path)
    return ports, elements


def drawn(table):
    return {device["name"]: (device["kind"], device["w"], device["l"], device["nodes"])
            for group in layout.read_table(table).values() for device in group}


def schematic_devices(elements):
    devices = {}
    for name, (model, nodes, params) in elements.items():
        if model in KINDS:
            devices[name] = (KINDS[model], float(params["w"].rstrip("u")), float(params["l"].rstrip("u")), nodes)
    return devices


# the device tables against the schematic

def test_conveyor_table_is_the_ddcc_schematic():
    ports, elements = read_subckt("cells/ddcc.spice", "ddcc")
    assert layout.DDCC_PORTS.split() == ports
    assert drawn(layout.DDCC) == schematic_devices(elements)


def test_sink_table_and_conveyor_ports_are_the_rectifier_schematic():
    ports, elements = read_subckt("cells/rectifier.spice", "rectifier")
    devices = schematic_devices(elements)
    assert drawn(layout.SINK) == devices
    for name, nets in layout.CONVEYORS:
        model, nodes, _ = elements[name]
        assert (model, nodes) == ("ddcc", nets.split())
    labelled = {net for _, nets in layout.CONVEYORS for net in nets.split()} | set(layout.SINK_PORTS.split())
    assert labelled == set(ports)
    sink_nets = {net for _, _, _, nodes in devices.values() for net in nodes}
    assert set(layout.SINK_PORTS.split()) == sink_nets & set(ports)


def test_a_changed_width_shows_up_against_the_schematic():
    _, elements = read_subckt("cells/ddcc.spice", "ddcc")
    changed = layout.DDCC.replace("XMX      pmos   50 ", "XMX      pmos   25 ")
    assert drawn(changed) != schematic_devices(elements)


# the table reader

def test_table_gives_each_instance_its_letter():
    devices = layout.read_table("XMT1 pmos 37.5 2 3 4 cs1 ib vdd vdd\nXMB pmos 7.5 2 1 1 ib ib vdd vdd\n")
    assert [d["name"] for d in devices["XMT1"]] == ["XMT1A", "XMT1B", "XMT1C", "XMT1D"]
    assert [d["name"] for d in devices["XMB"]] == ["XMB"]
    assert devices["XMT1"][2]["w"] == 37.5 and devices["XMT1"][2]["fingers"] == 3


def test_table_gives_each_instance_its_own_nodes():
    devices = layout.read_table("XMNA nmos 12 2 2 2 folda folda sna{i} vss\n"
                                "XRV{i} rppd 1 20 1 3 vcn,vl1,vl2 vl1,vl2,vlift vss\n")
    assert [d["nodes"] for d in devices["XMNA"]] == [["folda", "folda", "sna1", "vss"],
                                                     ["folda", "folda", "sna2", "vss"]]
    assert [d["name"] for d in devices["XRV"]] == ["XRV1", "XRV2", "XRV3"]
    assert [d["nodes"][:2] for d in devices["XRV"]] == [["vcn", "vl1"], ["vl1", "vl2"], ["vl2", "vlift"]]


@pytest.mark.parametrize("line", [
    "XMB nfet 7.5 2 1 1 ib ib vdd vdd",
    "XMB pmos 7.5 2 1 1 ib ib vdd",
    "XMB pmos 7.5 2 1",
    "XMB pmos 7.5u 2 1 1 ib ib vdd vdd",
    "XRZ rppd 1 4 1 1 gx comp",
    "XRV{i} rppd 1 20 1 3 vcn,vl1 vl1,vl2,vlift vss",
])
def test_garbled_table_line_fails(line):
    with pytest.raises(ValueError):
        layout.read_table(line)


# placement

PAIRS = layout.read_table("XM1 pmos 25 1 2 4 foldb y1 cs1 cs1\nXM2 pmos 25 1 2 4 folda y2 cs1 cs1\n"
                          "XMPB pmos 37.5 2 2 4 gx ib vdd vdd\nXMB pmos 7.5 2 1 1 ib ib vdd vdd\n")


def test_pair_row_is_abba_with_a_dummy_at_each_end():
    row = layout.place_row("pair XM1 XM2", PAIRS)
    assert [d["name"] for d in row] == ["XM1A_dummy", "XM1A", "XM2A", "XM2B", "XM1B",
                                        "XM1C", "XM2C", "XM2D", "XM1D", "XM1A_dummy"]
    for dummy in (row[0], row[-1]):
        assert dummy["nodes"] == ["cs1"] * 4
        assert (dummy["w"], dummy["l"], dummy["fingers"]) == (12.5, 1.0, 1)
        assert dummy["dummy"] is True
    assert not any(d.get("dummy") for d in row[1:-1])


def test_resistor_pair_dummies_are_whole_resistors_on_the_bulk():
    devices = layout.read_table("XRNA{i} rppd 4 80 1 2 sna{i} vss vss\nXRNB{i} rppd 4 80 1 2 snb{i} vss vss\n")
    row = layout.place_row("pair XRNA XRNB", devices)
    assert [d["name"] for d in row] == ["XRNA1_dummy", "XRNA1", "XRNB1", "XRNB2", "XRNA2", "XRNA1_dummy"]
    assert (row[0]["w"], row[0]["l"], row[0]["nodes"]) == (4.0, 80.0, ["vss"] * 3)


def test_only_pair_rows_get_dummies():
    for spec in ("abba XM1 XM2", "mix XM1 XMB", "chain XMPB"):
        assert not any(d.get("dummy") for d in layout.place_row(spec, PAIRS))


def test_pair_row_is_common_centroid():
    row = layout.place_row("pair XM1 XM2", PAIRS)
    first = [i for i, d in enumerate(row) if d["name"].startswith("XM1") and "_dummy" not in d["name"]]
    second = [i for i, d in enumerate(row) if d["name"].startswith("XM2")]
    assert sum(first) / len(first) == sum(second) / len(second) == 4.5


def test_mix_and_chain_take_every_instance_once():
    row = layout.place_row("mix XM1 XMB | chain XMPB", PAIRS)
    assert [d["name"] for d in row] == ["XM1A", "XMB", "XM1B", "XM1C", "XM1D", "XMPBA", "XMPBB", "XMPBC", "XMPBD"]


@pytest.mark.parametrize("spec", ["chain XM9", "abba XM1 XMB", "centroid XM1 XM2", "abba XM1"])
def test_unplaceable_row_fails(spec):
    with pytest.raises(ValueError):
        layout.place_row(spec, PAIRS)


def groups_for(pair_net, extra_row):
    return [("ntap", pair_net, [layout.place_row("pair XM1 XM2", PAIRS)]),
            ("ntap", "vdd", [layout.place_row(extra_row, PAIRS)])]


def test_placement_of_every_device_in_its_own_well_passes():
    layout.check_placement(groups_for("cs1", "chain XMPB XMB"), PAIRS)


@pytest.mark.parametrize("pair_net, extra_row", [
    ("vdd", "chain XMPB XMB"),         # pair in the vdd well
    ("cs1", "chain XMPB"),             # XMB left out
    ("cs1", "chain XMPB XMB XMB"),     # XMB twice
])
def test_bad_placement_fails(pair_net, extra_row):
    with pytest.raises(ValueError):
        layout.check_placement(groups_for(pair_net, extra_row), PAIRS)


def test_nmos_in_an_ntap_ring_fails():
    devices = layout.read_table("XMV1 nmos 4 1 1 1 vcn vcn vstack vss\n")
    with pytest.raises(ValueError):
        layout.check_placement([("ntap", "vss", [layout.place_row("chain XMV1", devices)])], devices)


# tracks and straps

def test_fast_nets_get_narrow_tracks_kept_apart():
    centres, free = layout.levels(["vdd", "gx", "ib"], 0.0)
    assert centres == {"vdd": 0.4, "gx": 1.7, "ib": 2.75}
    assert free == pytest.approx(3.2)
    centres, free = layout.levels(["ib", "gx", "vdd"], 0.0)
    assert centres == {"ib": 0.15, "gx": 1.2, "vdd": 2.5}
    assert free == pytest.approx(3.2)


def test_ordinary_tracks_keep_the_plain_pitch():
    centres, free = layout.levels(["ib", "vcn"], 1.0)
    assert centres == {"ib": 1.15, "vcn": 1.75}
    assert free == pytest.approx(2.2)


def test_every_net_shared_between_blocks_has_a_strap():
    blocks = [nets.split() for _, nets in layout.CONVEYORS] + [layout.SINK_PORTS.split()]
    shared = {net for nets in blocks for net in nets if sum(net in other for other in blocks) > 1}
    strapped = layout.BELOW.split() + layout.ABOVE.split() + [layout.LEVEL]
    assert shared == {"inp", "inn", "vref", "x", "vdd", "vss", "gsink", "ib_sink"}
    # the X stages' own supplies are strapped below the core although each belongs to one block
    assert sorted(set(strapped) - shared) == ["vxa", "vxb"]
    assert shared <= set(strapped)
