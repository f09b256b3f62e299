import sys

# The machine's own python has none of the packages; say which python to use in place of a traceback.
try:
    from . import benchmark, block, build, characterize, cycles, datasheet, pair, seeds, trial, verilog
except ModuleNotFoundError as error:
    print(f"aptflopgen: {sys.executable} has no module {error.name}; run make once to set up .venv, then "
          f".venv/bin/python -m aptflopgen (README, section Set-up)", file=sys.stderr)
    sys.exit(1)

USAGE = """usage: python -m aptflopgen COMMAND ...   (from the project's root, with .venv/bin/python)

       python -m aptflopgen build [CELL ...] [--seed N --out DIR]
       python -m aptflopgen seeds [CELL ...] [--seeds N ...] [--jobs N] [--measure]
       python -m aptflopgen characterize CELL ... --corner tt|ss [--lib FILE] [--library NAME]
                                         [--written-by COMMAND] [--extracted DIR] [--out DIR] [--jobs N]
       python -m aptflopgen verilog CELL ... --lib FILE [--out DIR]
       python -m aptflopgen datasheet CELL --lib CORNER=FILE ... --kit CELL --kit-lib CORNER=FILE ...
                                      [--kit-pair CORNER=FILE ...] [--gds FILE] [--report FILE] [--out DIR]
       python -m aptflopgen pair --corner tt|ss --flop-lib FILE --out FILE [--netlist FILE]
       python -m aptflopgen block list CONFIG
       python -m aptflopgen block verilog CONFIG --out FILE
       python -m aptflopgen block cells CONFIG NETLIST [--kit] [--report FILE]
       python -m aptflopgen block figures RUN ...
       python -m aptflopgen cycles CELL --slew NS [--netlist FILE]
       python -m aptflopgen benchmark [CELL] [--extracted DIR] [--out DIR]
       python -m aptflopgen trial FILE [--out DIR]

Each command prints its own options with --help."""

commands = {"build": build, "seeds": seeds, "characterize": characterize, "verilog": verilog,
            "datasheet": datasheet, "pair": pair, "block": block, "cycles": cycles, "benchmark": benchmark,
            "trial": trial}

if sys.argv[1:2] in (["help"], ["--help"], ["-h"]):
    print(USAGE)
    sys.exit(0)
if len(sys.argv) < 2 or sys.argv[1] not in commands:
    if len(sys.argv) >= 2:
        print(f"aptflopgen: no command {sys.argv[1]}", file=sys.stderr)
    print(USAGE, file=sys.stderr)
    sys.exit(2)
sys.exit(commands[sys.argv[1]].main(sys.argv[2:]))
