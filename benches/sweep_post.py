import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pukeko import sweep

found = sweep.read_points(Path(os.environ["SIGNOFF_DIR"], "run.log").read_text())
for name, value in sweep.figures(found).items():
    print(f"{name} = {value:.6g}")
for cap, code in sorted(found.items()):
    print(f"code_{'m' if cap < 0 else 'p'}{abs(cap)} = {code}")
