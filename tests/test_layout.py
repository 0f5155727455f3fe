"""Matched groups of the drawn integrator1"""

import re
import runpy
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "integrator1.py"
LIMIT = 1.0

# Drawn device and its schematic instance in circuits/ota.spice
SCHEMATIC = {
    "inp": "Xinp", "inn": "Xinn", "sinkp_bias": "Xsinkp", "sinkn_bias": "Xsinkn",
    "steerp": "Xsteerp", "steern": "Xsteern", "ncasp": "Xncasp", "ncasn": "Xncasn",
    "topp": "Xtopp", "topn": "Xtopn", "pcasp": "Xpcasp", "pcasn": "Xpcasn",
    **{f"{prefix}{kind}": f"X{prefix}{kind}" for prefix in ("gate", "fold", "top") for kind in ("pp", "pn", "np", "nn")},
}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "integrator1.gds"
    saved = sys.argv
    sys.argv = [str(SCRIPT), str(gds)]
    try:
        print(f"drawing {gds}")
        script = runpy.run_path(str(SCRIPT), run_name="integrator1")
    finally:
        sys.argv = saved
    assert gds.stat().st_size > 0
    return script


# Groups whose sides lie more than the limit apart
def misplaced(script, boxes):
    return [name for name, first, second, _ in script["MATCHED"]
            if script["centroid_offset"](boxes, first, second) > LIMIT]


# Chopper pairs that lie more than the limit off their mirror image about the axis
def unmirrored(script, boxes):
    found = []
    for name, prefix, pair in script["CHOPPERS"]:
        line = script["axis"](boxes, *pair)
        for kind, first, second in script["chopper_pairs"](prefix):
            if script["mirror_offset"](boxes, first, second, line) > LIMIT:
                found.append((name, kind))
    return found


# Fingers of one device in a row, W and L in um
def fingers(name, left, count, width, length, pitch, y=0.0):
    return [(name, (left + index * pitch, y, left + index * pitch + length, y + width)) for index in range(count)]


def test_every_matched_group_shares_its_centroid(drawn):
    for name, first, second, pattern in drawn["MATCHED"]:
        offset = drawn["centroid_offset"](drawn["gates"], first, second)
        print(f"{name} ({pattern}): {offset:.3f} um")
    assert misplaced(drawn, drawn["gates"]) == []


def test_printed_offsets_come_from_the_drawing(drawn):
    assert set(drawn["offsets"]) == {name for name, *_ in drawn["MATCHED"]}
    for name, first, second, _ in drawn["MATCHED"]:
        assert drawn["offsets"][name] == pytest.approx(drawn["centroid_offset"](drawn["gates"], first, second))


def test_every_chopper_pair_is_mirrored_about_its_axis(drawn):
    for (name, kind), offset in drawn["chopper_offsets"].items():
        print(f"{name}, {kind} pair: {offset:.3f} um off its mirror image")
    assert len(drawn["chopper_offsets"]) == 6
    assert unmirrored(drawn, drawn["gates"]) == []


def test_printed_chopper_offsets_come_from_the_drawing(drawn):
    for name, prefix, pair in drawn["CHOPPERS"]:
        line = drawn["axis"](drawn["gates"], *pair)
        for kind, first, second in drawn["chopper_pairs"](prefix):
            expected = drawn["mirror_offset"](drawn["gates"], first, second, line)
            assert drawn["chopper_offsets"][(name, kind)] == pytest.approx(expected)


# Sinks in ABBA halves of five 2 um fingers, whose axis lies at x = 45 + 5.8 um
AXIS = 50.8


# Those sinks and W=10 fold chopper switches centred dx and dy from the axis
def fold_boxes(offsets):
    boxes = (fingers("sinkp_bias_1", 10.0, 5, 24.0, 2.0, 2.4) + fingers("sinkn_bias_1", 30.0, 5, 24.0, 2.0, 2.4)
             + fingers("sinkn_bias_2", 60.0, 5, 24.0, 2.0, 2.4) + fingers("sinkp_bias_2", 80.0, 5, 24.0, 2.0, 2.4))
    for kind, (dx, dy) in offsets.items():
        boxes += fingers(f"fold{kind}", AXIS + dx - 0.075, 1, 10.0, 0.15, 0.55, 14.0 + dy)
    return boxes


def test_mirrored_chopper_passes_and_a_moved_switch_fails(drawn):
    line = drawn["axis"](fold_boxes({}), "sinkp_bias", "sinkn_bias")
    print(f"axis of the test sinks: {line:.3f} um")
    assert line == pytest.approx(AXIS)
    centred = {"pp": (-6.0, 0.0), "pn": (-3.0, 0.0), "np": (3.0, 0.0), "nn": (6.0, 0.0)}
    offset = drawn["mirror_offset"]
    boxes = fold_boxes(centred)
    assert offset(boxes, "foldpp", "foldnn", line) == pytest.approx(0.0, abs=1e-9)
    assert offset(boxes, "foldpn", "foldnp", line) == pytest.approx(0.0, abs=1e-9)

    # foldnn 2 um outward and foldnp 3 um up, each measured in both orders
    moved = dict(centred, nn=(centred["nn"][0] + 2.0, 0.0), np=(centred["np"][0], 3.0))
    boxes = fold_boxes(moved)
    assert offset(boxes, "foldpp", "foldnn", line) == pytest.approx(2.0)
    assert offset(boxes, "foldnn", "foldpp", line) == pytest.approx(2.0)
    assert offset(boxes, "foldpn", "foldnp", line) == pytest.approx(3.0)
    assert offset(boxes, "foldnp", "foldpn", line) == pytest.approx(3.0)

    # both switches of the straight pair on one side of the axis
    assert offset(fold_boxes(dict(centred, nn=centred["pp"])), "foldpp", "foldnn", line) == pytest.approx(12.0)


def test_chopper_without_a_switch_fails(drawn):
    boxes = fold_boxes({"pp": (-6.0, 0.0), "pn": (-3.0, 0.0), "np": (3.0, 0.0)})
    with pytest.raises(ValueError):
        drawn["mirror_offset"](boxes, "foldpp", "foldnn", AXIS)


def test_mirrored_switch_is_the_flipped_drawing(drawn):
    gates = drawn["gates"]
    count = len(gates)
    try:
        right, pins = drawn["mosfet"](300.0, 0.0, (5, 0.15, 1), "d", "g", "s", "probe_plain")
        flipped_right, flipped_pins = drawn["mosfet"](300.0, 0.0, (5, 0.15, 1), "d", "g", "s", "probe_flipped", True)
        plain, flipped = gates[count][1], gates[count + 1][1]
    finally:
        del gates[count:]
    print(f"plain pins {pins}, mirrored pins {flipped_pins}")
    assert flipped_right == pytest.approx(right)
    middle = (300.2 + right) / 2
    for (x, y, net), (x_flipped, y_flipped, net_flipped) in zip(pins, flipped_pins):
        assert (x + x_flipped) / 2 == pytest.approx(middle) and (y, net) == (y_flipped, net_flipped)
    assert flipped_pins[-1][0] > flipped[2] and pins[-1][0] < plain[0]
    assert (plain[0] + flipped[2]) / 2 == pytest.approx(middle)


def test_one_block_a_side_is_caught(drawn):
    boxes = []
    for _, first, second, _ in drawn["MATCHED"]:
        boxes += fingers(f"{first}_1", 0.0, 10, 24.0, 2.0, 2.4)
        boxes += fingers(f"{second}_1", 65.0, 10, 24.0, 2.0, 2.4)
    offset = drawn["centroid_offset"](boxes, "sinkp_bias", "sinkn_bias")
    print(f"one block a side: {offset:.3f} um")
    assert offset == pytest.approx(65.0)
    assert misplaced(drawn, boxes) == [name for name, *_ in drawn["MATCHED"]]


def test_abba_passes_and_a_shifted_half_fails(drawn):
    offset = drawn["centroid_offset"]
    abba = (fingers("topp_1", 0.0, 5, 30.0, 2.0, 2.4) + fingers("topn_1", 20.0, 5, 30.0, 2.0, 2.4)
            + fingers("topn_2", 40.0, 5, 30.0, 2.0, 2.4) + fingers("topp_2", 60.0, 5, 30.0, 2.0, 2.4))
    assert offset(abba, "topp", "topn") == pytest.approx(0.0, abs=1e-9)

    # one half of topn two rows up: half of the 40 um shift, in y only
    raised = [(name, (x0, y0 + 40.0, x1, y1 + 40.0)) if name == "topn_2" else (name, (x0, y0, x1, y1))
              for name, (x0, y0, x1, y1) in abba]
    assert offset(raised, "topp", "topn") == pytest.approx(20.0)
    assert offset(raised, "topn", "topp") == pytest.approx(20.0)


def test_centroid_is_area_weighted(drawn):
    boxes = fingers("steerp_1", 0.0, 1, 30.0, 1.0, 1.4) + fingers("steerp_2", 9.0, 1, 10.0, 1.0, 1.4)
    boxes += fingers("steern_1", 0.0, 1, 20.0, 1.0, 1.4)
    x, _ = drawn["centroid"](boxes, "steerp")
    assert x == pytest.approx((30.0 * 0.5 + 10.0 * 9.5) / 40.0)


def test_missing_device_fails(drawn):
    boxes = fingers("topp_1", 0.0, 5, 30.0, 2.0, 2.4)
    with pytest.raises(ValueError):
        drawn["centroid_offset"](boxes, "topp", "topn")


def test_drawn_sizes_match_the_schematic(drawn):
    text = (ROOT / "circuits" / "ota.spice").read_text()
    for device, instance in SCHEMATIC.items():
        line = re.search(rf"^{instance} .*$", text, re.MULTILINE).group(0)
        width = float(re.search(r"\bW=([\d.]+)", line).group(1))
        length = float(re.search(r"\bL=([\d.]+)", line).group(1))
        count = int(re.search(r"\bnf=(\d+)", line).group(1))
        boxes = [box for name, box in drawn["gates"] if drawn["owner"](name) == device]
        print(f"{device}: {len(boxes)} fingers against nf={count} in {instance}")
        assert len(boxes) == count
        assert sum(y1 - y0 for x0, y0, x1, y1 in boxes) == pytest.approx(width, abs=1e-6)
        assert all(x1 - x0 == pytest.approx(length) for x0, y0, x1, y1 in boxes)


# Return capacitor trunks with a DAC plate trunk in the next slot of the same gap side
def exposed(gap_layout):
    found = []
    for gap, (sides, _) in gap_layout.items():
        for placed in sides:
            for (first, item), (second, other) in zip(placed, placed[1:]):
                nets = {item[3], other[3]}
                if second - first == 1 and nets & {"returna", "returnb"} and nets & {"dac1p", "dac1n", "dac2p", "dac2n"}:
                    found.append((gap, item[3], other[3]))
    return found


def test_return_trunks_are_shielded_from_the_dac_plates(drawn):
    print(f"return trunks beside a DAC plate: {exposed(drawn['gap_layout'])}")
    assert exposed(drawn["gap_layout"]) == []
    shields = [item for sides, _ in drawn["gap_layout"].values() for placed in sides for _, item in placed
               if item[3] == "vss" and item[4][0] == "shield" and item[0] == "met4"]
    assert len(shields) == 2


def test_unshielded_return_trunk_is_caught(drawn):
    items = [("met4", 1, 0, "returna", (3, 0)), ("met4", 1, 1, "dac1p", (3, 1)), ("met3", 1, 2, "dac2n", (3, 2))]
    bare = {3: ([[], list(enumerate(items))], 0.0)}
    assert exposed(bare) == [(3, "returna", "dac1p")]
    guarded = drawn["shielded"](items)
    assert [item[3] for item in guarded] == ["returna", "vss", "dac1p", "dac2n"]
    assert guarded[1][2] == 0
    assert exposed({3: ([[], list(enumerate(guarded))], 0.0)}) == []


# Gap sides whose bottom-plate trunks face DAC plate trunks with no grounded met3 trunk inside them
def bottoms_exposed(gap_layout):
    found = []
    for gap, (sides, _) in gap_layout.items():
        for side, placed in enumerate(sides):
            items = [item for _, item in placed]
            facing = {item[3] for _, item in sides[1 - side]}
            if not {"bottoma", "bottomb"} & {item[3] for item in items} or not facing & {"dac1p", "dac1n", "dac2p", "dac2n"}:
                continue
            last = items[-1]
            if (last[0], last[3], last[4][0]) != ("met3", "vss", "shield") or last[2] < max(item[2] for item in items):
                found.append((gap, side))
    return found


def test_bottom_plate_trunks_are_shielded_from_facing_dac_trunks(drawn):
    print(f"gap sides with bottom plates bare to DAC plates: {bottoms_exposed(drawn['gap_layout'])}")
    assert bottoms_exposed(drawn["gap_layout"]) == []
    shields = [item for sides, _ in drawn["gap_layout"].values() for placed in sides for _, item in placed
               if item[4][0] == "shield" and item[0] == "met3"]
    assert len(shields) == 2


def test_unshielded_bottom_plate_trunk_is_caught(drawn):
    items = [("met3", 0, 2, "bottomb", (2, 2)), ("met3", 0, 3, "bottoma", (2, 3))]
    facing = [("met3", 1, 2, "dac2n", (3, 2))]
    bare = {3: ([list(enumerate(items)), list(enumerate(facing))], 0.0)}
    assert bottoms_exposed(bare) == [(3, 0)]
    guarded = drawn["bottoms_shielded"](items, {"dac2n"})
    assert [item[3] for item in guarded] == ["bottomb", "bottoma", "vss"]
    assert bottoms_exposed({3: ([list(enumerate(guarded)), list(enumerate(facing))], 0.0)}) == []
    assert drawn["bottoms_shielded"](items, {"outp"}) == items


def test_bottom_plate_tracks_lie_between_the_a_and_b_groups(drawn):
    order = drawn["channel_orders"][-1]
    start = order.index("topa")
    print(f"tracks between topa and topb under the array: {order[start:start + 5]}")
    assert order[start:start + 5] == ["topa", "bottoma", None, "bottomb", "topb"]
    plates = [index for index, net in enumerate(order) if net in {"dac1p", "dac1n", "dac2p", "dac2n"}]
    assert min(plates) - order.index("bottomb") > 20


def test_dac_unit_matches_the_schematic(drawn):
    text = (ROOT / "circuits" / "integrator1.spice").read_text()
    width, length = drawn["MIM"]["dac"]
    for instance in ("Xdac1", "Xdac2"):
        line = re.search(rf"^{instance} .*$", text, re.MULTILINE).group(0)
        print(f"{instance}: W and L in the schematic against {width} x {length} drawn")
        assert float(re.search(r"\bW=([\d.]+)", line).group(1)) == pytest.approx(width, abs=1e-9)
        assert float(re.search(r"\bL=([\d.]+)", line).group(1)) == pytest.approx(length, abs=1e-9)


def test_dac_plate_sits_on_the_grid(drawn):
    x, y = drawn["column_x"][3], drawn["row_y"][1]
    left, low, right, high = drawn["plate_box"]("1", x, y)
    print(f"DAC plate of unit 1: {left:.4f}, {low:.4f} to {right:.4f}, {high:.4f}")
    assert (right - left, high - low) == pytest.approx(drawn["MIM"]["dac"])
    for edge in (left, low, right, high):
        assert edge / 0.005 == pytest.approx(round(edge / 0.005), abs=1e-6)
    pad = drawn["pad_box"]("1", x, y)
    assert pad[0] == pytest.approx(left - drawn["DAC_MARGIN"]) and pad[3] == pytest.approx(high + drawn["DAC_MARGIN"])


def test_vrefp_plates_share_the_top_tracks(drawn):
    order = drawn["channel_orders"][-1]
    print(f"highest tracks under the array: {order[-8:]}")
    assert order[-2:] == ["dac1p", "dac2n"]
    assert not {"dac1n", "dac2p"} & set(order[-5:-2])
    assert all("dac" not in str(net) for orders in drawn["channel_orders"][:-1] for net in orders)


# vrefp plate trunks with a grounded trunk of the same metal in the next slot
def grounded_beside_vrefp(gap_layout):
    found = []
    for gap, (sides, _) in gap_layout.items():
        for placed in sides:
            for (first, item), (second, other) in zip(placed, placed[1:]):
                nets = {item[3], other[3]}
                if second - first == 1 and item[0] == other[0] and "vss" in nets and nets & {"dac1p", "dac2n"}:
                    found.append((gap, item[3], other[3]))
    return found


def test_vrefp_trunks_have_no_grounded_neighbour(drawn):
    print(f"grounded trunks beside a vrefp plate: {grounded_beside_vrefp(drawn['gap_layout'])}")
    assert grounded_beside_vrefp(drawn["gap_layout"]) == []
    bare = {3: ([[], [(0, ("met3", 1, 2, "dac2n", (3, 2))), (1, ("met3", 1, 3, "vss", (3, 3)))]], 0.0)}
    assert grounded_beside_vrefp(bare) == [(3, "dac2n", "vss")]


def test_met4_dac_trunk_goes_outside_the_next_met3_one(drawn):
    order = drawn["side_order"]
    swapped = order([("met3", 1, 2, "dac2n", (3, 2)), ("met4", 1, 1, "dac1p", (3, 1)), ("met4", 1, 0, "returna", (3, 0))])
    assert [item[3] for item in swapped] == ["returna", "dac2n", "dac1p"]
    kept = order([("met4", 0, 2, "dac2p", (3, 2)), ("met3", 0, 1, "dac1n", (3, 1))])
    assert [item[3] for item in kept] == ["dac1n", "dac2p"]
    returns = order([("met4", 1, 1, "returna", (3, 1)), ("met3", 1, 2, "dac2n", (3, 2))])
    assert [item[3] for item in returns] == ["returna", "dac2n"]


# Pairs of partner nets on neighbouring tracks of one channel
def touching(script, orders):
    return [(first, second) for order in orders for first, second in zip(order, order[1:])
            if None not in (first, second) and script["PARTNER"].get(first) == second]


def test_partner_tracks_are_kept_apart(drawn):
    print(f"partner nets on neighbouring tracks: {touching(drawn, drawn['channel_orders'])}")
    assert touching(drawn, drawn["channel_orders"]) == []
    pins = [(1.0, 0.0, "amp_foldp"), (2.0, 0.0, "amp_foldn"), (3.0, 0.0, "vbn")]
    order = drawn["channel_order"](pins)
    assert order == ["amp_foldp", None, "amp_foldn", "vbn"]
    assert touching(drawn, [["amp_foldp", "amp_foldn"]]) == [("amp_foldp", "amp_foldn")]


def test_clocks_keep_off_sumb_and_the_gates(drawn):
    order = drawn["channel_orders"][-1]
    print(f"tracks above sumb under the array: {order[order.index('sumb'):order.index('sumb') + 8]}")
    start = order.index("sumb")
    assert order[start:start + 7] == ["sumb", "vcmi", None, "amp_gatep", None, "amp_gaten", None]
    assert order[start + 7] == "rst"

    # p1 listed first among the pins still ends up away from sumb and the gates
    pins = [(0.0, 0.0, "p1"), (1.0, 0.0, "sumb"), (2.0, 0.0, "amp_gatep"), (3.0, 0.0, "chop"), (4.0, 0.0, "vcmi"),
            (5.0, 0.0, "amp_gaten"), (6.0, 0.0, "rst")]
    order = drawn["channel_order"](pins)
    assert order == ["sumb", "vcmi", None, "amp_gatep", None, "amp_gaten", None, "rst", "p1", "chop"]


# Runs of neighbouring devices in a row that touch a net
def runs(devices, net):
    touched = [net in (drain, source) for _, _, drain, _, source in devices]
    return sum(1 for index, flag in enumerate(touched) if flag and (index == 0 or not touched[index - 1]))


# The choppers sit on the runs' axes, so their switches are left out of the clusters
def test_each_fold_node_sits_in_two_clusters(drawn):
    switches = {f"{prefix}{kind}" for _, prefix, _ in drawn["CHOPPERS"] for kind in ("pp", "pn", "np", "nn")}
    for devices, nets in ((drawn["nmos_main"], ("amp_foldp", "amp_foldn")),
                          (drawn["pmos_vdd"], ("amp_topp", "amp_topn"))):
        devices = [device for device in devices if device[0] not in switches]
        for net in nets:
            print(f"{net}: {runs(devices, net)} runs of devices")
            assert runs(devices, net) <= 2
    mixed = [("a", None, "amp_foldp", "g", "vss"), ("b", None, "amp_foldn", "g", "vss"), ("c", None, "amp_foldp", "g", "vss")]
    assert runs(mixed, "amp_foldp") == 2 and runs(mixed[:1] + mixed[2:], "amp_foldp") == 1


def test_clustered_halves_mirror_about_the_middle(drawn):
    pairs = ((("sa", (4, 1, 2), "x", "g", "s"), ("sb", (4, 1, 2), "y", "g", "s")),
             (("ta", (2, 1, 2), "x", "g", "s"), ("tb", (2, 1, 2), "y", "g", "s")))
    names = [name for name, *_ in drawn["clustered"](*pairs)]
    assert names == ["sa_1", "ta_1", "tb_1", "sb_1", "sb_2", "tb_2", "ta_2", "sa_2"]


def test_amplifier_devices_hang_from_the_row_top(drawn):
    tops = {}
    for name, (x0, y0, x1, y1) in drawn["gates"]:
        if drawn["owner"](name) in ("sinkp_bias", "steerp", "ncasp", "foldpp", "foldnn"):
            tops.setdefault(drawn["owner"](name), set()).add(round(y1, 3))
    print(f"top edges of the foldp devices: {tops}")
    assert len(set.union(*tops.values())) == 1
