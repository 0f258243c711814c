import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def cli():
    """Run python3 -m onelna.MODULE ARGS from the project root, SIGNOFF_DIR optional."""

    def run(module, *args, signoff_dir=None):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if signoff_dir is not None:
            environment["SIGNOFF_DIR"] = str(signoff_dir)
        return subprocess.run(
            [sys.executable, "-m", f"onelna.{module}", *map(str, args)],
            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
        )

    return run

