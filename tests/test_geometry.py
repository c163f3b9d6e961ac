"""Placement and shapes of the generators, without Magic."""

import itertools

import pytest


def values(result):
    assert result.code == 0, result.err
    return dict(line.split("=", 1) for line in result.out.splitlines() if "=" in line)


@pytest.mark.parametrize("fingers, rows", list(itertools.product([2, 4, 6, 8], [1, 2])))
def test_pattern_is_common_centroid(tcl, fingers, rows):
    result = values(tcl(f"""
        set pattern [reuprim::ccpair_pattern {fingers} {rows}]
        puts "pattern=$pattern"
        puts "centroids=[reuprim::centroids $pattern]"
        foreach row $pattern {{ reuprim::row_nets $row }}
    """))
    pattern = result["pattern"]
    assert pattern.count("A") == pattern.count("B") == fingers
    centroids = result["centroids"].replace("{", "").replace("}", "").split()
    assert centroids[1:3] == centroids[4:6]


def test_centroids_tell_unequal_sides_apart(tcl):
    result = values(tcl("""
        puts "ab=[reuprim::centroids {{A B}}]"
        puts "ba=[reuprim::centroids {{B A}}]"
        puts "rows=[reuprim::centroids {{A A} {B B}}]"
    """))
    assert result["ab"] == "A {0.0 0.0} B {1.0 0.0}"
    assert result["ba"] == "A {1.0 0.0} B {0.0 0.0}"
    assert result["rows"] == "A {0.5 0.0} B {0.5 1.0}"


def test_row_nets_share_source_and_drains(tcl):
    result = values(tcl("""
        puts "one=[reuprim::row_nets {A B B A}]"
        puts "two=[reuprim::row_nets {B A A B}]"
    """))
    assert result["one"] == "D1 S D2 S D1"
    assert result["two"] == "D2 S D1 S D2"


def test_row_nets_refuse_a_drain_across_sides(tcl):
    result = tcl("reuprim::row_nets {A B A B}")
    assert result.code != 0
    assert "would share a drain across sides" in result.err


@pytest.mark.parametrize("fingers, rows", list(itertools.product([2, 4, 6, 8], [1, 2])))
def test_split_pattern_keeps_the_centroid_and_the_sides_apart(tcl, fingers, rows):
    result = values(tcl(f"""
        set pattern [reuprim::ccpair_pattern {fingers} {rows} 1]
        puts "pattern=[join $pattern |]"
        puts "centroids=[reuprim::centroids $pattern]"
        puts "nets=[join [lmap row $pattern {{reuprim::split_row_nets $row}}] |]"
    """))
    pattern = [row.split() for row in result["pattern"].split("|")]
    nets = [row.split() for row in result["nets"].split("|")]
    letters = [letter for row in pattern for letter in row]
    assert len(pattern) == rows
    assert letters.count("A") == letters.count("B") == fingers
    centroids = centroid_table(result["centroids"])
    assert centroids["A"] == centroids["B"]

    # Every finger lies between its own side's nets, an isolation finger between the drains
    between = {"A": {"D1", "S1"}, "B": {"D2", "S2"}, "I": {"D1", "D2"}}
    for row, regions in zip(pattern, nets):
        assert len(regions) == len(row) + 1
        for finger, letter in enumerate(row):
            assert {regions[finger], regions[finger + 1]} == between[letter]


def test_split_row_nets_give_each_side_its_source(tcl):
    result = values(tcl("""
        puts "one=[reuprim::split_row_nets {A I B B I A}]"
        puts "two=[reuprim::split_row_nets {B I A A I B}]"
        puts "short=[reuprim::split_row_nets {A I B}]"
    """))
    assert result["one"] == "S1 D1 D2 S2 D2 D1 S1"
    assert result["two"] == "S2 D2 D1 S1 D1 D2 S2"
    assert result["short"] == "S1 D1 D2 S2"


@pytest.mark.parametrize("letters, message", [
    ("A B B A", "fingers of both sides"),
    ("I A I B", "has no finger beside it"),
    ("A I I B", "has no finger beside it"),
    ("A I B I A", "would put its source next to an isolation finger"),
    ("A I C", "belongs to no side"),
])
def test_split_row_nets_refuse_a_row_that_joins_the_sides(tcl, letters, message):
    result = tcl(f"reuprim::split_row_nets {{{letters}}}")
    assert result.code != 0
    assert message in result.err


@pytest.mark.parametrize("parameters, isolations", [
    ("type n w 2 l 1 nf 2 rows 1 split 1 ring 0.5", 2),
    ("type n w 1 l 2 nf 4 rows 2 split 1 ring 0.5", 4),
    ("type p w 2 l 2 nf 4 rows 1 split 1 ring 0.5", 4),
])
def test_split_pair_devices_and_ports(tcl, parameters, isolations):
    result = values(tcl(f"""
        set layout [reuprim::ccpair_layout {{{parameters}}}]
        puts "ports=[dict get $layout ports]"
        puts "labels=[lsort [lmap label [dict get $layout labels] {{lindex $label 0}}]]"
        foreach device [dict get $layout devices] {{ puts "[lindex $device 0]=[lrange $device 1 4]" }}
    """))
    settings = dict(zip(parameters.split()[::2], parameters.split()[1::2]))
    fingers, rows = int(settings["nf"]), int(settings["rows"])
    assert result["ports"] == "D1 D2 G1 G2 S1 S2 B"
    assert result["labels"] == "B D1 D2 G1 G2 S1 S2"
    devices = {name: device.split() for name, device in result.items() if name.startswith("X")}
    side_a = [device for name, device in devices.items() if name.startswith("XA")]
    side_b = [device for name, device in devices.items() if name.startswith("XB")]
    isolation = [device for name, device in devices.items() if name.startswith("XISO")]
    dummies = [device for name, device in devices.items() if name.startswith("XDUM")]
    assert side_a == [["D1", "G1", "S1", "B"]] * fingers
    assert side_b == [["D2", "G2", "S2", "B"]] * fingers
    assert isolation == [["D1", "B", "D2", "B"]] * isolations
    assert len(dummies) == 2 * rows
    assert all(device[0] == device[2] and device[1] == "B" for device in dummies)


@pytest.mark.parametrize("parameters", [
    "type n w 3 l 1 nf 4 rows 2 ring 0.5",
    "type p w 1.5 l 0.15 nf 2 rows 1 ring 0.5",
])
def test_split_0_draws_what_no_split_draws(tcl, parameters):
    result = values(tcl(f"""
        set plain [reuprim::ccpair_layout {{{parameters}}}]
        set shared [reuprim::ccpair_layout {{{parameters} split 0}}]
        foreach key {{shapes labels ports devices box}} {{
            puts "$key=[expr {{[dict get $plain $key] eq [dict get $shared $key]}}]"
        }}
    """))
    assert result == {"shapes": "1", "labels": "1", "ports": "1", "devices": "1", "box": "1"}


@pytest.mark.parametrize("sense, side", [(1, "up"), (-1, "down")])
def test_tie_finger_inside_a_row_reaches_the_ring_across_its_far_side(tcl, sense, side):
    result = values(tcl(f"""
        set row [reuprim::finger_row {{type n w 1 l 0.5 fingers {{B G1 B G2 B}} regions {{D1 D1 D1 D2 D2 D2}}
            tie B edge 0 sense {sense} gate_bottom {{G1 {3 * sense} G2 {4 * sense}}}
            sd_bottom {{D1 {-2 * sense} D2 {-3 * sense}}}}}]
        puts "sides=[lmap pad [dict get $row pads] {{lindex $pad 2}}]"
        set ring [reuprim::row_ring n 0.5 B [dict get $row shapes] [dict get $row pads]]
        set middle [lindex [dict get $row pads] 1]
        set ties {{}}
        foreach shape [dict get $ring shapes] {{
            lassign $shape layer x1 y1 x2 y2
            if {{$layer eq "li" && $x1 < [lindex $middle 0] && $x2 > [lindex $middle 0]}} {{
                lappend ties "$y1 $y2"
            }}
        }}
        puts "ties=[join $ties ,]"
        puts "box=[dict get $ring box]"
    """))
    assert result["sides"] == f"-1 {side} 1"

    # The tie runs from the pad's centre to the middle of the ring's far side
    ties = [[float(value) for value in tie.split()] for tie in result["ties"].split(",")]
    box = [float(value) for value in result["box"].split()]
    pad_y = 1 + 0.4
    if sense > 0:
        assert [pad_y, box[3] - 0.25] in ties
    else:
        assert [box[1] + 0.25, -pad_y] in ties


@pytest.mark.parametrize("split, refused", [("0", False), ("1", False), ("2", True), ("-1", True),
                                            ("yes", True), ("1x", True), ("{}", True)])
def test_split_must_be_0_or_1(tcl, split, refused):
    result = tcl(f"reuprim::ccpair_check {{type n w 2 l 1 nf 2 rows 1 split {split} ring 0.5}}")
    assert (result.code != 0) == refused, result.err
    if refused:
        assert "ccpair: parameter split must be one of 0, 1, not" in result.err


def test_split_with_odd_fingers_is_refused(tcl):
    result = tcl("reuprim::ccpair_check {type n w 2 l 1 nf 3 rows 2 split 1 ring 0.5}")
    assert result.code != 0
    assert 'ccpair: parameter nf must be an even number of fingers per side of at least 2, not "3"' in result.err


@pytest.mark.parametrize("parameters", [
    "type n w 3 l 1 nf 4 rows 2 ring 0.5",
    "type p w 1.5 l 0.15 nf 2 rows 1 ring 0.5",
])
def test_pair_devices_match_the_parameters(tcl, parameters):
    result = values(tcl(f"""
        set layout [reuprim::ccpair_layout {{{parameters}}}]
        foreach device [dict get $layout devices] {{ puts "[lindex $device 0]=[lrange $device 1 end]" }}
    """))
    settings = dict(zip(parameters.split()[::2], parameters.split()[1::2]))
    model = "sky130_fd_pr__nfet_01v8" if settings["type"] == "n" else "sky130_fd_pr__pfet_01v8"
    fingers, rows = int(settings["nf"]), int(settings["rows"])
    active = {name: device for name, device in result.items() if not name.startswith("XDUM")}
    dummies = {name: device for name, device in result.items() if name.startswith("XDUM")}
    assert len(active) == 2 * fingers
    assert len(dummies) == 2 * rows
    for name, device in active.items():
        side = name[1]
        assert device.split() == [f"D{'1' if side == 'A' else '2'}", f"G{'1' if side == 'A' else '2'}",
                                  "S", "B", model, settings["w"], settings["l"]]
    for device in dummies.values():
        drain, gate, source, body = device.split()[:4]
        assert drain == source and gate == body == "B"


def test_ring_frame_is_closed(tcl):
    result = values(tcl("""
        set shapes [reuprim::ring_shapes p 0.5 {0 0 6 4}]
        set area 0.0
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            if {$layer eq "psd"} { set area [expr {$area + ($x2 - $x1) * ($y2 - $y1)}] }
        }
        puts "area=$area"
        puts "box=[reuprim::bbox [lsearch -all -inline -index 0 $shapes psd]]"
    """))
    assert abs(float(result["area"]) - (7.0 * 5.0 - 6.0 * 4.0)) < 1e-9
    assert [float(value) for value in result["box"].split()] == [-0.5, -0.5, 6.5, 4.5]


def test_n_ring_sits_in_its_well(tcl):
    result = values(tcl("""
        set shapes [reuprim::ring_shapes n 0.5 {0 0 6 4}]
        puts "well=[lsearch -all -inline -index 0 $shapes nwell]"
        puts "taps=[llength [lsearch -all -inline -index 0 $shapes nsd]]"
    """))
    assert result["well"] == "{nwell -0.680 -0.680 6.680 4.680}"
    assert result["taps"] == "4"


def test_ring_refuses_an_unknown_tap(tcl):
    result = tcl("reuprim::ring_shapes x 0.5 {0 0 6 4}")
    assert result.code != 0
    assert 'unknown tap type "x"' in result.err


def test_instance_names(tcl):
    result = values(tcl("""
        puts "pair=[reuprim::instance_name ccpair {type n w 1.5 l 0.15 nf 4 rows 2 ring 0.5}]"
        puts "wide=[reuprim::instance_name ccpair {type p w 3 l 1 nf 2 rows 1 ring 0.8}]"
        puts "ring=[reuprim::instance_name ring {tap n width 0.5 box {0 0 6 4}}]"
        puts "none=[reuprim::instance_name ring {tap n width 0.5 box {0 0 6 4} fet 0 w 1 l 0.5}]"
        puts "fet=[reuprim::instance_name ring {tap p width 1 box {0 0 10 3} fet 1 w 0.8 l 2}]"
    """))
    assert result["pair"] == "ccpair_n_w1p5_l0p15_f4_r2"
    assert result["wide"] == "ccpair_p_w3_l1_f2_r1_g0p8"
    assert result["ring"] == "ring_n_w0p5_6x4"
    assert result["none"] == "ring_n_w0p5_6x4"
    assert result["fet"] == "ring_p_w1_10x3_fet_w0p8_l2"


def test_instance_names_of_split_pairs(tcl):
    result = values(tcl("""
        puts "split=[reuprim::instance_name ccpair {type n w 2 l 1 nf 4 rows 1 split 1 ring 0.5}]"
        puts "shared=[reuprim::instance_name ccpair {type n w 2 l 1 nf 4 rows 1 split 0 ring 0.5}]"
        puts "ring=[reuprim::instance_name ccpair {type p w 2 l 2 nf 2 rows 2 split 1 ring 1}]"
    """))
    assert result["split"] == "ccpair_n_w2_l1_f4_r1_split"
    assert result["shared"] == "ccpair_n_w2_l1_f4_r1"
    assert result["ring"] == "ccpair_p_w2_l2_f2_r2_split_g1"


def test_spice_lengths_convert_to_um(tcl):
    result = values(tcl("""
        puts "pair=[reuprim::ccpair_convert {w 3u l 500n nf 4}]"
    """))
    assert result["pair"] == "w 3 l 0.5 nf 4"


@pytest.mark.parametrize("ratio, counts", [
    ("1 1", (2, 2)), ("1 2", (1, 2)), ("1 4", (1, 4)), ("2 3", (2, 3)), ("3 5", (6, 10)),
])
def test_mirror_units_read_the_same_from_both_ends(tcl, ratio, counts):
    result = values(tcl(f'puts "pattern=[reuprim::mirror_pattern {{{ratio}}}]"'))
    pattern = result["pattern"].split()
    assert pattern == pattern[::-1]
    assert (pattern.count("I"), pattern.count("O")) == counts


@pytest.mark.parametrize("cascode, per_unit", [(0, 1), (1, 2)])
def test_mirror_devices(tcl, cascode, per_unit):
    result = values(tcl(f"""
        set layout [reuprim::mirror_layout {{type n w 1 l 8 ratio {{1 2}} cascode {cascode} ring 0.5}}]
        foreach device [dict get $layout devices] {{ puts "[lindex $device 0]=[lrange $device 1 4]" }}
    """))
    active = {name: device for name, device in result.items() if not name.startswith("XDUM")}
    assert len(active) == 2 * 3 * per_unit
    drains = sorted(device.split()[0] for device in active.values())
    if cascode:
        assert drains.count("D1") == 2 and drains.count("D2") == 4
        assert all(device.split()[1] in ("G", "GC") for device in active.values())
    else:
        assert drains == ["D1"] * 2 + ["D2"] * 4
    for name, device in result.items():
        if name.startswith("XDUM"):
            assert device.split() == ["S", "B", "S", "B"]


def test_resistor_pmos_share_both_terminals(tcl):
    result = values(tcl("""
        set layout [reuprim::actres_layout {w 1 l 8 nf 2 ring 0.5}]
        foreach device [dict get $layout devices] { puts "[lindex $device 0]=[lrange $device 1 4]" }
    """))
    active = [device.split() for name, device in result.items() if not name.startswith("XDUM")]
    assert sorted(device[1] for device in active) == ["G1", "G1", "G2", "G2"]
    assert all(sorted((device[0], device[2])) == ["A", "B"] and device[3] == "W" for device in active)


def test_instance_names_of_mirror_and_resistor(tcl):
    result = values(tcl("""
        puts "mirror=[reuprim::instance_name mirror {type p w 2 l 2 ratio {2 3} cascode 1 ring 0.5}]"
        puts "resistor=[reuprim::instance_name actres {w 1 l 8 nf 1 ring 0.5}]"
    """))
    assert result["mirror"] == "mirror_p_w2_l2_r2x3_c"
    assert result["resistor"] == "actres_w1_l8_f1"


@pytest.mark.parametrize("ratio, counts", [("2 1", (2, 1)), ("1 1", (2, 2)), ("1 3", (2, 6)), ("4 2", (4, 2)), ("3 4", (3, 4))])
def test_mim_units_are_point_symmetric(tcl, ratio, counts):
    result = values(tcl(f'puts "grid=[join [reuprim::mimarray_pattern {{{ratio}}}] |]"'))
    grid = [row.split() for row in result["grid"].split("|")]
    flat = [cell for row in grid for cell in row]
    assert (flat.count("C1"), flat.count("C2")) == counts
    assert all(grid[r][c] == grid[-1 - r][-1 - c] for r in range(len(grid)) for c in range(len(grid[0])))


def test_transmission_gate_devices(tcl):
    result = values(tcl("""
        set layout [reuprim::tgate_layout {wn 1 wp 2 l 0.15 nfn 2 nfp 3 ring 0.5}]
        foreach device [dict get $layout devices] { puts "[lindex $device 0]=[lrange $device 1 5]" }
    """))
    active = {name: device.split() for name, device in result.items() if not name.startswith("XDUM")}
    assert sorted(name[:2] for name in active) == ["XN"] * 2 + ["XP"] * 3
    for name, device in active.items():
        gate, body, model = ("EN", "VSS", "sky130_fd_pr__nfet_01v8") if name.startswith("XN") else \
            ("ENB", "VDD", "sky130_fd_pr__pfet_01v8")
        assert sorted((device[0], device[2])) == ["A", "B"] and device[1] == gate
        assert device[3:] == [body, model]


def test_isolated_gate_has_its_body_as_a_port(tcl):
    result = values(tcl("""
        set layout [reuprim::tgate_layout {wn 0.42 wp 0.84 l 4 nfn 1 nfp 1 ring 0.5 iso 1}]
        puts "ports=[dict get $layout ports]"
        puts "layers=[lsort -unique [lmap shape [dict get $layout shapes] {lindex $shape 0}]]"
        foreach device [dict get $layout devices] { puts "[lindex $device 0]=[lrange $device 1 4]" }
        puts "name=[reuprim::instance_name tgate {wn 0.42 wp 0.84 l 4 nfn 1 nfp 1 ring 0.5 iso 1}]"
    """))
    assert result["ports"] == "A B EN ENB BN DNW VDD"
    assert "dnwell" in result["layers"].split()
    assert result["XN1"].split()[3] == "BN"
    assert result["name"] == "tgate_n0p42_p0p84_l4_f1x1_iso"


@pytest.mark.parametrize("width, length, room", [
    ("0.42", "0.15", "1.940 2.525"), ("1", "0.5", "2.250 3.105"), ("3", "0.5", "2.250 5.105"),
])
def test_ring_transistor_room(tcl, width, length, room):
    result = values(tcl(f'puts "room=[reuprim::ring_fet_room {width} {length}]"'))
    assert result["room"] == room


@pytest.mark.parametrize("tap, box", [("p", "0 0 6 4"), ("n", "1 2 4 10"), ("p", "0 0 1.94 2.525")])
def test_ring_transistor_keeps_its_clearance(tcl, tap, box):
    result = values(tcl(f"""
        set layout [reuprim::ring_layout {{tap {tap} width 0.5 box {{{box}}} fet 1 w 0.42 l 0.15}}]
        set inside [lsearch -all -inline -not -regexp [dict get $layout shapes] {{^(psd|psc|nsd|nsc|nwell) }}]
        set ring [reuprim::ring_shapes {tap} 0.5 {{{box}}}]
        set inside [lmap shape $inside {{if {{$shape in $ring}} continue; set shape}}]
        puts "fet=[reuprim::bbox $inside]"
        puts "ports=[dict get $layout ports]"
        puts "labels=[lmap label [dict get $layout labels] {{lindex $label 0}}]"
    """))
    x1, y1, x2, y2 = (float(value) for value in box.split())
    left, bottom, right, top = (float(value) for value in result["fet"].split())
    assert left - x1 >= 0.5 - 1e-9 and x2 - right >= 0.5 - 1e-9
    assert bottom - y1 >= 0.5 - 1e-9 and y2 - top >= 0.5 - 1e-9
    assert abs((left - x1) - (x2 - right)) <= 0.005 + 1e-9
    assert result["ports"] == "D G S B"
    assert sorted(result["labels"].split()) == ["B", "D", "G", "S"]


def centroid_table(text):
    """Centroids as {letter: (x, y)} from reuprim::centroids."""
    words = text.replace("{", " ").replace("}", " ").split()
    return {words[i]: (float(words[i + 1]), float(words[i + 2])) for i in range(0, len(words), 3)}


@pytest.mark.parametrize("ratio, cascode, rows", [
    ("1 1", 0, 2), ("1 1", 0, 4), ("1 1", 1, 4), ("1 2", 0, 3), ("1 4", 0, 5),
    ("2 4", 0, 2), ("2 4", 1, 3), ("2 2", 1, 2), ("3 2", 1, 5), ("3 5", 0, 4),
])
def test_folded_mirror_keeps_both_centroids(tcl, ratio, cascode, rows):
    result = values(tcl(f"""
        set parameters {{type n w 1 l 1 ratio {{{ratio}}} cascode {cascode} rows {rows} ring 0.5}}
        reuprim::mirror_check $parameters
        set grid [reuprim::mirror_grid $parameters]
        puts "rows=[llength $grid]"
        puts "lengths=[lsort -unique [lmap row $grid {{llength $row}}]]"
        puts "centroids=[reuprim::centroids $grid]"
    """))
    assert int(result["rows"]) == rows
    assert len(result["lengths"].split()) == 1
    centroids = centroid_table(result["centroids"])
    assert centroids["I"] == centroids["O"]
    assert centroids["I"][1] == (rows - 1) / 2
    if cascode:
        assert centroids["IC"] == centroids["OC"] == centroids["I"]


@pytest.mark.parametrize("fingers, rows", [(2, 2), (2, 4), (4, 2), (4, 4), (4, 8), (6, 3), (6, 4), (8, 2)])
def test_folded_resistor_keeps_both_centroids(tcl, fingers, rows):
    result = values(tcl(f"""
        set parameters {{w 1 l 8 nf {fingers} rows {rows} ring 0.5}}
        reuprim::actres_check $parameters
        set grid [reuprim::actres_grid $parameters]
        puts "rows=[llength $grid]"
        puts "centroids=[reuprim::centroids $grid]"
    """))
    assert int(result["rows"]) == rows
    centroids = centroid_table(result["centroids"])
    assert centroids["G1"] == centroids["G2"]
    assert centroids["G1"][1] == (rows - 1) / 2


@pytest.mark.parametrize("generator, parameters, message", [
    ("actres", "w 1 l 8 nf 1 rows 2 ring 0.5",
     'actres: parameter rows = 2 cannot keep the common centroid: the order "G1 G2" does not read the same'),
    ("actres", "w 1 l 8 nf 3 rows 3 ring 0.5", "actres: parameter rows = 3 cannot keep the common centroid"),
    ("actres", "w 1 l 8 nf 4 rows 3 ring 0.5", "actres: parameter rows = 3 does not divide the 8 units"),
    ("mirror", "type n w 1 l 8 ratio {1 2} cascode 0 rows 2 ring 0.5",
     'mirror: parameter rows = 2 does not divide the 3 units of the order "O I O"'),
    ("mirror", "type n w 1 l 8 ratio {1 1} cascode 1 rows 8 ring 0.5", "mirror: parameter rows = 8 does not divide"),
    ("mirror", "type n w 1 l 8 ratio {1 1} cascode 0 rows 0 ring 0.5", "mirror: parameter rows must be a whole number"),
    ("mirror", "type n w 1 l 8 ratio {1 1} cascode 0 rows two ring 0.5", "mirror: parameter rows must be a whole number"),
])
def test_rows_that_lose_the_centroid_are_refused(tcl, generator, parameters, message):
    result = tcl(f"reuprim::{generator}_check {{{parameters}}}")
    assert result.code != 0
    assert message in result.err


def test_an_order_that_reads_differently_from_each_end_does_not_fold(tcl):
    result = values(tcl("""
        puts "one=[reuprim::fold_rows {A B} 1]"
        puts "two=[reuprim::fold_rows {A B B A} 2]"
        catch {reuprim::fold_rows {A B A B} 2} message
        puts "refused=$message"
    """))
    assert result["one"] == "{A B}"
    assert result["two"] == "{A B} {B A}"
    assert "does not read the same from either end" in result["refused"]


@pytest.mark.parametrize("generator, parameters", [
    ("mirror", "type n w 1 l 8 ratio {1 2} cascode 1 ring 0.5"),
    ("actres", "w 1 l 8 nf 2 ring 0.5"),
])
def test_one_row_draws_what_no_rows_draws(tcl, generator, parameters):
    result = values(tcl(f"""
        set plain [reuprim::{generator}_layout {{{parameters}}}]
        set one [reuprim::{generator}_layout {{{parameters} rows 1}}]
        foreach key {{shapes labels devices box}} {{
            puts "$key=[expr {{[dict get $plain $key] eq [dict get $one $key]}}]"
        }}
    """))
    assert result == {"shapes": "1", "labels": "1", "devices": "1", "box": "1"}


@pytest.mark.parametrize("generator, parameters, rows, ports", [
    ("mirror", "type n w 1 l 8 ratio {1 1} cascode 1 ring 0.5", 4, "D1 D2 G GC S B"),
    ("mirror", "type p w 1 l 4 ratio {1 4} cascode 0 ring 0.5", 5, "D1 D2 G S B"),
    ("actres", "w 2 l 8 nf 2 ring 0.5", 4, "A B G1 G2 W"),
])
def test_folded_rows_have_the_same_devices_and_a_label_for_each_port(tcl, generator, parameters, rows, ports):
    result = values(tcl(f"""
        set plain [reuprim::{generator}_layout {{{parameters}}}]
        set folded [reuprim::{generator}_layout {{{parameters} rows {rows}}}]
        foreach {{name layout}} [list plain $plain folded $folded] {{
            set active [lsort [lsearch -all -inline -not -glob [dict get $layout devices] XDUM*]]
            puts "$name.active=[llength $active] [join [lmap device $active {{join $device ,}}] |]"
            puts "$name.dummies=[lsort -unique [lmap device [lsearch -all -inline -glob [dict get $layout devices] XDUM*] {{lrange $device 1 4}}]]"
            puts "$name.count=[llength [lsearch -all -glob [dict get $layout devices] XDUM*]]"
            puts "$name.labels=[lmap label [dict get $layout labels] {{lindex $label 0}}]"
            puts "$name.edges=[llength [dict get $layout edges]]"
        }}
    """))
    if generator == "mirror":
        # The unit order and the device names do not depend on the rows
        assert result["folded.active"] == result["plain.active"]
        assert result["folded.dummies"] == "{S B S B}"
    else:
        assert result["folded.active"].split()[0] == result["plain.active"].split()[0]
    assert int(result["folded.count"]) == 2 * rows
    assert int(result["folded.edges"]) == rows
    assert sorted(result["folded.labels"].split()) == sorted(ports.split())


def test_instance_names_of_folded_rows(tcl):
    result = values(tcl("""
        puts "mirror=[reuprim::instance_name mirror {type n w 1 l 8 ratio {1 1} cascode 1 rows 4 ring 0.5}]"
        puts "ring=[reuprim::instance_name mirror {type p w 1 l 4 ratio {1 4} cascode 0 rows 5 ring 1}]"
        puts "one=[reuprim::instance_name mirror {type n w 1 l 8 ratio {1 1} cascode 1 rows 1 ring 0.5}]"
        puts "resistor=[reuprim::instance_name actres {w 1 l 16 nf 4 rows 4 ring 0.5}]"
    """))
    assert result["mirror"] == "mirror_n_w1_l8_r1x1_c_rows4"
    assert result["ring"] == "mirror_p_w1_l4_r1x4_rows5_g1"
    assert result["one"] == "mirror_n_w1_l8_r1x1_c"
    assert result["resistor"] == "actres_w1_l16_f4_rows4"


@pytest.mark.parametrize("side, refused", [("28.98", False), ("29.02", True)])
def test_diffusion_just_past_the_latch_up_reach_is_refused(tcl, side, refused):
    # A square of diffusion alone lies half its side plus the clearance from the ring
    result = tcl(f"puts [dict get [reuprim::row_ring n 0.5 B {{{{ndiff 0 0 {side} {side}}}}} {{}}] box]")
    assert (result.code != 0) == refused, result.out + result.err
    if refused:
        assert "diffusion lies 15.01 um from the tap ring" in result.err


@pytest.mark.parametrize("shapes", [
    "{pdiff -5 -5 1 1} {pdiff 0 10 2 30} {poly 5 5 30 30}",
    "{poly 5 5 30 30} {pdiff 0 10 2 30} {pdiff -5 -5 1 1}",
], ids=["far_last", "far_first"])
def test_tap_distance_takes_the_farthest_diffusion(tcl, shapes):
    result = values(tcl(f'puts "reach=[reuprim::tap_distance {{{shapes}}} {{-10 -10 40 40}}]"'))
    assert float(result["reach"]) == pytest.approx(12.0)


def test_fold_beyond_the_latch_up_reach_is_refused(tcl):
    result = tcl("reuprim::actres_check {w 1 l 16 nf 4 rows 8 ring 0.5}")
    assert result.code != 0
    assert "actres: parameter rows = 8: diffusion lies 15.54 um from the tap ring" in result.err
    assert tcl("reuprim::actres_check {w 1 l 16 nf 4 rows 4 ring 0.5}").code == 0
