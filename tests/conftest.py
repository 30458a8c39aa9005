"""Shared test fixtures"""

import csv
import dataclasses
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from scavolt import spice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/p10t_sky130.toml"


def load_script(path):
    """A script of the project, such as a bench's post script, loaded as a module."""
    found = importlib.util.spec_from_file_location(Path(path).stem, path)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def say(text):
    print(f"  {text}", file=sys.__stderr__, flush=True)


@pytest.fixture
def project(tmp_path):
    """A copy of the cell sources in a root of its own."""
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    return tmp_path


@dataclasses.dataclass
class Sim:
    """One signoff sim call: its exit status, its output and its run folders."""

    status: int
    output: str
    folder: Path

    def run(self, bench, where="tt"):
        """The folder of one run, such as hold/tt or hold/tt_sample_5."""
        folder = self.folder / "spec" / bench / where
        if not (folder / "run.log").is_file():
            raise AssertionError(f"signoff sim left no run {bench}/{where} in {self.folder}:\n{self.output[-2000:]}")
        return folder

    def figures(self, bench, where="tt"):
        """Every 'name = number' of a run's ngspice and post-script logs."""
        folder = self.run(bench, where)
        found = spice.figures((folder / "run.log").read_text())
        if (folder / "post.log").is_file():
            found |= spice.figures((folder / "post.log").read_text())
        return found

    def values(self):
        """The rows of spec/values.csv."""
        path = self.folder / "spec" / "values.csv"
        if not path.is_file():
            raise AssertionError(f"signoff sim wrote no {path}:\n{self.output[-2000:]}")
        with path.open() as table:
            return list(csv.DictReader(table))


def signoff_sim(name, benches, corner="tt", samples=0, netlist=None, config=CONFIG, cores=1, timeout=1200):
    """Run benches on the schematic through signoff sim, in build/tests/NAME."""
    out = ROOT / "build" / "tests" / name
    command = ["signoff", "sim", config, *benches, "--schematic", "--samples", str(samples), "--out", str(out),
               "-j", str(cores)]
    if corner:
        command += ["--corner", corner]
    if netlist:
        command += ["-D", f"netlist={Path(netlist).relative_to(ROOT)}"]
    say(" ".join(command))
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise AssertionError(f"signoff sim ran past its guard of {timeout} s: {' '.join(command)}") from None
    return Sim(done.returncode, done.stdout + done.stderr, out)
