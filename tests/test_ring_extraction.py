"""Magic's extraction of rings: alone, and around their transistor."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def sweep_rings(sweep):
    script = f"source {sweep}\n" \
             "foreach {name generator parameters} $instances {\n" \
             "    if {$generator eq \"ring\"} { puts [list $name $generator $parameters] }\n" \
             "}\n"
    completed = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True)
    return completed.stdout.splitlines()


LONE = sweep_rings(CASES / "sweep_lone_rings.tcl")
AROUND = sweep_rings(CASES / "sweep_ring_fet.tcl")


def extract(build, magic, tmp_path, entry):
    """Build one ring, extract it, and return its name, .ext text, netlist and reference."""
    name = entry.split()[0]
    sweep = tmp_path / "sweep.tcl"
    sweep.write_text(f"set instances {{\n    {entry}\n}}\n")
    result, folder = build(sweep)
    assert result.code == 0, result.err
    extracted = magic(f"""
        cd {folder / 'mag'}
        load {name}
        cd {tmp_path}
        extract all
        ext2spice lvs
        ext2spice -o {tmp_path / 'extracted.spice'}
    """)
    ext = (tmp_path / f"{name}.ext").read_text()
    netlist = (tmp_path / "extracted.spice").read_text()
    reference = (folder / "spice" / f"{name}.spice").read_text()
    print(extracted.out[-2000:])
    return name, ext, netlist, reference


def test_lone_rings_cover_both_taps():
    taps = {entry.split()[0].split("_")[1] for entry in LONE}
    assert taps == {"p", "n"}
    assert not any("fet 1" in entry for entry in LONE)


def test_rings_around_a_transistor_cover_both_taps():
    taps = {entry.split()[0].split("_")[1] for entry in AROUND}
    assert taps == {"p", "n"}


@pytest.mark.parametrize("entry", LONE, ids=[entry.split()[0] for entry in LONE])
def test_ring_extracts_to_one_net_and_no_device(build, magic, tmp_path, entry):
    name, ext, netlist, reference = extract(build, magic, tmp_path, entry)
    nets = re.findall(r'^(?:node|substrate) "([^"]+)"', ext, re.MULTILINE)
    ports = re.findall(r'^port "([^"]+)"', ext, re.MULTILINE)
    devices = re.findall(r"^device ", ext, re.MULTILINE)
    print(f"{name}: nets {nets}, ports {ports}, devices {len(devices)}")
    assert ports == ["B"]
    assert "B" in nets
    assert [net for net in nets if net not in ("B", "VSUBS")] == []
    assert devices == []
    assert f".subckt {name} B\n" in reference
    assert f".subckt {name} B\n" in netlist
    assert not re.search(r"^[XMRC]", netlist, re.MULTILINE)


@pytest.mark.parametrize("entry", AROUND, ids=[entry.split()[0] for entry in AROUND])
def test_transistor_body_is_the_ring(build, magic, tmp_path, entry):
    name, ext, netlist, reference = extract(build, magic, tmp_path, entry)
    model = "sky130_fd_pr__nfet_01v8" if name.startswith("ring_p_") else "sky130_fd_pr__pfet_01v8"
    ports = re.findall(r'^port "([^"]+)"', ext, re.MULTILINE)
    devices = re.findall(r"^device msubckt (\S+) .*? \"([^\"]+)\" \"([^\"]+)\" \d+ \d+ \"([^\"]+)\" \d+ \S+ \"([^\"]+)\"",
                         ext, re.MULTILINE)
    print(f"{name}: ports {ports}, devices {devices}")
    assert sorted(ports) == ["B", "D", "G", "S"]
    assert len(re.findall(r"^device ", ext, re.MULTILINE)) == 1
    assert len(devices) == 1
    found, body, gate, first, second = devices[0]
    assert found == model
    assert body == "B"
    assert gate == "G"
    assert sorted([first, second]) == ["D", "S"]

    # Same device in the extracted netlist as in the reference, body on B
    extracted = [line.split() for line in netlist.splitlines() if line.startswith("X")]
    assert len(extracted) == 1
    assert extracted[0][4:6] == ["B", model]
    assert sorted(extracted[0][1:4:2]) == ["D", "S"] and extracted[0][2] == "G"
    drawn = re.search(rf"^X1 D G S B {model} w=(\S+) l=(\S+)$", reference, re.MULTILINE)
    assert drawn
    sizes = dict(field.split("=", 1) for field in extracted[0][6:])
    assert float(sizes["w"]) == pytest.approx(float(drawn.group(1)))
    assert float(sizes["l"]) == pytest.approx(float(drawn.group(2)))
