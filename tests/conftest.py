# shared fixtures for the pytest suite
import os
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
BINARY = Path(os.environ.get("IBKEEP_BINARY", REPOSITORY / "build" / "cmake" / "ibkeep"))


@pytest.fixture(scope="session")
def ibkeep():
    """Runs build/cmake/ibkeep from the repository root, so spec paths in messages stay relative."""
    if not (BINARY.is_file() and os.access(BINARY, os.X_OK)):
        pytest.fail(f"{BINARY} is missing; build it with cmake before running the tests")

    def run(*arguments, timeout=60):
        return subprocess.run([str(BINARY), *map(str, arguments)], cwd=REPOSITORY, capture_output=True,
                              text=True, errors="replace", timeout=timeout)

    return run
