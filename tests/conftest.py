# Shared test fixtures

import os
import subprocess
import sys
from pathlib import Path

import pytest


def find_klayout_python():
    """Return a Python that imports the klayout module, or None."""
    candidates = [os.environ.get("PYTHON_EXE"), "/opt/eda/bin/python3", sys.executable]
    for candidate in candidates:
        if not candidate or not Path(candidate).exists():
            continue
        check = subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True)
        if check.returncode == 0:
            return candidate
    return None


@pytest.fixture(scope="session")
def klayout_python():
    python = find_klayout_python()
    if python is None:
        pytest.fail("no Python with the klayout module (tried $PYTHON_EXE, /opt/eda/bin/python3, "
                    + sys.executable + ")")
    print(f"conftest: using {python}", flush=True)
    return python
