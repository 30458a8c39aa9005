"""Command line and input checks"""

import re

import pytest

from scavolt import cells, cli, evaluate, netlist
from scavolt.errors import InputError
from scavolt.kits import kit

from conftest import ROOT


def test_unknown_kit_is_refused(capsys):
    print("checking that --pdk nokit is refused before any run")
    assert cli.main(["netlist", "p10t", "--pdk", "nokit"]) == 2
    assert "nokit: unknown kit" in capsys.readouterr().err
    assert cli.main(["signoff", "p10t", "--pdk", "nokit"]) == 2
    with pytest.raises(InputError, match="unknown kit"):
        kit("nokit")


def test_unknown_cell_is_refused(capsys):
    print("checking that an unknown cell is refused")
    assert cli.main(["netlist", "nocell", "--pdk", "sky130A"]) == 2
    assert "no cells/nocell.toml" in capsys.readouterr().err


def test_commands_not_built_yet_say_so(capsys):
    print("checking that a command of a later issue exits with its pending row")
    assert cli.main(["views", "p10t", "--pdk", "sky130A"]) == 2
    assert "scavolt:views:lef" in capsys.readouterr().err


def test_missing_sizes_file_fails(project):
    print("checking a missing sizes file")
    (project / "cells" / "sizes" / "sky130A" / "p10t.toml").unlink()
    with pytest.raises(InputError, match=r"p10t.toml: file not found"):
        cells.sizes("p10t", "sky130A", ["MN1"], project)


def test_garbled_sizes_file_fails(project):
    print("checking a garbled sizes file")
    path = project / "cells" / "sizes" / "sky130A" / "p10t.toml"
    path.write_text(path.read_text().replace("[MN4]", "[MN4"))
    with pytest.raises(InputError, match=r"p10t.toml: .*line"):
        cells.sizes("p10t", "sky130A", ["MN4"], project)


@pytest.mark.parametrize("text, key", [("w = 0.42", "w = 0.042"), ("w = 0.42", 'w = "wide"'), ("l = 0.15", "l = 0")])
def test_size_out_of_range_fails(project, text, key):
    print(f"checking a sizes file with {key}")
    path = project / "cells" / "sizes" / "sky130A" / "p10t.toml"
    path.write_text(path.read_text().replace(text, key, 1))
    with pytest.raises(InputError, match=r"\[PM3\] [wl] must be a number of micrometres"):
        cells.sizes("p10t", "sky130A", ["PM3"], project)


def test_missing_device_and_reason_fail(project):
    print("checking a sizes file without a device and without a reason")
    with pytest.raises(InputError, match=r"no table \[MX9\]"):
        cells.sizes("p10t", "sky130A", ["MX9"], project)
    path = project / "cells" / "sizes" / "sky130A" / "p10t.toml"
    text = path.read_text()
    start = text.index('why = ', text.index("[PM3]"))
    path.write_text(text[:start] + text[text.index("\n", start):])
    with pytest.raises(InputError, match=r"\[PM3\] needs 'why'"):
        cells.sizes("p10t", "sky130A", ["PM3"], project)


def test_render_gives_kit_devices_and_port_order():
    print("rendering p10t for sky130A")
    text = netlist.render("p10t", "sky130A", netlist.xschem_netlist("p10t"))
    lines = text.splitlines()
    assert lines[1] == ".subckt p10t BL RBL WL WLB WLPU WLPD RWL VDD VSS"
    width, length = cells.sizes("p10t", "sky130A", [device.name for device in evaluate.devices("p10t", "sky130A")])["MN6"]
    assert f"XMN6 RBL RWL NRD VSS sky130_fd_pr__nfet_01v8 W={width:g} L={length:g}" in text
    assert sum(line.startswith("X") for line in lines) == 10


def test_render_refuses_foreign_lines():
    print("checking that an unknown netlist line fails")
    with pytest.raises(InputError, match="not a device"):
        netlist.render("p10t", "sky130A", "R1 a b 1k\n")
    with pytest.raises(InputError, match="no symbol"):
        netlist.parse("*  p1 -  iopin  IS MISSING !!!!\n", "test")
    with pytest.raises(InputError, match="no devices"):
        netlist.parse("", "test")


def test_render_refuses_other_ports():
    print("checking that schematic pins must match the cell's ports")
    text = "*.iopin BL\nXMN1 NRD QB VSS VSS nfet\n"
    with pytest.raises(InputError, match="differ from the ports"):
        netlist.render("p10t", "sky130A", text)


def test_units_per_kit():
    print("checking netlist units on both kits")
    assert kit("sky130A").length(0.42) == "0.42"
    assert kit("ihp-sg13g2").length(0.42) == "0.42u"
    assert kit("ihp-sg13g2").area(0.1218) == "0.1218p"


def test_schematic_symbols_resolve_with_an_empty_home(tmp_path, monkeypatch):
    print("netlisting p10t.sch with HOME empty and checking every symbol it places")
    monkeypatch.setenv("HOME", str(tmp_path))
    text = netlist.xschem_netlist("p10t", out=tmp_path / "out")
    assert "IS MISSING" not in text
    placed = set(re.findall(r"(?m)^C \{([^}]+)\}", (ROOT / "cells" / "p10t.sch").read_text()))
    assert placed == {"nfet.sym", "pfet.sym", "devices/iopin.sym", "devices/lab_pin.sym"}
    assert (ROOT / "cells" / "symbols" / "nfet.sym").is_file() and (ROOT / "cells" / "symbols" / "pfet.sym").is_file()
