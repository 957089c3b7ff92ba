import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("value", [None, ""], ids=["unset", "empty"])
def test_ci_stops_without_pdk_root(value, tmp_path):
    # the script stops before it installs, cleans or builds anything
    environment = {key: item for key, item in os.environ.items() if key != "PDK_ROOT"}
    if value is not None:
        environment["PDK_ROOT"] = value
    environment["HOME"] = str(tmp_path)
    run = subprocess.run(["bash", str(ROOT / ".ci" / "run")], env=environment, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 1
    assert "PDK_ROOT is not set" in run.stderr
    assert run.stdout == ""
