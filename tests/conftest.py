import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

# The Icarus reset test runs in the logic bench (benches/logic.py names it), once a sign-off run;
# pytest on the folder leaves it to that bench.
collect_ignore = ["test_rtl_reset.py"]
