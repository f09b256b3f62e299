import re
import shutil
import subprocess
from pathlib import Path

import pytest

from aptflopgen import block
from aptflopgen.block import BlockError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUN = ROOT / "tests" / "fixtures" / "block_run"
BUILT = ROOT / "build" / "block"


# the cell list

def test_listed_cells_come_from_the_configuration():
    assert block.listed_cells(ROOT / "signoff/central.toml", ROOT) == ["apt_dfsbp_1", "apt_edfrbp_1"]


def listing(tmp_path, cells):
    config = tmp_path / "central.toml"
    config.write_text("[library]\ncells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]\n")
    (tmp_path / "cells").mkdir()
    return config


@pytest.mark.parametrize("order", [["apt_dfsbp_1", "nocell"], ["nocell", "apt_dfsbp_1"]])
def test_a_listed_cell_without_description_fails(tmp_path, order):
    config = listing(tmp_path, order)
    shutil.copy(ROOT / "cells/apt_dfsbp_1.py", tmp_path / "cells")
    with pytest.raises(BlockError, match=r"lists nocell, and there is no description cells/nocell\.py$"):
        block.listed_cells(config, tmp_path)


def test_a_listed_cell_without_pin_roles_fails(tmp_path):
    config = listing(tmp_path, ["latch_master"])
    shutil.copy(CASES / "latch_master.py", tmp_path / "cells")
    with pytest.raises(BlockError, match="latch_master has no pin roles in timelines.FLOPS"):
        block.listed_cells(config, tmp_path)


@pytest.mark.parametrize("name", ["block_garbled.toml", "block_no_cells.toml", "block_missing.toml"])
def test_a_bad_configuration_fails(name):
    with pytest.raises(BlockError, match=name):
        block.listed_cells(CASES / name)


# the Verilog top

def test_committed_top_is_the_generator_output():
    cells = block.listed_cells(ROOT / "signoff/central.toml", ROOT)
    written = block.top_text(cells, "python -m aptflopgen block verilog signoff/central.toml")
    assert (ROOT / "block/central/central.v").read_text() == written


@pytest.mark.parametrize("kit", [False, True])
def test_every_cell_is_placed_a_bank_of_times_with_every_pin_used(kit):
    text = block.top_text(["apt_dfsbp_1"], "test")
    chosen = re.sub(r"`ifdef KIT_FLOPS\n(.*?)`else\n(.*?)`endif\n", lambda m: m[1] if kit else m[2], text, flags=re.S)
    master = "sg13g2_dfrbp_1" if kit else "apt_dfsbp_1"
    force = "RESET_B" if kit else "SET_B"
    instances = re.findall(rf"^    {master} (\w+) \((.*)\);$", chosen, re.M)
    assert block.BANK >= 16
    assert len(instances) == block.BANK
    assigns = dict(re.findall(r"^    assign (\w+) = (.*);$", chosen, re.M))
    read = set(re.findall(r"\w+", " ".join(assigns.values())))
    for _, pins in instances:
        nets = dict(re.findall(r"\.(\w+)\((\w+)\)", pins))
        assert set(nets) == {"CLK", "D", force, "Q", "Q_N"}
        assert nets["Q"] in read and nets["Q_N"] in read
        assert re.fullmatch(r"~\(arst & sel\d\)", assigns[nets[force]])
        assert nets["D"] in assigns


@pytest.mark.parametrize("kit", [False, True])
def test_an_enable_flop_has_its_enable_and_the_kit_flop_a_mux_from_its_q(kit):
    text = block.top_text(["apt_edfrbp_1"], "test")
    chosen = re.sub(r"`ifdef KIT_FLOPS\n(.*?)`else\n(.*?)`endif\n", lambda m: m[1] if kit else m[2], text, flags=re.S)
    master = "sg13g2_dfrbp_1" if kit else "apt_edfrbp_1"
    instances = re.findall(rf"^    {master} (\w+) \((.*)\);$", chosen, re.M)
    assert len(instances) == block.BANK
    assigns = dict(re.findall(r"^    assign (\w+) = (.*);$", chosen, re.M))
    muxes = dict(re.findall(r"^    wire (\w+) = (.*);$", chosen, re.M))
    enables = set()
    for _, pins in instances:
        nets = dict(re.findall(r"\.(\w+)\((\w+)\)", pins))
        assert set(nets) == ({"CLK", "D", "RESET_B", "Q", "Q_N"} | (set() if kit else {"DE"}))
        assert re.fullmatch(r"~\(arst & sel\d\)", assigns[nets["RESET_B"]])
        if kit:
            enable, data, kept = re.fullmatch(r"(sel\d) \? (\w+) : (\w+)", muxes[nets["D"]]).groups()
            assert data in assigns and kept == nets["Q"]
            enables.add(enable)
        else:
            assert nets["D"] in assigns and re.fullmatch(r"sel\d", nets["DE"])
            enables.add(nets["DE"])
    assert len(enables) == block.GROUPS


def test_a_cell_without_pin_roles_is_refused():
    with pytest.raises(BlockError, match="nokit_dff_1"):
        block.top_text(["nokit_dff_1"], "test")


# counts in the flow's netlist

def test_instances_are_counted_past_attributes_and_comments():
    counts = block.instances(CASES / "block_netlist.v")
    assert counts == {"apt_dfsbp_1": 3, "sg13g2_xor2_1": 2, "sg13g2_buf_1": 1}


@pytest.mark.parametrize("name", ["block_no_module.v", "block_no_instance.v", "block_missing.v"])
def test_a_netlist_without_instances_fails(name):
    with pytest.raises(BlockError, match=name):
        block.instances(CASES / name)


def test_a_bank_of_cells_passes_and_one_fewer_fails():
    block.check_cells({"apt_dfsbp_1": block.BANK}, ["apt_dfsbp_1"])
    with pytest.raises(BlockError, match=f"apt_dfsbp_1 {block.BANK - 1}"):
        block.check_cells({"apt_dfsbp_1": block.BANK - 1}, ["apt_dfsbp_1"])


@pytest.mark.parametrize("counts", [{"first": 16, "second": 15}, {"first": 15, "second": 16}])
def test_the_short_cell_is_named_whichever_it_is(counts):
    short = min(counts, key=counts.get)
    with pytest.raises(BlockError, match=rf"{short} 15 of 16$"):
        block.check_cells(counts, ["first", "second"], least=16)


def test_a_listed_cell_missing_from_the_netlist_fails():
    with pytest.raises(BlockError, match="apt_dfsbp_1 0"):
        block.check_cells({"sg13g2_dfrbp_1": 40}, ["apt_dfsbp_1"])


def test_the_kit_variant_counts_the_stand_in():
    block.check_cells({"sg13g2_dfrbp_1": block.BANK}, ["apt_dfsbp_1"], kit=True)
    with pytest.raises(BlockError, match="sg13g2_dfrbp_1 0"):
        block.check_cells({"apt_dfsbp_1": block.BANK}, ["apt_dfsbp_1"], kit=True)


def test_a_stand_in_of_two_cells_is_wanted_a_bank_for_each_and_reported_once():
    cells = ["apt_dfsbp_1", "apt_edfrbp_1"]
    block.check_cells({"sg13g2_dfrbp_1": 2 * block.BANK}, cells, kit=True)
    with pytest.raises(BlockError, match=f"sg13g2_dfrbp_1 {2 * block.BANK - 1} of {2 * block.BANK}"):
        block.check_cells({"sg13g2_dfrbp_1": 2 * block.BANK - 1}, cells, kit=True)
    report = block.cells_report({"sg13g2_dfrbp_1": 2 * block.BANK, "sg13g2_mux2_1": 1}, cells, kit=True)
    assert report.count("sg13g2_dfrbp_1") == 1 and f"| all | {2 * block.BANK + 1} |" in report


# figures of the flow logs

def test_figures_of_a_run_match_its_logs_read_by_hand():
    figures = block.figures(RUN)
    assert figures["iterations"] == 4
    assert figures["vias"] == 601
    assert figures["wire_um"] == 2529
    assert (figures["Metal2_um"], figures["Metal3_um"], figures["Metal4_um"]) == (779, 1211, 538)
    assert figures["metal2_capacity"] == 4460
    assert figures["pin_access_s"] == 57
    assert figures["utilisation_percent"] == 24
    # the sum of the 19 Elapsed time lines, added up with awk
    assert figures["steps_s"] == pytest.approx(141.12)


@pytest.mark.parametrize("clock, value", [("1:04.17", 64.17), ("00:01:03", 63), ("0:00.46", 0.46), ("1:00:00", 3600)])
def test_elapsed_times_are_read_as_seconds(clock, value):
    assert block.seconds(clock) == pytest.approx(value)


@pytest.mark.parametrize("step", ["5_1_grt", "5_2_route", "6_report", "1_2_yosys", "6_1_merge"])
def test_a_missing_log_fails(tmp_path, step):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / block.LOGS / f"{step}.log").unlink()
    with pytest.raises(BlockError, match=f"{step}.log"):
        block.figures(run)


@pytest.mark.parametrize("step, line, figure", [
    ("5_2_route", "Total number of vias", "via count"),
    ("5_2_route", "Total wire length = ", "wire length"),
    ("5_2_route", "Total wire length on LAYER", "wire length by layer"),
    ("5_2_route", "Number of violations = 0", "zero violations"),
    ("5_2_route", "Elapsed time", "elapsed time"),
    ("5_1_grt", "Metal2            4460", "Metal2 capacity"),
    ("5_1_grt", "Complete pin access", "pin access"),
    ("6_report", "Design area", "design area"),
    ("4_1_cts", "Elapsed time", "elapsed time"),
])
def test_a_log_without_its_figure_fails(tmp_path, step, line, figure):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    path = run / block.LOGS / f"{step}.log"
    kept = [text for text in path.read_text().splitlines(keepends=True) if line not in text]
    assert len(kept) < len(path.read_text().splitlines())
    path.write_text("".join(kept))
    with pytest.raises(BlockError, match=figure):
        block.figures(run)


def test_the_via_count_of_the_log_is_the_count_in_the_routed_database():
    assert (BUILT / "6_final.odb").is_file(), "run make block first"
    assert block.figures(BUILT)["vias"] == block.odb_vias(BUILT / "6_final.odb")


def test_a_missing_database_fails(tmp_path):
    with pytest.raises(BlockError, match="nokit.odb"):
        block.odb_vias(tmp_path / "nokit.odb")


def test_the_count_catches_a_flop_that_synthesis_removes(tmp_path):
    netlist = tmp_path / "open_outputs.v"
    library = ROOT / "lib/aptflop_tt.lib"
    script = (f"read_liberty -overwrite -setattr liberty_cell -lib {library}; "
              f"read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses {library}; "
              f"read_verilog {CASES / 'block_open_outputs.v'}; hierarchy -check -top open_outputs; "
              f"synth -flatten -top open_outputs; opt_clean -purge; write_verilog -noattr {netlist}")
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    counts = block.instances(netlist)
    assert counts["apt_dfsbp_1"] == 1
    with pytest.raises(BlockError, match="apt_dfsbp_1 1"):
        block.check_cells(counts, ["apt_dfsbp_1"], least=2)
