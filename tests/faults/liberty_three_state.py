"""Deliberate test bug for the faults check: removes the three_state line of one cell's output from a built
Liberty file, so that the cell's Z reads as an output that always drives.
python3 tests/faults/liberty_three_state.py LIBERTY CELL"""

import re
import sys
from pathlib import Path

path, cell = Path(sys.argv[1]), sys.argv[2]
text = path.read_text()
start = text.find(f"  cell ({cell}) {{")
if start < 0:
    sys.exit(f"liberty_three_state.py: no cell {cell} in {path}")
end = text.find("\n  cell (", start + 1)
end = len(text) if end < 0 else end
body, count = re.subn(r"^\s*three_state : .*;\n", "", text[start:end], flags=re.M)
if count != 1:
    sys.exit(f"liberty_three_state.py: cell {cell} holds {count} three_state lines, not one")
path.write_text(text[:start] + body + text[end:])
