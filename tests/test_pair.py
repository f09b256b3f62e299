import json

import pytest

from aptflopgen import liberty, pair, rules
from aptflopgen.characterize import KIT_LIBERTY
from aptflopgen.pair import PairError
from aptflopgen.timelines import CORNERS

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
COMMITTED = ROOT / "lib"

# In a run of the measurement with the kit Liberty's own D capacitance as the load, our mux delays and the
# kit's Liberty agreed within 10.0 % at tt and 11.8 % at ss on every arc and side state (the widest is a fall
# of A1 with A0 high, a side state that the kit's single A1 table does not separate). A limit of 15 % still
# catches a rise swapped with a fall (they differ by 21 to 31 %) or a factor of 2.
AGREEMENT = 0.15


# side states and edges

@pytest.mark.parametrize("pin, sides, edge, out", [
    ("A0", {"S": 0, "A1": 1}, "rise", "rise"), ("A1", {"S": 1, "A0": 1}, "fall", "fall"),
    ("S", {"A0": 0, "A1": 1}, "rise", "rise"), ("S", {"A0": 0, "A1": 1}, "fall", "fall"),
    ("S", {"A0": 1, "A1": 0}, "rise", "fall"), ("S", {"A0": 1, "A1": 0}, "fall", "rise"),
])
def test_edge_at_x(pin, sides, edge, out):
    assert pair.x_edge(pin, sides, edge) == out


def test_every_arc_moves_x_in_every_side_state():
    for pin, sides in pair.SIDES:
        assert pin not in sides and set(sides) | {pin} == {"A0", "A1", "S"}
        select = sides.get("S")
        if pin != "S":
            # the arc's input is the selected one
            assert select == (1 if pin == "A1" else 0)
        else:
            assert sides["A0"] != sides["A1"]


def test_deck_measures_the_edge_x_makes():
    text = pair.deck(CASES / "pair_stuck.spice", CORNERS["tt"], "S", {"A0": 1, "A1": 0}, 0.0015)
    assert "TRIG v(s) VAL=0.6 TD=0.5n RISE=1 TARG v(x) VAL=0.6 TD=0.5n FALL=1" in text
    assert "TRIG v(s) VAL=0.6 TD=2.5n FALL=1 TARG v(x) VAL=0.6 TD=2.5n RISE=1" in text
    assert "Cx x 0 1.5f" in text and "Va0 a0 0 1.2" in text and "Va1 a1 0 0" in text


def test_mux_with_other_ports_fails():
    with pytest.raises(PairError, match="ports"):
        pair.deck(CASES / "pair_ports.spice", CORNERS["tt"], "A0", {"S": 0, "A1": 0}, 0.0015)


def test_x_that_never_moves_fails(tmp_path):
    with pytest.raises(PairError, match="A0_0.spice"):
        pair.measure(CASES / "pair_stuck.spice", CORNERS["tt"], 0.0015, tmp_path)


def test_command_fails_in_one_line_without_the_netlist(tmp_path, capsys):
    assert pair.main(["--corner", "tt", "--flop-lib", str(tmp_path / "none.lib"),
                      "--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.json")]) == 1
    message = capsys.readouterr().err
    assert message == f"aptflopgen: {tmp_path / 'none.spice'}: no such file; signoff extract writes it (make kit-extracted)\n"
    assert not (tmp_path / "out.json").exists()


@pytest.mark.parametrize("name", ["datasheet_garbled.lib", "verilog_both.lib", "missing.lib"])
def test_flop_load_from_a_bad_library_fails(name):
    with pytest.raises(PairError, match=name):
        pair.flop_load(CASES / name)


# the measurement beside the kit's own Liberty

def kit_delay(corner, pin, when, table, slew, load):
    """The kit Liberty's delay of X from pin at one point, from the timing group with that when (or none)."""
    path = rules.kit_file(KIT_LIBERTY[corner])
    cell = liberty.kit_cell(path, pair.MUX)
    x = next(group for group in cell.get_groups("pin") if [str(arg) for arg in group.args] == ["X"])
    def plain(value):
        return None if value is None else str(getattr(value, "value", value))

    timings = [group for group in x.get_groups("timing")
               if plain(group.get("related_pin")) == pin and plain(group.get("when")) == when]
    assert len(timings) == 1, f"{pin} {when}"
    found = timings[0].get_groups(table)[0]
    index_1 = [float(value) for value in found.get_array("index_1")[0]]
    index_2 = [float(value) for value in found.get_array("index_2")[0]]
    return liberty.at(index_1, index_2, found.get_array("values").tolist(), slew, load)


KIT_GROUPS = {("A0", None): None, ("A1", None): None, ("S", (0, 1)): "(!A0 * A1)", ("S", (1, 0)): "(A0 * !A1)"}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_mux_delays_agree_with_the_kit_liberty(corner):
    path = COMMITTED / f"kitpair_{corner}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make kitref writes it")
    found = json.loads(path.read_text())
    assert found["area_um2"] == pytest.approx(18.144)
    compared = 0
    for entry in found["delays"]:
        key = (entry["pin"], (entry["sides"]["A0"], entry["sides"]["A1"]) if entry["pin"] == "S" else None)
        table = f"cell_{entry['output_edge']}"
        kit = kit_delay(corner, entry["pin"], KIT_GROUPS[key], table, found["slew_ns"], found["load_pf"])
        assert entry["delay"] == pytest.approx(kit, rel=AGREEMENT), f"{entry} against the kit's {kit:.4f} ns"
        compared += 1
    assert compared == 2 * len(pair.SIDES)
