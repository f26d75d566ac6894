# deliberate test bug: draws the two strips of prim_rhigh_10k 0.1 um short (3.175 um of body for 3.275 um), as a
# body length typed wrong in the placement file would. weave writes the netlist from the same file, so DRC and LVS
# still pass, and only the passives bench's rhigh_10k_target row (9800 to 10200 Ohm at tt) can catch it: the two
# strips then give 2 x (160 + 1360 x 3.175 / 0.92) = 9707 Ohm. It edits cells/prim_rhigh_10k/place.toml and rebuilds
# the cell, and is only run by sign-off in a copy of the project.
import re
import subprocess
import sys
from pathlib import Path

PLACE = Path("cells/prim_rhigh_10k/place.toml")

text = PLACE.read_text()
shortened, count = re.subn(r"(?m)^length = 3\.275$", "length = 3.175", text)
if count != 1:
    sys.exit(f"{PLACE} holds {count} lines 'length = 3.275', not one")
PLACE.write_text(shortened)
done = subprocess.run(["target/release/weave", "build", str(PLACE), "--out", "build/prim_rhigh_10k"], check=False)
sys.exit(done.returncode)
