"""LVS with the kit's KLayout deck"""

import shutil
import subprocess
import sys

import pytest

from scavolt import layout, lvs
from scavolt.drc import CheckError
from conftest import ROOT

NETLIST = ROOT / "build" / "ihp-sg13g2" / "netlist" / "p10t.spice"
FAULT = ROOT / "tests" / "faults" / "q_qb_short_lvs_sg13g2.patch"


def lines():
    found = []
    return found.append, found


def test_cdl_writes_the_kits_transistors_as_m_elements():
    print("checking the netlist that the deck reads")
    text = ".subckt top A B VSS\nXMN1 A B VSS VSS sg13_lv_nmos W=0.15u L=0.13u\nxcell A B VSS p10t\nXPM1 A B VDD VDD sg13_lv_pmos W=0.3u L=0.13u\n.ends\n"
    written = lvs.cdl(text, "ihp-sg13g2").splitlines()
    assert written[1] == "MMN1 A B VSS VSS sg13_lv_nmos W=0.15u L=0.13u"
    assert written[2] == "xcell A B VSS p10t"
    assert written[3] == "MPM1 A B VDD VDD sg13_lv_pmos W=0.3u L=0.13u"


def test_cdl_refuses_a_netlist_without_the_kits_transistors():
    print("checking a netlist with the SKY130 nfet on ihp-sg13g2")
    with pytest.raises(CheckError, match="no sg13_lv_nmos or sg13_lv_pmos instance"):
        lvs.cdl("XMN1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n", "ihp-sg13g2")


def test_ports_come_from_the_subckt_line():
    print("checking the ports of p10t in its schematic netlist")
    assert lvs.ports(NETLIST.read_text(), "p10t") == ["BL", "RBL", "WL", "WLB", "WLPU", "WLPD", "RWL", "VDD", "VSS"]
    with pytest.raises(CheckError, match="no .subckt nocell"):
        lvs.ports(NETLIST.read_text(), "nocell")


def test_the_sg13g2_bitcell_matches(project, tmp_path):
    path, _ = layout.draw("p10t", "ihp-sg13g2", project)
    say, printed = lines()
    assert lvs.check("p10t", "ihp-sg13g2", path, tmp_path / "lvs", ROOT, say) == 0
    print("\n".join(printed))
    assert "p10t: 10 devices, 14 nets and 9 ports compared" in printed
    assert printed[-1] == "KLayout LVS of p10t: match"


def test_q_qb_short_fails_it(tmp_path):
    print(f"applying {FAULT.name} to a copy of the generator and the cells")
    for folder in ("scavolt", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True)
    subprocess.run([sys.executable, "-m", "scavolt", "layout", "p10t", "--pdk", "ihp-sg13g2"], cwd=tmp_path, check=True,
                   env={"PYTHONPATH": str(tmp_path), "PATH": "/usr/bin:/bin", "PDK_ROOT": str(lvs.find_kit("ihp-sg13g2").root.parent)})
    say, printed = lines()
    assert lvs.check("p10t", "ihp-sg13g2", tmp_path / "build" / "ihp-sg13g2" / "gds" / "p10t.gds", tmp_path / "lvs", ROOT, say) == 1
    print("\n".join(printed))
    assert any(line.startswith("mismatch: p10t net Q,QB (layout)") for line in printed)


def test_a_missing_deck_fails(monkeypatch, tmp_path, project):
    print("checking a kit whose KLayout LVS deck is missing")
    path, _ = layout.draw("p10t", "ihp-sg13g2", project)
    library = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    library.parent.mkdir(parents=True)
    library.write_text("* placeholder of the kit's library\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    with pytest.raises(CheckError, match="KLayout LVS deck .* is missing"):
        lvs.check("p10t", "ihp-sg13g2", path, tmp_path / "lvs", ROOT, print)


@pytest.mark.parametrize("status", [0, 1])
def test_a_deck_that_writes_no_report_fails(monkeypatch, tmp_path, project, status):
    print(f"checking a deck that ends with status {status} and writes no report")
    path, _ = layout.draw("p10t", "ihp-sg13g2", project)
    monkeypatch.setattr(lvs.subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, status))
    message = "wrote no report" if status == 0 else "stopped with exit status 1"
    with pytest.raises(CheckError, match=message):
        lvs.check("p10t", "ihp-sg13g2", path, tmp_path / "lvs", ROOT, print)


def test_a_report_that_cannot_be_read_fails(tmp_path):
    print("checking a report that is no report of the deck")
    report = tmp_path / "p10t.lvsdb"
    report.write_text("this is no report of the deck\n")
    with pytest.raises(CheckError, match="not a report that KLayout can read|holds no comparison"):
        lvs.judge(report, "p10t", ["BL"], print)


def test_a_cut_report_fails(project, tmp_path):
    print("checking the deck's report of the bitcell cut in half")
    path, _ = layout.draw("p10t", "ihp-sg13g2", project)
    assert lvs.check("p10t", "ihp-sg13g2", path, tmp_path / "lvs", ROOT, print) == 0
    report = tmp_path / "lvs" / "run" / "p10t.lvsdb"
    text = report.read_text()
    report.write_text(text[:len(text) // 2])
    with pytest.raises(CheckError, match="not a report that KLayout can read|holds no comparison"):
        lvs.judge(report, "p10t", lvs.ports(NETLIST.read_text(), "p10t"), print)


def test_an_unknown_cell_fails(project, tmp_path):
    print("checking a cell that the check has no schematic for")
    path, _ = layout.draw("p10t", "ihp-sg13g2", project)
    with pytest.raises(CheckError, match="'nocell': no schematic"):
        lvs.check("nocell", "ihp-sg13g2", path, tmp_path / "lvs", ROOT, print)


def test_the_sg13g2_array_matches_with_its_rails_joined_by_the_straps(project, tmp_path):
    drawn = dict((path.stem, path) for path, _ in layout.drawings("p10t", "ihp-sg13g2", project))
    say, printed = lines()
    assert lvs.check("p10t_8x8", "ihp-sg13g2", drawn["p10t_8x8"], tmp_path / "lvs", ROOT, say) == 0
    print("\n".join(printed))
    assert "p10t_8x8: 640 devices, 378 nets and 58 ports compared" in printed
    assert "--implicit_nets" not in printed[0]
