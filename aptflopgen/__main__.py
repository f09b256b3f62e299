import sys

from . import build, cycles

USAGE = "usage: python -m aptflopgen build [CELL ...]\n       python -m aptflopgen cycles CELL --slew NS"

if len(sys.argv) >= 2 and sys.argv[1] == "cycles":
    sys.exit(cycles.main(sys.argv[2:]))
if len(sys.argv) < 2 or sys.argv[1] != "build":
    print(USAGE, file=sys.stderr)
    sys.exit(2)
sys.exit(build.main(sys.argv[2:]))
