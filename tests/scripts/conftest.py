import os
import subprocess
import sys
from pathlib import Path

import pytest

from wave_tools import Result

SCRIPTS = Path(__file__).resolve().parents[2] / "scripts"


@pytest.fixture
def run(tmp_path):
    """Run a script the way the sign-off tool does, with SIGNOFF_DIR at tmp_path."""
    def runner(script, *args):
        # One BLAS thread keeps the many short runs from spinning idle cores
        env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
        completed = subprocess.run(
            [sys.executable, str(SCRIPTS / f"{script}.py"), *map(str, args)],
            cwd=tmp_path, env=env, capture_output=True, text=True, timeout=120,
        )
        return Result(completed)
    return runner
