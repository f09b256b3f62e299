from aptflopgen.geometry import Plane


def test_clash_at_and_one_nanometre_inside_space():
    plane = Plane("m1")
    plane.add((0, 0, 160, 160), 1, 1)
    assert plane.clashes((340, 0, 500, 160), 180, 2) == []
    assert plane.clashes((339, 0, 499, 160), 180, 2) == [1]
    assert plane.clashes((0, 339, 160, 499), 180, 2) == [1]
    # corners are taken square, as the spacing planes take them
    assert plane.clashes((339, 339, 499, 499), 180, 2) == [1]


def test_own_group_is_ignored_and_removed_owner_is_gone():
    plane = Plane("m1")
    plane.add((0, 0, 160, 160), 1, 1)
    plane.add((0, 300, 160, 460), 7, 2)
    assert plane.clashes((0, 0, 160, 160), 180, 1) == [2]
    plane.remove_owner(2)
    assert plane.clashes((0, 0, 160, 160), 180, 1) == []
    assert plane.boxes_of(2) == []


def test_long_and_negative_shapes_are_found_in_every_bin():
    plane = Plane("m1")
    plane.add((-900, -80, 13000, 80), 3, 3)
    for x in (-800, 0, 640, 6400, 12900):
        assert set(plane.clashes((x, 200, x + 100, 300), 180, 4)) == {3}
    assert plane.clashes((0, 261, 100, 300), 180, 4) == []


def test_order_of_shapes_survives_removal():
    plane = Plane("m1")
    for index in range(10):
        plane.add((index * 1000, 0, index * 1000 + 100, 100), index % 3, index % 3)
    for owner in (0, 2):
        plane.remove_owner(owner)
    assert plane.boxes_of(1) == [(1000, 0, 1100, 100), (4000, 0, 4100, 100), (7000, 0, 7100, 100)]
    assert [entry[2] for entry in plane.entries()] == [1, 1, 1]
