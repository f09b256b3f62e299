"""The router's conflict table: which edges and contact choices each drawn shape comes too close to."""

from collections import defaultdict

from .geometry import too_close

NET_PLANES = ("m1", "m2", "keep")
HARD_PLANES = ("poly", "cont")
CUT_PLANES = ("via1", "cont")
BIN = 640

# One count a net and target holds all three kinds of clash, each in its own field.
SHARED = 1              # metal of two nets, which negotiation may share for a while
CUT = 1 << 20           # a cut, or poly of another gate, too near: the net's own shapes break it too
HARD = 1 << 40          # a contact cut or poly of another net, which never stands


def item_key(feature):
    """Shapes of one group may touch: metal of one net, poly of one gate; cuts never."""
    if feature.plane in CUT_PLANES:
        group = "cut"
    elif feature.plane == "poly":
        group = feature.owner
    else:
        group = None
    return (feature.plane, feature.box, feature.checks, group)


def clash_kind(first, second):
    """SHARED, CUT or HARD for two items that come too close in either direction, else 0."""
    plane_a, box_a, checks_a, group_a = first
    plane_b, box_b, checks_b, group_b = second
    space = -1
    for plane, value in checks_a:
        if plane == plane_b and value > space:
            space = value
    for plane, value in checks_b:
        if plane == plane_a and value > space:
            space = value
    if space < 0 or not too_close(box_a, box_b, space):
        return 0
    if plane_a in NET_PLANES and plane_b in NET_PLANES:
        return SHARED
    if plane_a == "poly" and plane_b == "poly" and group_a == group_b:
        return 0
    if plane_a in HARD_PLANES and plane_b in HARD_PLANES:
        return HARD
    return CUT


class ConflictTable:
    """Every edge or contact choice the search can take is a target made of items (shapes).
    A drawn shape adds its kind of clash to the count of its net at each target it comes
    too close to, so the search reads a count instead of querying geometry."""

    def __init__(self):
        self.items = {}                     # item key -> item
        self.keys = []                      # item -> key
        self.targets_of = []                # item -> targets holding it
        self.bins = defaultdict(list)       # (plane, column, row) -> items
        self.reach = defaultdict(int)       # (item plane, checked plane) -> largest space
        self.occupied = []                  # target -> {net: packed count}
        self.affected = {}                  # drawn item key -> [(target, kind)]
        self.held = defaultdict(list)       # net -> affected lists of its drawn shapes

    def add_target(self, features):
        target = len(self.occupied)
        for feature in features:
            key = item_key(feature)
            item = self.items.get(key)
            if item is None:
                item = self.add_item(key)
            if not self.targets_of[item] or self.targets_of[item][-1] != target:
                self.targets_of[item].append(target)
        self.occupied.append({})
        return target

    def add_item(self, key):
        item = self.items[key] = len(self.keys)
        self.keys.append(key)
        self.targets_of.append([])
        plane, box, checks, _ = key
        for column in range(box[0] // BIN, box[2] // BIN + 1):
            for row in range(box[1] // BIN, box[3] // BIN + 1):
                self.bins[plane, column, row].append(item)
        for checked, space in checks:
            if space > self.reach[plane, checked]:
                self.reach[plane, checked] = space
        return item

    def affects(self, key):
        """Targets that a drawn shape comes too close to, each with the worst kind."""
        found = self.affected.get(key)
        if found is not None:
            return found
        plane, box, checks, _ = key
        spaces = defaultdict(int)
        for checked, space in checks:
            spaces[checked] = max(spaces[checked], space)
        for (other, checked), space in self.reach.items():
            if checked == plane:
                spaces[other] = max(spaces[other], space)
        kinds = {}
        for other in sorted(spaces):
            space = spaces[other]
            seen = set()
            for column in range((box[0] - space) // BIN, (box[2] + space) // BIN + 1):
                for row in range((box[1] - space) // BIN, (box[3] + space) // BIN + 1):
                    for item in self.bins.get((other, column, row), ()):
                        if item in seen:
                            continue
                        seen.add(item)
                        kind = clash_kind(key, self.keys[item])
                        if not kind:
                            continue
                        for target in self.targets_of[item]:
                            if kind > kinds.get(target, 0):
                                kinds[target] = kind
        found = self.affected[key] = sorted(kinds.items())
        return found

    def draw(self, net, features):
        self.draw_found(net, [self.affects(item_key(feature)) for feature in features])

    def draw_found(self, net, lists):
        """Draw shapes whose affected targets are known already."""
        occupied = self.occupied
        held = self.held[net]
        for found in lists:
            held.append(found)
            for target, kind in found:
                counts = occupied[target]
                counts[net] = counts.get(net, 0) + kind

    def clear(self, net):
        occupied = self.occupied
        for found in self.held.pop(net, ()):
            for target, kind in found:
                counts = occupied[target]
                left = counts[net] - kind
                if left:
                    counts[net] = left
                else:
                    del counts[net]

    def merged(self, features):
        """The affected targets of several shapes drawn together, as one list."""
        total = {}
        for feature in features:
            for target, kind in self.affects(item_key(feature)):
                total[target] = total.get(target, 0) + kind
        return [sorted(total.items())]

    def blockers(self, target, net):
        """Other nets too close to a target, and whether the target cannot stand at all:
        a cut or poly clash with the net's own shapes, or a hard clash with another net's."""
        others = 0
        shut = False
        for owner, count in self.occupied[target].items():
            if owner == net:
                if count >= CUT:
                    shut = True
            else:
                others += 1
                if count >= HARD:
                    shut = True
        return others, shut
