import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """GDS and LEF of every drawn cell, written afresh."""
    from heavyoxide import build, lef

    out = tmp_path_factory.mktemp("built")
    cwd = os.getcwd()
    os.chdir(ROOT)
    try:
        build.main(["--out", str(out / "gds")])
        lef.main(["--gds", str(out / "gds"), "--out", str(out / "lef")])
    finally:
        os.chdir(cwd)
    return out
