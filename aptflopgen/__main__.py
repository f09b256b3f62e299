import sys

from . import build

USAGE = "usage: python -m aptflopgen build [CELL ...]"

if len(sys.argv) < 2 or sys.argv[1] != "build":
    print(USAGE, file=sys.stderr)
    sys.exit(2)
sys.exit(build.main(sys.argv[2:]))
