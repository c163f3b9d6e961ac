"""Batch build of the primitive instances, good and bad sweeps."""

import pathlib

import pytest

CASES = pathlib.Path(__file__).resolve().parent / "cases"
GOOD = "ccpair_n_w1p5_l0p5_f2_r2"

BAD = [
    ("sweep_narrow.tcl", "ccpair_n_w0p3_l0p5_f2_r2", "parameter w = 0.3 um is below the minimum of 0.42 um"),
    ("sweep_short.tcl", "ccpair_n_w1p5_l0p1_f2_r2", "parameter l = 0.1 um is below the minimum of 0.15 um"),
    ("sweep_odd_fingers.tcl", "ccpair_n_w1p5_l0p5_f3_r2", "parameter nf must be an even number"),
    ("sweep_unknown_type.tcl", "ccpair_x_w1p5_l0p5_f2_r2", "parameter type must be one of n, p"),
    ("sweep_missing_length.tcl", "ccpair_n_w1p5_l0p5_f2_r2b", "missing parameter l"),
    ("sweep_three_rows.tcl", "ccpair_n_w1p5_l0p5_f2_r3", "parameter rows must be one of 1, 2"),
    ("sweep_off_grid.tcl", "ccpair_n_w1p505_l0p5_f2_r2", "parameter w = 1.505 um is not a multiple of 0.01 um"),
    ("sweep_ring_narrow.tcl", "ring_p_w0p3_6x4", "parameter width = 0.3 um is below the minimum of 0.41 um"),
    ("sweep_ring_unknown_tap.tcl", "ring_x_w0p5_6x4", "parameter tap must be one of p, n"),
    ("sweep_ring_bad_box.tcl", "ring_p_w0p5_6x4", "parameter box must be four numbers"),
    ("sweep_ring_fet_narrow.tcl", "ring_p_w0p5_6x4_fet_w0p41_l0p5", "parameter w = 0.41 um is below the minimum of 0.42 um"),
    ("sweep_ring_fet_short.tcl", "ring_n_w0p5_6x4_fet_w1_l0p14", "parameter l = 0.14 um is below the minimum of 0.15 um"),
    ("sweep_ring_fet_width_off_step.tcl", "ring_p_w0p5_6x4_fet_w1p005_l0p5",
     "parameter w = 1.005 um is not a multiple of 0.01 um"),
    ("sweep_ring_fet_length_off_step.tcl", "ring_n_w0p5_6x4_fet_w1_l0p155",
     "parameter l = 0.155 um is not a multiple of 0.01 um"),
    ("sweep_ring_fet_low_box.tcl", "ring_n_w0p5_1p94x2p52_fet_w0p42_l0p15",
     'parameter box "0 0 1.94 2.52" is too small for the transistor of w = 0.42 um and l = 0.15 um, '
     "which needs 1.94 x 2.525 um inside the ring"),
    ("sweep_ring_fet_thin_box.tcl", "ring_p_w0p5_1p935x2p525_fet_w0p42_l0p15",
     'parameter box "0 0 1.935 2.525" is too small for the transistor'),
    ("sweep_ring_fet_cell.tcl", "ring_p_core_fet_w1_l0p5", "parameter fet must be 0 when parameter cell names a cell"),
    ("sweep_ring_fet_garbled.tcl", "ring_p_w0p5_6x4_fet_w1_l0p5", "parameter fet must be one of 0, 1"),
    ("sweep_ring_fet_missing_width.tcl", "ring_p_w0p5_6x4_fet_l0p5", "missing parameter w"),
    ("sweep_split_two.tcl", "ccpair_n_w2_l1_f2_r1_split", 'parameter split must be one of 0, 1, not "2"'),
    ("sweep_split_garbled.tcl", "ccpair_n_w2_l1_f2_r1_split", 'parameter split must be one of 0, 1, not "1x"'),
    ("sweep_split_odd_fingers.tcl", "ccpair_n_w2_l1_f3_r1_split", "parameter nf must be an even number"),
    ("sweep_wrong_name.tcl", "ccpair_n_w2_l0p5_f2_r2", 'the parameters make the name "ccpair_n_w1p5_l0p5_f2_r1"'),
    ("sweep_unknown_generator.tcl", "opamp_n_w1_l1", 'no generator "opamp"'),
    ("sweep_mirror_bad_ratio.tcl", "mirror_n_w1_l8_r1x1", "parameter ratio must be two positive integers"),
    ("sweep_mirror_zero_ratio.tcl", "mirror_n_w1_l8_r0x1", "parameter ratio must be two positive integers"),
    ("sweep_mirror_narrow.tcl", "mirror_n_w0p3_l8_r1x1", "parameter w = 0.3 um is below the minimum of 0.42 um"),
    ("sweep_mirror_unknown_type.tcl", "mirror_x_w1_l8_r1x1", "parameter type must be one of n, p"),
    ("sweep_actres_short.tcl", "actres_w1_l0p1_f1", "parameter l = 0.1 um is below the minimum of 0.15 um"),
    ("sweep_actres_latch_up.tcl", "actres_w1_l16_f4_rows8", "parameter rows = 8: diffusion lies 15.54 um from the tap ring"),
    ("sweep_actres_no_fingers.tcl", "actres_w1_l8_f0", "parameter nf must be a number of fingers from 1 to 16"),
    ("sweep_mirror_bad_rows.tcl", "mirror_n_w1_l8_r1x2_rows2", "parameter rows = 2 does not divide the 3 units"),
    ("sweep_actres_bad_rows.tcl", "actres_w1_l8_f1_rows2", "parameter rows = 2 cannot keep the common centroid"),
    ("sweep_tgate_narrow.tcl", "tgate_n0p3_p2_l0p15_f1x1", "parameter wn = 0.3 um is below the minimum of 0.42 um"),
    ("sweep_tgate_no_fingers.tcl", "tgate_n1_p2_l0p15_f1x0", "parameter nfp must be a number of fingers from 1 to 32"),
    ("sweep_mim_small.tcl", "mimarray_u1_r2x1", "parameter unit = 1 um is below the minimum of 2.0 um"),
    ("sweep_mim_three.tcl", "mimarray_u5_r2x1", "parameter ratio must be two positive integers, one for each capacitor"),
    ("sweep_mim_garbled.tcl", "mimarray_u5_r2x1", "parameter ratio must be two positive integers up to 32"),
]


def written(folder, name):
    return [path for path in (folder / kind / f"{name}.{kind}" for kind in ("mag", "gds", "spice"))
            if path.exists()]


def test_good_sweep_writes_every_view(build):
    result, folder = build(CASES / "sweep_good.tcl")
    print(result.out)
    assert result.code == 0, result.err
    for name in (GOOD, "ring_n_w0p5_6x4"):
        assert len(written(folder, name)) == 3


@pytest.mark.parametrize("case, name, message", BAD, ids=[case[0] for case in BAD])
def test_bad_parameter_stops_before_drawing(build, case, name, message):
    result, folder = build(CASES / case)
    print(result.err)
    assert result.code == 1
    assert f"build: {name}: " in result.err
    assert message in result.err
    assert written(folder, name) == []
    assert len(written(folder, GOOD)) == 3


@pytest.mark.parametrize("case, message", [
    ("sweep_garbled.tcl", "must list name, generator and parameters"),
    ("sweep_no_list.tcl", "cannot read the sweep"),
    ("no_such_sweep.tcl", "cannot read the sweep"),
])
def test_unreadable_sweep_fails(build, case, message):
    result, folder = build(CASES / case)
    assert result.code == 1
    assert message in result.err
    assert not folder.exists() or list(folder.rglob("*.mag")) == []


def test_reference_netlist_of_the_pair(build):
    result, folder = build(CASES / "sweep_good.tcl")
    assert result.code == 0, result.err
    lines = (folder / "spice" / f"{GOOD}.spice").read_text().splitlines()
    assert lines[1] == f".subckt {GOOD} D1 D2 G1 G2 S B"
    devices = [line.split() for line in lines if line.startswith("X")]
    active = [device for device in devices if not device[0].startswith("XDUM")]
    dummies = [device for device in devices if device[0].startswith("XDUM")]
    assert sorted(device[1:5] for device in active) == sorted(
        [["D1", "G1", "S", "B"]] * 2 + [["D2", "G2", "S", "B"]] * 2)
    assert sorted(device[1:5] for device in dummies) == sorted(
        [["D1", "B", "D1", "B"], ["D1", "B", "D1", "B"], ["D2", "B", "D2", "B"], ["D2", "B", "D2", "B"]])
    assert all(device[5:] == ["sky130_fd_pr__nfet_01v8", "w=1.5", "l=0.5"] for device in devices)


@pytest.mark.parametrize("name, model, fingers, rows, isolations", [
    ("ccpair_n_w2_l1_f2_r1_split", "nfet", 2, 1, 2),
    ("ccpair_p_w1_l2_f4_r2_split", "pfet", 4, 2, 4),
])
def test_reference_netlist_of_a_split_pair(build, name, model, fingers, rows, isolations):
    result, folder = build(CASES / "sweep_split.tcl")
    print(result.out)
    assert result.code == 0, result.err
    assert len(written(folder, name)) == 3
    lines = (folder / "spice" / f"{name}.spice").read_text().splitlines()
    print("\n".join(lines))
    assert lines[1] == f".subckt {name} D1 D2 G1 G2 S1 S2 B"
    devices = [line.split() for line in lines if line.startswith("X")]
    kinds = {prefix: [device[1:5] for device in devices if device[0].startswith(prefix)]
             for prefix in ("XA", "XB", "XISO", "XDUM")}
    assert kinds["XA"] == [["D1", "G1", "S1", "B"]] * fingers
    assert kinds["XB"] == [["D2", "G2", "S2", "B"]] * fingers
    assert kinds["XISO"] == [["D1", "B", "D2", "B"]] * isolations
    assert len(kinds["XDUM"]) == 2 * rows
    assert all(drain == source and drain in ("S1", "S2") and gate == body == "B"
               for drain, gate, source, body in kinds["XDUM"])
    assert len(devices) == sum(len(group) for group in kinds.values())
    size = ["w=2", "l=1"] if rows == 1 else ["w=1", "l=2"]
    assert all(device[5:] == [f"sky130_fd_pr__{model}_01v8"] + size for device in devices)


def test_ring_netlist_has_only_its_port(build):
    result, folder = build(CASES / "sweep_good.tcl")
    assert result.code == 0, result.err
    text = (folder / "spice" / "ring_n_w0p5_6x4.spice").read_text()
    assert ".subckt ring_n_w0p5_6x4 B" in text
    assert "\nX" not in text


def test_reference_netlist_of_a_ring_around_a_transistor(build):
    result, folder = build(CASES / "sweep_ring_fet.tcl")
    assert result.code == 0, result.err
    for name, model, size in [("ring_p_w0p5_6x4_fet_w1_l0p5", "nfet", ["w=1", "l=0.5"]),
                              ("ring_n_w0p5_1p94x2p525_fet_w0p42_l0p15", "pfet", ["w=0.42", "l=0.15"])]:
        lines = (folder / "spice" / f"{name}.spice").read_text().splitlines()
        print("\n".join(lines))
        assert lines[1] == f".subckt {name} D G S B"
        devices = [line.split() for line in lines if line.startswith("X")]
        assert devices == [["X1", "D", "G", "S", "B", f"sky130_fd_pr__{model}_01v8"] + size]


def test_cell_keeps_its_gencell_properties(build, magic):
    result, folder = build(CASES / "sweep_good.tcl")
    assert result.code == 0, result.err
    probe = magic(f"""
        cd {folder / 'mag'}
        load {GOOD}
        puts "library=[cellname list property {GOOD} library]"
        puts "gencell=[cellname list property {GOOD} gencell]"
        puts "parameters=[cellname list property {GOOD} parameters]"
    """)
    assert "library=reuprim" in probe.out
    assert "gencell=ccpair" in probe.out
    assert "parameters=type n w 1.5 l 0.5 nf 2 rows 2 ring 0.5" in probe.out


def test_gencell_makes_a_cell_and_its_netlist(magic, tmp_path):
    result = magic(f"""
        set reuprim::netlist_dir {tmp_path}
        set name [magic::gencell_makecell reuprim::ccpair type p w 1.5 l 0.5 nf 2 rows 1 ring 0.5]
        puts "made=$name"
        puts "parameters=[cellname list property $name parameters]"
    """)
    made = [line.split("=", 1)[1] for line in result.out.splitlines() if line.startswith("made=")]
    assert made, result.out + result.err
    assert (tmp_path / f"{made[0]}.spice").exists()
    assert "parameters=type p w 1.5 l 0.5 nf 2 rows 1 ring 0.5" in result.out


def test_gencell_check_names_the_bad_parameter(magic):
    result = magic("""
        if {[catch {reuprim::ccpair_check {type n w 0.2 l 1 nf 4 rows 2 ring 0.5}} message]} {
            puts "error=$message"
        }
    """)
    assert "error=ccpair: parameter w = 0.2 um is below the minimum of 0.42 um" in result.out


def test_ring_encloses_a_named_cell(magic, tmp_path):
    result = magic(f"""
        set reuprim::netlist_dir {tmp_path}
        cellname create core
        load core
        box values 1um 1um 3um 2um
        paint m1
        cellname create guard
        load guard
        reuprim::ring_check {{tap n width 0.5 cell core clearance 0.5}}
        reuprim::ring_draw {{tap n width 0.5 cell core clearance 0.5}}
        units microns
        select top cell
        puts "guard=[box values]"
        if {{[catch {{reuprim::ring_draw {{tap n width 0.5 cell nothing clearance 0.5}}}} message]}} {{
            puts "error=$message"
        }}
    """)
    guard = [line.split("=", 1)[1].split() for line in result.out.splitlines() if line.startswith("guard=")]
    assert guard, result.out + result.err
    assert [float(value) for value in guard[0]] == [-0.18, -0.18, 4.18, 3.18]
    assert 'error=ring: parameter cell names "nothing", which is not loaded' in result.out


def test_gencell_makes_a_ring_around_a_transistor(magic, tmp_path):
    result = magic(f"""
        set reuprim::netlist_dir {tmp_path}
        set name [magic::gencell_makecell reuprim::ring tap n width 0.5 box {{0 0 4 4}} fet 1 w 1 l 0.5]
        puts "made=$name"
    """)
    made = [line.split("=", 1)[1] for line in result.out.splitlines() if line.startswith("made=")]
    assert made, result.out + result.err
    text = (tmp_path / f"{made[0]}.spice").read_text()
    print(text)
    assert f".subckt {made[0]} D G S B\n" in text
    assert "X1 D G S B sky130_fd_pr__pfet_01v8 w=1 l=0.5\n" in text
