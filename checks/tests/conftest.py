# Shared fixtures of the layout checks

import os
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
SKOLD = ROOT / "target" / "release" / "skold"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


@pytest.fixture(scope="session")
def skold():
    assert os.access(SKOLD, os.X_OK), f"{SKOLD} is missing: run make tool first"
    return str(SKOLD)


@pytest.fixture(scope="session")
def kit():
    """The sg13g2 technology and the SG13_dev PCell library in this Python, as KLayout's autorun loads them."""
    if not db.Technology.has_technology("sg13g2"):
        technology = db.Technology()
        technology.load(str(KIT / "tech" / "sg13g2.lyt"))
        db.Technology.register_technology(technology)
    for folder in (KIT / "python", KIT / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    import sg13g2_pycell_lib  # noqa: F401

    assert db.Library.library_by_name("SG13_dev", "sg13g2") is not None, f"no SG13_dev library under {KIT}"
    return KIT
