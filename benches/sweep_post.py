import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pukeko import codes, transfer

POINTS = [-100, -80, -60, -40, -20, 0, 20, 40, 60, 80, 100]

log = Path(os.environ["SIGNOFF_DIR"], "run.log").read_text()
found = {}
for line in log.splitlines():
    if line.startswith("sweep_point"):
        words = line.split()
        if len(words) != 3 + codes.STAGES:
            sys.exit(f"sweep: garbled line: {line[:80]}")
        probe, finished = int(float(words[1])), float(words[2])
        bits = [int(float(word)) for word in words[3:]]
        if finished != 1:
            sys.exit(f"sweep: done was low at capture with {probe} fF")
        found[probe] = codes.first_one(bits)

if sorted(found) != POINTS:
    sys.exit(f"sweep: points {sorted(found)} found, {POINTS} expected")

caps = POINTS
values = [found[point] for point in caps]
inner = [(cap, code) for cap, code in zip(caps, values) if 0 < code < codes.STAGES]
print("resolution_ff = %.4g" % transfer.resolution([cap for cap, _ in inner], [code for _, code in inner]))
print("code_minus100 = %d" % found[-100])
print("code_plus100 = %d" % found[100])
for cap, code in zip(caps, values):
    print("code_at_%s = %d" % (("m%d" % -cap) if cap < 0 else ("p%d" % cap), code))
