"""lvs_explain on written cross-references (the shape lvsdb_reader.py gives): each kind of
difference is named with its pin, net or device, and a source/drain exchange the deck accepts is
no difference. The same words on the kit's own LVS runs are in test_signoff.py and test_grade.py."""
import copy

from avantlatch import lvs_explain


def mos(cls, w, l, s, g, d, b, at=(0.0, 0.0)):
    return {"class": cls, "W": w, "L": l, "at": list(at), "terminals": {"S": s, "G": g, "D": d, "B": b}}


def buffer_pair():
    """Two inverters A -> M -> Y on both sides, the layout's devices named as KLayout numbers them."""
    schematic = {"N1": mos("sg13_lv_nmos", 0.42, 0.13, "VSS", "A", "M", "VSS"),
                 "P1": mos("sg13_lv_pmos", 0.64, 0.13, "VDD", "A", "M", "VDD"),
                 "N2": mos("sg13_lv_nmos", 0.42, 0.13, "VSS", "M", "Y", "VSS"),
                 "P2": mos("sg13_lv_pmos", 0.64, 0.13, "VDD", "M", "Y", "VDD")}
    layout = {f"${i}": copy.deepcopy(dev) for i, dev in enumerate(schematic.values(), 1)}
    for i, dev in enumerate(layout.values()):
        dev["at"] = [0.5 * i, 1.0]
    return {"layout": layout, "schematic": schematic,
            "device_pairs": [[f"${i}", name] for i, name in enumerate(schematic, 1)],
            "net_pairs": [[n, n] for n in ("A", "M", "Y", "VDD", "VSS")]}


def test_equal_sides_say_nothing():
    assert lvs_explain.explain(buffer_pair()) == []


def test_source_and_drain_exchanged_is_no_difference():
    x = buffer_pair()
    t = x["layout"]["$1"]["terminals"]
    t["S"], t["D"] = t["D"], t["S"]
    assert lvs_explain.explain(x) == []


def test_an_open_net_is_split_with_its_devices():
    x = buffer_pair()
    x["layout"]["$3"]["terminals"]["G"] = "M2"
    x["layout"]["$4"]["terminals"]["G"] = "M2"
    x["net_pairs"].append(["M2", None])
    assert lvs_explain.explain(x) == ["net M: split in the layout into 2 nets (M holds MN1.D, MP1.D; M2 holds MN2.G, "
                                      "MP2.G)"]


def test_a_short_joins_two_nets():
    x = buffer_pair()
    for dev in x["layout"].values():
        for t, net in dev["terminals"].items():
            if net == "Y":
                dev["terminals"][t] = "M"
    assert lvs_explain.explain(x) == ["net M and Y: joined in the layout into one net, M (M's MN1.D, MN2.G, MP1.D, "
                                      "MP2.G; Y's MN2.D, MP2.D)"]


def test_a_moved_terminal_is_listed_terminal_by_terminal():
    x = buffer_pair()
    x["layout"]["$3"]["terminals"]["G"] = "A"      # MN2's gate on A instead of M
    said = lvs_explain.explain(x)
    assert said == ["net A and M: wired otherwise in the layout: MN2.G is on A where the schematic has it on M"]
    x["net_pairs"] = [["A", "M"], ["M", "A"]] + x["net_pairs"][2:]    # the deck paired them crosswise
    assert lvs_explain.explain(x) == ["net A and M: wired otherwise in the layout (A holds MN1.G, MP1.G of A, "
                                      "MN2.G of M; M holds MN1.D, MP1.D, MP2.G of M)"]


def test_sizes_and_classes_name_the_device_and_both_values():
    x = buffer_pair()
    x["layout"]["$1"]["W"] = 0.54
    x["layout"]["$2"]["L"] = 0.15
    x["layout"]["$3"]["class"] = "sg13_lv_pmos"
    assert lvs_explain.explain(x) == [
        "device MN1 (sg13_lv_nmos): W 0.42 um in the schematic, 0.54 um in the layout",
        "device MN2: sg13_lv_nmos in the schematic, sg13_lv_pmos in the layout",
        "device MP1 (sg13_lv_pmos): L 0.13 um in the schematic, 0.15 um in the layout"]


def test_the_sides_of_a_size_are_not_exchanged():
    """Schematic first, layout second, whichever is the larger."""
    for have, want in ((0.54, 0.42), (0.42, 0.54)):
        x = buffer_pair()
        x["schematic"]["N1"]["W"], x["layout"]["$1"]["W"] = want, have
        assert lvs_explain.explain(x) == [f"device MN1 (sg13_lv_nmos): W {want:g} um in the schematic, "
                                          f"{have:g} um in the layout"]


def test_a_device_on_one_side_only_is_named_with_its_size_and_nets():
    x = buffer_pair()
    x["device_pairs"] = [p for p in x["device_pairs"] if p[1] != "P2"] + [["$4", None], [None, "P2"]]
    x["layout"]["$4"]["W"] = 1.0
    assert lvs_explain.explain(x) == [
        "device MP2 (sg13_lv_pmos W=0.64 L=0.13; B=VDD, D=Y, G=M, S=VDD): in the schematic, not in the layout",
        "device sg13_lv_pmos W=1 L=0.13 at (1.5, 1) um (B=VDD, D=Y, G=M, S=VDD): in the layout, not in the schematic"]


def test_an_unnamed_layout_net_is_called_so_and_long_lists_are_cut():
    x = buffer_pair()
    for i in range(5, 16):      # eleven more inverters' gates on M: a long list
        x["schematic"][f"N{i}"] = mos("sg13_lv_nmos", 0.42, 0.13, "VSS", "M", f"O{i}", "VSS")
        x["layout"][f"${i}"] = mos("sg13_lv_nmos", 0.42, 0.13, "VSS", "$77", f"O{i}", "VSS")
        x["device_pairs"].append([f"${i}", f"N{i}"])
    said = lvs_explain.explain(x)
    assert len(said) == 1 and said[0].startswith("net M: split in the layout into 2 nets (M holds MN1.D, MN2.G, MP1.D, "
                                                 "MP2.G; an unnamed net holds MN5.G, MN6.G, "), said
    assert said[0].endswith(" and 3 more)"), said


def test_unnamed_nets_come_in_one_order_whatever_their_numbers():
    """KLayout numbers unnamed layout nets differently from run to run; the words do not change."""
    said = []
    for first, second in (("$3", "$9"), ("$9", "$3")):
        x = buffer_pair()
        x["layout"]["$1"]["terminals"]["D"] = first      # M cut in three: MN1.D, MP1.D and the rest
        x["layout"]["$2"]["terminals"]["D"] = second
        x["net_pairs"] += [[first, None], [second, None]]
        said.append(lvs_explain.explain(x))
    assert said[0] == said[1] == ["net M: split in the layout into 3 nets (M holds MN2.G, MP2.G; an unnamed net holds "
                                  "MN1.D; an unnamed net holds MP1.D)"]
