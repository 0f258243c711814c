"""Stands in for signoff sim in tests/test_crossings.py: copies FAKE_VALUES to the out folder's report."""

import os
import shutil
import sys
from pathlib import Path

arguments = sys.argv[1:]
out = Path(arguments[arguments.index("--out") + 1])
(out / "spec").mkdir(parents=True, exist_ok=True)
if os.environ.get("FAKE_VALUES"):
    shutil.copy(os.environ["FAKE_VALUES"], out / "spec" / "values.csv")
print(os.environ.get("FAKE_STDOUT", "").replace("\\n", "\n"))
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
