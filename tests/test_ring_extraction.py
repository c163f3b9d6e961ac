"""Stand-in for lvs on a ring alone, which signoff refuses for want of a device."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def sweep_rings():
    script = f"source {ROOT / 'primitives' / 'sweep.tcl'}\n" \
             "foreach {name generator parameters} $instances {\n" \
             "    if {$generator eq \"ring\"} { puts [list $name $generator $parameters] }\n" \
             "}\n"
    completed = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True)
    return completed.stdout.splitlines()


RINGS = sweep_rings()


def test_sweep_has_rings():
    assert len(RINGS) >= 2


@pytest.mark.parametrize("entry", RINGS, ids=[entry.split()[0] for entry in RINGS])
def test_ring_extracts_to_one_net_and_no_device(build, magic, tmp_path, entry):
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
    nets = re.findall(r'^(?:node|substrate) "([^"]+)"', ext, re.MULTILINE)
    ports = re.findall(r'^port "([^"]+)"', ext, re.MULTILINE)
    devices = re.findall(r"^device ", ext, re.MULTILINE)
    print(f"{name}: nets {nets}, ports {ports}, devices {len(devices)}")
    assert ports == ["B"]
    assert "B" in nets
    assert [net for net in nets if net not in ("B", "VSUBS")] == []
    assert devices == []

    reference = (folder / "spice" / f"{name}.spice").read_text()
    netlist = (tmp_path / "extracted.spice").read_text()
    assert f".subckt {name} B\n" in reference
    assert f".subckt {name} B\n" in netlist
    assert not re.search(r"^[XMRC]", netlist, re.MULTILINE), extracted.out
