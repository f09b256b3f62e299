import sys

from . import benchmark, block, build, characterize, cycles, datasheet, pair, seeds, verilog

USAGE = """usage: python -m aptflopgen build [CELL ...] [--seed N --out DIR]
       python -m aptflopgen seeds [CELL ...] [--seeds N ...] [--jobs N]
       python -m aptflopgen cycles CELL --slew NS
       python -m aptflopgen characterize CELL ... --corner tt|ss [--lib FILE]
       python -m aptflopgen benchmark [CELL]
       python -m aptflopgen verilog CELL ... --lib FILE --out DIR
       python -m aptflopgen datasheet CELL --lib CORNER=FILE ... --kit CELL --kit-lib CORNER=FILE ... --out DIR
       python -m aptflopgen block list|verilog|cells CONFIG ...
       python -m aptflopgen pair --corner tt|ss --flop-lib FILE --out FILE"""

commands = {"build": build.main, "cycles": cycles.main, "characterize": characterize.main, "benchmark": benchmark.main,
            "verilog": verilog.main, "datasheet": datasheet.main, "block": block.main,
            "pair": pair.main, "seeds": seeds.main}
if len(sys.argv) < 2 or sys.argv[1] not in commands:
    print(USAGE, file=sys.stderr)
    sys.exit(2)
sys.exit(commands[sys.argv[1]](sys.argv[2:]))
