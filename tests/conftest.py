import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def gds(tmp_path_factory):
    """ota_bulk_stage1 written by its layout generator from the committed sizes, into a folder of the test's own."""
    out = tmp_path_factory.mktemp("stage1") / "ota_bulk_stage1.gds"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "ota_bulk_stage1.py"), "--sizes",
                             str(ROOT / "blocks" / "ota_bulk.sizes.yaml"), "--out", str(out)],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    return out
