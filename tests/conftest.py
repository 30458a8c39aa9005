"""Shared test fixtures"""

import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def project(tmp_path):
    """A copy of the cell sources in a root of its own."""
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    return tmp_path
