import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from aptflopgen import liberty, verilog
from aptflopgen.verilog import Expression, VerilogError
from cases import liberty_result
from cases.liberty_result import TT
from conftest import ROOT

CLEAR_CELL = "apt_test_dfrbp_1"
SET_CELL = "apt_test_dfsbp_1"
BOTH_CELL = "apt_test_dfrsbp_1"
CASES = Path(__file__).resolve().parent / "cases"
PATH = re.compile(r"\((posedge|negedge) (\w+) => \((\w+) ([+-]?): ([^)]+)\)\) = \(?([-\d., ]+)\)?;")


# fixtures

def set_result():
    """The clear flop of the fixture made a set flop: SET_B takes the place of RESET_B."""
    result = json.loads(json.dumps(liberty_result.result()).replace("RESET_B", "SET_B"))
    result["cell"] = SET_CELL
    result["ff"].update(clear=None, preset="!SET_B")
    for entry in result["delays"] + result["power"]:
        if entry.get("related") == "SET_B":
            entry["pin"] = {"Q": "Q_N", "Q_N": "Q"}[entry["pin"]]
    for delay in result["delays"]:
        if delay["related"] == "SET_B":
            delay["timing_type"] = "preset" if "cell_rise" in delay else "clear"
            delay["timing_sense"] = "negative_unate" if "cell_rise" in delay else "positive_unate"
    return result


def interior_result():
    """The fixture without the slew 0.0966 ns and the load 0.0234 pF, so the specify point lies inside a grid cell."""
    result = liberty_result.result()
    result["index"]["slew"].pop(1)
    result["index"]["load"].pop(1)
    for entry in result["delays"] + result["power"]:
        for key, table in entry.items():
            if isinstance(table, list):
                entry[key] = [row[:1] + row[2:] for row in table[:1] + table[2:]]
    return result


def write(tmp_path, results, name="apt_test_tt"):
    path = tmp_path / f"{name}.lib"
    path.write_text(liberty.library(results, name, TT))
    return path


def specify(text):
    return text.split("specify", 1)[1].split("endspecify", 1)[0]


def paths(text):
    """{(edge, input, output): [delays]} of the specify block."""
    return {found[:3]: [float(value) for value in found[5].split(",")] for found in PATH.findall(specify(text))}


def check_call(text, name, first):
    """The numbers of the timing check name whose first argument is first."""
    found = re.findall(rf"\${name}\({re.escape(first)}, ([^;]*)\);", text)
    assert len(found) == 1, f"{len(found)} ${name} checks begin with {first}"
    return [float(word) for word in found[0].split(", ") if re.fullmatch(r"-?[\d.]+", word)]


def bilinear(corners, x, y, rows=(0.0186, 0.174), columns=(0.001, 0.039)):
    across = (x - rows[0]) / (rows[1] - rows[0])
    down = (y - columns[0]) / (columns[1] - columns[0])
    (low_low, low_high), (high_low, high_high) = corners
    return ((1 - across) * (1 - down) * low_low + (1 - across) * down * low_high
            + across * (1 - down) * high_low + across * down * high_high)


# expressions

@pytest.mark.parametrize("text, wanted", [
    ("IQ", "IQ"),
    ("!RESET_B", "~RESET_B"),
    ("A B + C'", "(A & B) | ~C"),
    ("A * B | C & D", "(A & B) | (C & D)"),
    ("!A ^ B & C", "(~A ^ B) & C"),
    ("A ^ (B + C)'", "A ^ ~(B | C)"),
    ("(D & DE) | (IQ & !DE)", "(D & DE) | (IQ & ~DE)"),
    ("1 & A(B)", "(1'b1 & A) & B"),
])
def test_expression_translation(text, wanted):
    assert Expression(text).verilog() == wanted


@pytest.mark.parametrize("text", ["IQ &", "IQ $ D", "(D | IQ", "D )", "", "!"])
def test_expression_garbled(text):
    with pytest.raises(ValueError):
        Expression(text)


def test_expression_untranslatable_names_file_cell_and_expression(tmp_path):
    path = write(tmp_path, [liberty_result.result()])
    path.write_text(path.read_text().replace('function : "IQ";', 'function : "IQ $ D";'))
    with pytest.raises(VerilogError) as caught:
        verilog.module_text(path, CLEAR_CELL)
    assert str(path) in str(caught.value) and CLEAR_CELL in str(caught.value) and '"IQ $ D"' in str(caught.value)


def test_expression_unknown_name_fails(tmp_path):
    path = write(tmp_path, [liberty_result.result()])
    path.write_text(path.read_text().replace('next_state : "D";', 'next_state : "D & SE";'))
    with pytest.raises(VerilogError, match=r'"D & SE".*SE is no pin or state'):
        verilog.module_text(path, CLEAR_CELL)


# table entries

def test_delays_are_bilinear_at_the_stated_point(tmp_path):
    result = interior_result()
    path = write(tmp_path, [result])

    # corner values of the grid cell around (0.0966 ns, 0.0234 pF), rows 0.0186 and 0.174 ns, columns 0.001 and 0.039 pF
    clock_rise = [[0.183866, 0.288373], [0.193192, 0.297758]]
    clock_fall = [[0.172923, 0.24513], [0.181472, 0.253738]]
    clear_fall = [[0.153624, 0.227731], [0.167612, 0.241778]]
    assert [row[:2] for row in result["delays"][0]["cell_rise"][:2]] == clock_rise
    assert [row[:2] for row in result["delays"][0]["cell_fall"][:2]] == clock_fall
    assert [row[:2] for row in result["delays"][1]["cell_fall"][:2]] == clear_fall
    rise, fall = bilinear(clock_rise, 0.0966, 0.0234), bilinear(clock_fall, 0.0966, 0.0234)
    assert rise - fall > 0.02

    found = paths(verilog.module_text(path, CLEAR_CELL))
    assert found[("posedge", "CLK", "Q")] == pytest.approx([rise, fall], abs=0.0005)
    assert found[("negedge", "RESET_B", "Q")] == pytest.approx([bilinear(clear_fall, 0.0966, 0.0234)], abs=0.0005)


def test_every_arc_has_its_path(tmp_path):
    text = verilog.module_text(write(tmp_path, [liberty_result.result()]), CLEAR_CELL)
    found = PATH.findall(specify(text))
    assert sorted(item[:5] for item in found) == [
        ("negedge", "RESET_B", "Q", "", "1'b0"), ("negedge", "RESET_B", "Q_N", "", "1'b1"),
        ("posedge", "CLK", "Q", "+", "D"), ("posedge", "CLK", "Q_N", "-", "D")]
    assert [len(item[5].split(",")) for item in sorted(found)] == [1, 1, 2, 2]


def test_set_flop_paths_take_the_edge_of_their_table(tmp_path):
    text = verilog.module_text(write(tmp_path, [set_result()]), SET_CELL)
    found = paths(text)
    # at a grid point: cell_rise of the preset arc grid(0.19, 0.088, 2.7), cell_fall of the clear arc grid(0.15, 0.09, 1.95)
    assert found[("negedge", "SET_B", "Q")] == pytest.approx([0.19 + 0.088 * 0.0966 + 2.7 * 0.0234 + 0.01 * 0.0966 * 0.0234], abs=0.0005)
    assert found[("negedge", "SET_B", "Q_N")] == pytest.approx([0.15 + 0.09 * 0.0966 + 1.95 * 0.0234 + 0.01 * 0.0966 * 0.0234], abs=0.0005)
    assert "(negedge SET_B => (Q : 1'b1))" in text and "(negedge SET_B => (Q_N : 1'b0))" in text


def test_falling_edge_flop(tmp_path):
    result = json.loads(json.dumps(liberty_result.result()).replace("rising", "falling"))
    result["ff"]["clocked_on"] = "!CLK"
    text = verilog.module_text(write(tmp_path, [result]), CLEAR_CELL)
    assert "wire clocked_on = ~CLK;" in text
    assert {key[:2] for key in paths(text)} == {("negedge", "CLK"), ("negedge", "RESET_B")}
    assert "$setuphold(negedge CLK, D," in text and "$recrem(posedge RESET_B, negedge CLK," in text


def test_asynchronous_arc_of_two_edges_fails(tmp_path):
    result = liberty_result.result()
    result["delays"][1]["cell_rise"] = result["delays"][3]["cell_rise"]
    path = write(tmp_path, [result])
    with pytest.raises(VerilogError, match=rf"{re.escape(str(path))}: {CLEAR_CELL}: Q from RESET_B \(clear\) has cell_rise and cell_fall"):
        verilog.module_text(path, CLEAR_CELL)


def test_specify_point_at_the_first_index_and_just_outside(tmp_path):
    result = liberty_result.result()
    for entry in result["delays"] + result["power"]:
        for key, table in entry.items():
            if isinstance(table, list):
                entry[key] = table[1:]
    result["index"]["slew"].pop(0)
    text = verilog.module_text(write(tmp_path, [result]), CLEAR_CELL)
    assert paths(text)[("posedge", "CLK", "Q")][0] == pytest.approx(result["delays"][0]["cell_rise"][0][1], abs=0.0005)

    for entry in result["delays"] + result["power"]:
        for key, table in entry.items():
            if isinstance(table, list):
                entry[key] = table[1:]
    result["index"]["slew"].pop(0)
    path = write(tmp_path, [result], "apt_test_past")
    with pytest.raises(VerilogError, match=rf"{re.escape(str(path))}: {CLEAR_CELL}: .*0\.0966 is outside index_1"):
        verilog.module_text(path, CLEAR_CELL)


def test_pulse_widths_take_their_edges(tmp_path):
    text = verilog.module_text(write(tmp_path, [liberty_result.result()]), CLEAR_CELL)
    # the fixture's widths are linear in the slew: CLK 0.12 + 0.31 s high, 0.14 + 0.33 s low, RESET_B 0.16 + 0.29 s low
    assert check_call(text, "width", "posedge CLK") == pytest.approx([0.12 + 0.31 * 0.0966, 0], abs=0.0005)
    assert check_call(text, "width", "negedge CLK") == pytest.approx([0.14 + 0.33 * 0.0966, 0], abs=0.0005)
    assert check_call(text, "width", "negedge RESET_B") == pytest.approx([0.16 + 0.29 * 0.0966, 0], abs=0.0005)
    assert "$width(posedge RESET_B" not in text


def flat(value):
    return [[value] * 3 for _ in range(3)]


# greater and lesser value of each constraint
LIMITS = {"setup_rising": (0.187, 0.142), "hold_rising": (0.034, -0.021),
          "recovery_rising": (0.163, 0.118), "removal_rising": (-0.013, -0.052)}


@pytest.mark.parametrize("greater", ["rise", "fall"])
def test_constraints_take_the_greater_of_rise_and_fall(tmp_path, greater):
    result = liberty_result.result()
    for entry in result["constraints"]:
        high, low = LIMITS[entry["timing_type"]]
        entry["rise_constraint"], entry["fall_constraint"] = (flat(high), flat(low)) if greater == "rise" else (flat(low), flat(high))
    text = verilog.module_text(write(tmp_path, [result]), CLEAR_CELL)
    assert check_call(text, "setuphold", "posedge CLK") == [0.187, 0.034]
    assert check_call(text, "recrem", "RESET_B") == [0.163, -0.013]
    assert "the greater" in text


def test_constraints_of_one_table_keep_its_edge(tmp_path):
    result = liberty_result.result()
    for entry in result["constraints"]:
        entry.pop("fall_constraint", None)
        entry["rise_constraint"] = flat(LIMITS[entry["timing_type"]][1])
    text = verilog.module_text(write(tmp_path, [result]), CLEAR_CELL)
    assert check_call(text, "setuphold", "posedge CLK") == [0.142, -0.021]
    assert "$setuphold(posedge CLK, posedge D," in text
    assert check_call(text, "recrem", "posedge RESET_B") == [0.118, -0.052]
    assert "the greater" not in text


def test_interpolated_constraint(tmp_path):
    # setup of the fixture: rise grid(0.06, 0.12, -0.03), fall grid(0.09, 0.15, -0.04) over the constraint index
    text = verilog.module_text(write(tmp_path, [liberty_result.result()]), CLEAR_CELL)
    corners = [[round(0.09 + 0.15 * row - 0.04 * column + 0.01 * row * column, 6) for column in (0.0186, 0.51636)]
               for row in (0.0186, 0.51636)]
    wanted = bilinear(corners, 0.0966, 0.0966, (0.0186, 0.51636), (0.0186, 0.51636))
    assert check_call(text, "setuphold", "posedge CLK")[0] == pytest.approx(wanted, abs=0.0005)


# failures

def test_missing_file_names_it(tmp_path, capsys):
    path = tmp_path / "absent.lib"
    with pytest.raises(VerilogError, match=re.escape(str(path))):
        verilog.module_text(path, CLEAR_CELL)
    assert verilog.main([CLEAR_CELL, "--lib", str(path), "--out", str(tmp_path / "verilog")]) == 1
    assert capsys.readouterr().err.startswith(f"aptflopgen: {path}")
    assert not (tmp_path / "verilog").exists()


@pytest.mark.parametrize("text", ["library (apt_test_tt) { cell (", "hello world", "", "cell (x) { }"])
def test_garbled_liberty_names_it(tmp_path, text):
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(VerilogError, match=re.escape(str(path))):
        verilog.module_text(path, CLEAR_CELL)


def test_binary_file_names_it(tmp_path):
    path = tmp_path / "binary.lib"
    path.write_bytes(b"\x00\xff\xfe library")
    with pytest.raises(VerilogError, match=re.escape(str(path))):
        verilog.module_text(path, CLEAR_CELL)


def test_missing_cell_names_file_and_cell(tmp_path, capsys):
    path = write(tmp_path, [liberty_result.result()])
    with pytest.raises(VerilogError, match=rf"{re.escape(str(path))}: no cell apt_dfsbp_1"):
        verilog.module_text(path, "apt_dfsbp_1")
    assert verilog.main(["apt_dfsbp_1", "--lib", str(path), "--out", str(tmp_path / "verilog")]) == 1
    assert capsys.readouterr().err.startswith(f"aptflopgen: {path}: no cell apt_dfsbp_1")


@pytest.mark.parametrize("section, index, table", [
    ("delays", 0, "cell_fall"), ("delays", 2, "cell_rise"),
    ("pulse_widths", 0, "fall_constraint"), ("pulse_widths", 0, "rise_constraint"),
])
def test_missing_table_names_file_and_table(tmp_path, section, index, table):
    result = liberty_result.result()
    del result[section][index][table]
    path = write(tmp_path, [result])
    with pytest.raises(VerilogError, match=rf"{re.escape(str(path))}: {CLEAR_CELL}: .*no {table} table"):
        verilog.module_text(path, CLEAR_CELL)


def test_missing_active_width_of_the_clear(tmp_path):
    result = liberty_result.result()
    result["pulse_widths"][1] = {"pin": "RESET_B", "rise_constraint": result["pulse_widths"][1]["fall_constraint"]}
    path = write(tmp_path, [result])
    with pytest.raises(VerilogError, match=rf"{re.escape(str(path))}: .*RESET_B .*no fall_constraint table"):
        verilog.module_text(path, CLEAR_CELL)


def test_missing_template_names_file(tmp_path):
    path = write(tmp_path, [liberty_result.result()])
    path.write_text(path.read_text().replace("lu_table_template (delay_7x7)", "lu_table_template (other_7x7)"))
    with pytest.raises(VerilogError, match=rf"{re.escape(str(path))}: .*names no template"):
        verilog.module_text(path, CLEAR_CELL)


def test_other_units_fail(tmp_path):
    path = write(tmp_path, [liberty_result.result()])
    path.write_text(path.read_text().replace('time_unit : "1ns";', 'time_unit : "1ps";'))
    with pytest.raises(VerilogError, match=rf"{re.escape(str(path))}: the units are 1ps"):
        verilog.module_text(path, CLEAR_CELL)


# command

def test_main_writes_each_cell(tmp_path, capsys):
    path = write(tmp_path, [liberty_result.result(), set_result()])
    out = tmp_path / "verilog"
    assert verilog.main([CLEAR_CELL, SET_CELL, "--lib", str(path), "--out", str(out)]) == 0
    for cell in (CLEAR_CELL, SET_CELL):
        lines = (out / f"{cell}.v").read_text().splitlines()
        assert lines[0].startswith("// Generated by python -m aptflopgen verilog")
        assert cell in lines[0] and str(path) in lines[0] and "do not edit" in lines[0]
        assert lines[1:3] == ["`timescale 1ns/1ps", "`celldefine"]
        assert lines[-1] == "`endcelldefine"
        assert f"module {cell} (Q, Q_N, CLK, D, " in lines[3]
    assert capsys.readouterr().out.count("wrote") == 2


# simulation

def icarus():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH, so the models cannot be simulated")


BENCH = """`timescale 1ns/1ps
module bench;
  reg CLK = 0, D = 0, FORCE = 1, OTHER = 1;
  wire Q, Q_N;
  integer faults = 0;
  localparam timed = TIMED;
  CELL dut (.Q(Q), .Q_N(Q_N), .CLK(CLK), .D(D), PORTS);

  always #5 CLK = ~CLK;

  task compare(input level, input [8*40:1] what);
    if (Q !== level || Q_N !== ~level) begin
      $display("FAULT %0s: Q=%b Q_N=%b at %0t", what, Q, Q_N, $time);
      faults = faults + 1;
    end
  endtask

  initial begin
    #1;
    // clock in 1 and 0
    D = 1; @(posedge CLK); #0.1 if (timed) compare(1'bx, "unknown until the clock's delay");
    #2 compare(1, "D=1 clocked in");
    D = 0; @(posedge CLK); #0.1 if (timed) compare(1, "old level within the delay");
    #2 compare(0, "D=0 clocked in");
    D = 1; @(posedge CLK); #2 compare(1, "D=1 clocked in again");

    // force while the clock runs
    @(negedge CLK) #1 FORCE = 0; #1 compare(FORCED, "forced");
    D = ~FORCED; repeat (3) @(posedge CLK); #2 compare(FORCED, "forced through clock edges");
    @(negedge CLK) #1 FORCE = 1; #1 compare(FORCED, "kept after release");
    @(posedge CLK); #2 compare(~FORCED, "clocked after release");
    D = FORCED; @(posedge CLK); #2 compare(FORCED, "clocked back");
    STEPS
    if (faults == 0) $display("PASSED");
    $finish;
  end
endmodule
"""

# clear and preset asserted together: clear_preset_var1 L and var2 H make the clear win
BOTH_STEPS = """
    D = 1; @(posedge CLK); #2 compare(1, "D=1 before both");
    FORCE = 0; #1 OTHER = 0; #1 compare(0, "clear and preset, clear wins");
    repeat (2) @(posedge CLK); #2 compare(0, "both through clock edges");
    FORCE = 1; #1 compare(1, "preset alone after the clear's release");
    D = 0; @(posedge CLK); #2 compare(1, "preset through a clock edge");
    OTHER = 1; #1 compare(1, "kept after the preset's release");
    @(posedge CLK); #2 compare(0, "clocked after both");
"""


def simulate(tmp_path, library_path, cell, ports, forced, steps="", timed=True):
    icarus()
    folder = tmp_path / cell
    folder.mkdir()
    (folder / f"{cell}.v").write_text(verilog.module_text(library_path, cell))
    bench = BENCH.replace("CELL", cell).replace("PORTS", ports).replace("FORCED", f"1'b{forced}").replace("STEPS", steps)
    bench = bench.replace("TIMED", str(int(timed)))
    (folder / "bench.v").write_text(bench)
    built = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", "bench.vvp", "bench.v", f"{cell}.v"],
                           cwd=folder, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    assert not re.search(r"(?i)error", built.stderr), built.stderr
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert "FAULT" not in run.stdout and "PASSED" in run.stdout, run.stdout


def test_clear_flop_simulates(tmp_path):
    path = write(tmp_path, [liberty_result.result()])
    simulate(tmp_path, path, CLEAR_CELL, ".RESET_B(FORCE)", 0)


def test_set_flop_simulates(tmp_path):
    path = write(tmp_path, [set_result()])
    simulate(tmp_path, path, SET_CELL, ".SET_B(FORCE)", 1)


def test_flop_with_clear_and_preset_simulates(tmp_path):
    path = tmp_path / "verilog_both.lib"
    shutil.copy(CASES / "verilog_both.lib", path)
    text = verilog.module_text(path, BOTH_CELL)
    assert "2'b11: {IQ, IQN} <= {1'b0, 1'b1};" in text
    simulate(tmp_path, path, BOTH_CELL, ".RESET_B(FORCE), .SET_B(OTHER)", 0, BOTH_STEPS, timed=False)


def test_model_follows_its_ff_group(tmp_path):
    text = verilog.module_text(write(tmp_path, [set_result()]), SET_CELL)
    assert "wire preset = ~SET_B;" in text and "wire clear" not in text
    assert "always @(posedge clocked_on)\n    if (!preset)" in text
    assert "assign Q = IQ;" in text and "assign Q_N = IQN;" in text


# committed models

def committed_cells():
    return sorted(path.stem for path in (ROOT / "verilog").glob("*.v"))


def test_every_library_cell_has_a_model():
    text = (ROOT / "lib/aptflop_tt.lib").read_text()
    cells = sorted(re.findall(r"^\s*cell \((\w+)\)", text, re.M))
    assert cells and cells == committed_cells()


@pytest.mark.parametrize("cell", committed_cells())
def test_committed_model_is_the_writer_output(cell, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert verilog.module_text(Path("lib/aptflop_tt.lib"), cell) == (ROOT / "verilog" / f"{cell}.v").read_text()
