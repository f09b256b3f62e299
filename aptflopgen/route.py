"""Channel router for the inside of a cell.

Each net is joined by A* on a grid of tracks, and each of its terminals takes
one of its legal contacts on the way, so contacts move with the wires. Nets
negotiate for space as in PathFinder: sharing costs more every round, and the
places that stay congested keep a history that every later round pays.
Only metal is negotiated: a contact whose cut or poly comes too near another
net's cut or poly never stands.
"""

import heapq
import itertools
import random
from collections import defaultdict
from dataclasses import dataclass, field

from .devices import Feature, STATIC, metal_checks, via1_features, wire_feature
from .geometry import Plane, centred, too_close

COST_M2_VERTICAL = 2.0
COST_M2_HORIZONTAL = 4.0
COST_VIA = 700
WIRE_HISTORY = 500
PAD_HISTORY = 400
MOVE_COST = 600
PRESENT_START = 0.5
PRESENT_GROWTH = 1.4
SELF = -2
ACCESS_SWEEP = 210          # half a Metal2 track pitch of the platform (0.42 um)


class RouteError(Exception):
    def __init__(self, net, reason):
        super().__init__(f"cannot route net {net}: {reason}")
        self.net = net


@dataclass
class Candidate:
    node: tuple                 # (layer, column, row)
    features: list
    cost: int = 0


@dataclass
class Terminal:
    net: str
    name: str
    candidates: list
    slot: int = None
    landing: bool = False


@dataclass
class Grid:
    xs: list
    ys: list
    rails: dict                 # row index -> net that owns the rail there

    def position(self, node):
        _, column, row = node
        return self.xs[column], self.ys[row]


@dataclass
class NetState:
    features: list = field(default_factory=list)
    places: list = field(default_factory=list)
    nodes: set = field(default_factory=set)
    vias: set = field(default_factory=set)


@dataclass
class Statistics:
    pad_rounds: int = 0
    routing_rounds: int = 0
    searches: int = 0
    clashes: list = field(default_factory=list)     # clashing places after each pass
    trace: list = field(default_factory=list)       # clashing places after each round


def sweep_box(box, space):
    return (box[0] - space, box[1] - space, box[2] + space, box[3] + space)


class Router:
    def __init__(self, rules, grid, nets, terminals, width, pins=()):
        self.rules = rules
        self.grid = grid
        self.width = width
        self.net_names = sorted(nets)
        self.net_id = {name: index for index, name in enumerate(self.net_names)}
        self.terminals = terminals          # net -> [Terminal]
        self.pins = sorted(pins)
        self.pin_ids = {self.net_id[pin] for pin in self.pins}
        self.planes = {name: Plane(name) for name in
                       ("m1", "m2", "via1", "cont", "poly", "activ", "rail", "keep")}
        self.wires = {name: Plane(name) for name in ("m1", "m2", "via1", "cont", "poly", "keep")}
        self.fixed_cache = {}
        self.move_cache = {}
        self.cut_ids = itertools.count(1_000_000)
        self.history = defaultdict(int)
        self.state = {name: NetState() for name in self.net_names}
        self.present = PRESENT_START
        self.chosen = {}                    # (net, terminal index) -> Candidate
        self.landings = {}                  # pin -> (x, y)
        self.statistics = Statistics()
        self.pin_margin = 2 * rules.margin_metal1

    # fixed shapes

    def add_fixed(self, plane, box, group):
        self.planes[plane].add(box, group, STATIC)

    def add_rail(self, net, box):
        self.planes["rail"].add(box, self.net_id[net], self.net_id[net])

    # legality

    def blocked(self, features, net_id):
        """What lies too close: net ids, STATIC for fixed shapes, SELF for this net's
        own cuts or separate poly."""
        return self.blocked_fixed(features, net_id) | self.blocked_wires(features, net_id)

    def blocked_fixed(self, features, net_id):
        found = set()
        for feature in features:
            if feature.plane == "m1" and net_id in self.pin_ids:
                if feature.box[0] < self.pin_margin or feature.box[2] > self.width - self.pin_margin:
                    found.add(STATIC)
            group = -100 if feature.plane in ("via1", "cont") else feature.owner
            for plane, space in feature.checks:
                for owner in self.planes[plane].clashes(feature.box, space, group):
                    if plane == "rail":
                        found.add(SELF if owner == net_id else STATIC)
                    elif owner == net_id:
                        found.add(SELF)
                    else:
                        found.add(owner)
        return found

    def blocked_wires(self, features, net_id):
        found = set()
        for feature in features:
            group = -100 if feature.plane in ("via1", "cont") else feature.owner
            for plane, space in feature.checks:
                if plane not in self.wires:
                    continue
                for owner in self.wires[plane].clashes(feature.box, space, group):
                    found.add(SELF if owner == net_id else owner)
        return found

    def cut_or_poly_clash(self, features, net_id):
        """Whether a contact cut or poly shape lies too near another net's cut or poly."""
        for feature in features:
            if feature.plane not in ("poly", "cont"):
                continue
            group = -100 if feature.plane == "cont" else feature.owner
            for plane, space in feature.checks:
                if plane not in ("poly", "cont"):
                    continue
                owners = self.wires[plane].clashes(feature.box, space, group)
                if any(owner != net_id for owner in owners):
                    return True
        return False

    def boxes(self, plane, net_id):
        return self.wires[plane].boxes_of(net_id) if plane in self.wires else []

    def entries(self, plane):
        found = [entry for entry in self.planes[plane].entries() if entry[2] != STATIC]
        if plane in self.wires:
            found += self.wires[plane].entries()
        return found

    # contacts

    def landing_pad(self, pin, candidate):
        rules = self.rules
        x, y = self.grid.position(candidate.node)
        return Feature("m1", centred(x, y, rules.via1_m1_short, rules.via1_m1_long), self.net_id[pin],
                       metal_checks(rules, "m1"))

    def prepare_landings(self):
        """Each signal pin gets a Via1 landing on the contacts of one of its terminals,
        so that contact choice keeps other nets' contacts clear of it."""
        for pin in self.pins:
            net_id = self.net_id[pin]
            best = None
            for index, terminal in enumerate(self.terminals[pin]):
                kept = []
                for candidate in terminal.candidates:
                    pad = self.landing_pad(pin, candidate)
                    # blocked() also keeps a pin's Metal1 twice margin_metal1 from the side edges
                    if self.blocked([pad], net_id) & {STATIC, SELF}:
                        continue
                    kept.append(Candidate(candidate.node, candidate.features + [pad], candidate.cost))
                if kept and (best is None or len(kept) > len(best[1])):
                    best = (index, kept)
            if best is None:
                raise RouteError(pin, "pin has no place for a Via1 landing")
            index, kept = best
            terminal = self.terminals[pin][index]
            self.terminals[pin][index] = Terminal(terminal.net, terminal.name, kept, terminal.slot, True)

    def places_near(self, box, space):
        grown = sweep_box(box, space)
        return [(column, row) for column, x in enumerate(self.grid.xs) if grown[0] <= x <= grown[2]
                for row, y in enumerate(self.grid.ys) if grown[1] <= y <= grown[3]]

    # wires

    def commit(self, net, features, node=None):
        net_id = self.net_id[net]
        place = node
        for feature in features:
            group = next(self.cut_ids) if feature.plane in ("via1", "cont") else feature.owner
            self.wires[feature.plane].add(feature.box, group, net_id)
            self.state[net].features.append(Feature(feature.plane, feature.box, group, feature.checks))
            self.state[net].places.append(place)

    def rip_up(self, net):
        net_id = self.net_id[net]
        for plane in self.wires.values():
            plane.remove_owner(net_id)
        self.state[net] = NetState()

    def moves(self, node, net):
        """Steps from node as (neighbour, edge key, base cost), the same every round."""
        found = self.move_cache.get((node, net))
        if found is None:
            found = list(self.steps(node, net))
            self.move_cache[node, net] = found
        return found

    def steps(self, node, net):
        layer, column, row = node
        rails = self.grid.rails
        xa, ya = self.grid.position(node)
        for step_column, step_row in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            next_column, next_row = column + step_column, row + step_row
            if not (0 <= next_column < len(self.grid.xs) and 0 <= next_row < len(self.grid.ys)):
                continue
            if row in rails and (step_column or next_row in rails):
                continue
            if next_row in rails and (rails[next_row] != net or layer != "m1"):
                continue
            neighbour = (layer, next_column, next_row)
            xb, yb = self.grid.position(neighbour)
            length = abs(xa - xb) + abs(ya - yb)
            if layer == "m2":
                length *= COST_M2_HORIZONTAL if step_column else COST_M2_VERTICAL
            yield neighbour, ("wire", layer, min(node, neighbour), max(node, neighbour)), length
        if row not in rails:
            other = "m2" if layer == "m1" else "m1"
            yield (other, column, row), ("via", column, row), COST_VIA

    def edge_features(self, key, net_id):
        if key[0] == "wire":
            _, layer, a, b = key
            xa, ya = self.grid.position(a)
            xb, yb = self.grid.position(b)
            feature = wire_feature(self.rules, layer, xa, ya, xb, yb, net_id)
            if layer == "m2":
                feature = Feature("m2", feature.box, net_id, feature.checks + (("keep", self.rules.m2_space),))
            return [feature]
        _, column, row = key
        features = via1_features(self.rules, self.grid.xs[column], self.grid.ys[row], net_id, 0)
        return [Feature(f.plane, f.box, f.owner, f.checks + (("keep", self.rules.m2_space),))
                if f.plane == "m2" else f for f in features]

    def price(self, base, place, blockers):
        """A place other nets fought over costs more every round, and sharing one now
        costs more as the rounds of a pass go on."""
        return (base + WIRE_HISTORY * self.history[place]) * (1 + self.present * len(blockers))

    def search(self, net, sources, targets):
        """Cheapest path from the net's tree to a contact of a pending terminal (A*);
        targets maps a node to its (terminal key, candidate index) pairs."""
        net_id = self.net_id[net]
        self.statistics.searches += 1
        order = itertools.count()
        points = sorted({self.grid.position(node) for node in targets})

        near = {}

        def estimate(node):
            place = node[1:]
            found = near.get(place)
            if found is None:
                x, y = self.grid.position(node)
                found = near[place] = min(abs(x - tx) + abs(y - ty) for tx, ty in points)
            return found

        heap = []
        best = {}
        back = {}
        for node in sorted(sources):
            best[node] = 0
            heapq.heappush(heap, (estimate(node), next(order), node))
        done = set()
        while heap:
            finish, _, node = heapq.heappop(heap)
            if node[0] == "end":
                _, key, index, reached = node
                return self.trace(back, reached), key, index
            if node in done:
                continue
            done.add(node)
            cost = best[node]
            for key, index in targets.get(node, ()):
                price = self.candidate_price(net, key, index)
                if price is not None:
                    heapq.heappush(heap, (cost + price, next(order), ("end", key, index, node)))
            for neighbour, edge, step in self.moves(node, net):
                if neighbour in done:
                    continue
                if edge[0] == "via" and self.via_too_near(back, node, edge):
                    continue
                blockers = self.edge_blockers(edge, net, net_id)
                if blockers & {STATIC, SELF}:
                    continue
                total = cost + self.price(step, neighbour, blockers)
                if total < best.get(neighbour, float("inf")):
                    best[neighbour] = total
                    back[neighbour] = (node, edge)
                    heapq.heappush(heap, (total + estimate(neighbour), next(order), neighbour))
        return None

    def candidate_price(self, net, key, index):
        """Price of standing a contact here now, or None where it cannot stand."""
        net_id = self.net_id[net]
        candidate = self.terminals[net][key[1]].candidates[index]
        cached = self.fixed_cache.get(("pad", key, index))
        if cached is None:
            cached = self.blocked_fixed(candidate.features, net_id)
            self.fixed_cache[("pad", key, index)] = cached
        if cached & {STATIC, SELF}:
            return None
        blockers = cached | self.blocked_wires(candidate.features, net_id)
        if blockers & {STATIC, SELF}:
            return None
        if self.cut_or_poly_clash(candidate.features, net_id):
            return None
        previous = self.chosen.get(key)
        moved = previous is not None and previous.node != candidate.node
        extra = sum(self.history[("m1", column, row)] for column, row in self.pad_places(key, index))
        return (candidate.cost + 1 + MOVE_COST * moved + PAD_HISTORY * extra) * (1 + self.present * len(blockers))

    def pad_places(self, key, index):
        found = self.fixed_cache.get(("places", key, index))
        if found is None:
            candidate = self.terminals[key[0]][key[1]].candidates[index]
            found = []
            for feature in candidate.features:
                if feature.plane == "m1":
                    found += self.places_near(feature.box, self.rules.m1_space)
            self.fixed_cache[("places", key, index)] = found
        return found

    def edge_blockers(self, key, net, net_id):
        if key[0] == "via" and (key[1], key[2]) in self.state[net].vias:
            return set()
        cached = self.fixed_cache.get((key, net_id))
        if cached is None:
            features = self.edge_features(key, net_id)
            cached = (features, self.blocked_fixed(features, net_id))
            self.fixed_cache[(key, net_id)] = cached
        features, fixed = cached
        if fixed & {STATIC, SELF}:
            return fixed
        return fixed | self.blocked_wires(features, net_id)

    def via_too_near(self, back, node, key):
        """A new via too close to the last via on the way here, which the planes cannot see yet."""
        x, y = self.grid.xs[key[1]], self.grid.ys[key[2]]
        least = self.rules.via1_size + self.rules.via1_space
        for _ in range(4):
            if node not in back:
                return False
            node, previous_key = back[node]
            if previous_key[0] == "via":
                px, py = self.grid.xs[previous_key[1]], self.grid.ys[previous_key[2]]
                return max(abs(px - x), abs(py - y)) < least
        return False

    def trace(self, back, node):
        path = []
        while node in back:
            previous, key = back[node]
            path.append((previous, node, key))
            node = previous
        path.reverse()
        return path

    def route_net(self, net):
        """Join one contact of every terminal of net; the terminal left unreached, or None."""
        state = self.state[net]
        keys = [(net, index) for index in range(len(self.terminals.get(net, [])))]
        keys.sort(key=lambda key: (not self.terminals[net][key[1]].landing, key))
        rail_nodes = [("m1", column, row) for row, owner in sorted(self.grid.rails.items()) if owner == net
                      for column in range(len(self.grid.xs))]
        pending = list(keys)
        if rail_nodes:
            state.nodes.update(rail_nodes)
        else:
            key = pending.pop(0)
            options = []
            for index, candidate in enumerate(self.terminals[net][key[1]].candidates):
                price = self.candidate_price(net, key, index)
                if price is not None:
                    options.append((price, candidate.node, index))
            if not options:
                return key
            self.stand(net, key, min(options)[2])
        while pending:
            targets = defaultdict(list)
            for key in pending:
                for index, candidate in enumerate(self.terminals[net][key[1]].candidates):
                    targets[candidate.node].append((key, index))
            sources = set(state.nodes)
            for column, row in state.vias:
                sources.add(("m1", column, row))
                sources.add(("m2", column, row))
            result = self.search(net, sources, targets)
            if result is None:
                return pending[0]
            path, key, index = result
            self.lay_path(net, path)
            self.stand(net, key, index)
            pending.remove(key)
        return None

    def stand(self, net, key, index):
        """Draw the contact of a terminal, and for a pin's landing keep other Metal2 off."""
        rules = self.rules
        terminal = self.terminals[net][key[1]]
        candidate = terminal.candidates[index]
        self.commit(net, candidate.features, candidate.node)
        self.chosen[key] = candidate
        self.state[net].nodes.add(candidate.node)
        if terminal.landing:
            x, y = self.grid.position(candidate.node)
            keep = centred(x, y, rules.via1_m2_short + 2 * ACCESS_SWEEP, rules.via1_m2_long)
            self.commit(net, [Feature("keep", keep, self.net_id[net], ())], candidate.node)
            self.landings[net] = (x, y)

    def lay_path(self, net, path):
        state = self.state[net]
        net_id = self.net_id[net]
        for previous, node, key in path:
            features = self.edge_features(key, net_id)
            if key[0] == "via":
                if (key[1], key[2]) in state.vias:
                    continue
                state.vias.add((key[1], key[2]))
            self.commit(net, features, node)
            state.nodes.add(previous)
            state.nodes.add(node)

    def conflicts(self):
        """Places where wires of two nets lie too close, by net."""
        found = defaultdict(set)
        for net in self.net_names:
            net_id = self.net_id[net]
            for feature, node in zip(self.state[net].features, self.state[net].places):
                for other in sorted(self.blocked([feature], net_id) - {SELF, STATIC}):
                    found[net].add(node)
                    found[self.net_names[other]].add(node)
        return found

    def congest(self, clashing, weight):
        """Every later round pays more for the places that clashed."""
        for places in clashing.values():
            for place in places:
                if place is not None:
                    self.history[place] += weight

    def route_pass(self, order, rounds, seed=0):
        """Negotiated routing of every net, every round; a terminal that finds no path
        counts as congested at each of its contact places."""
        self.present = PRESENT_START
        clashing = {}
        for _ in range(rounds):
            self.statistics.routing_rounds += 1
            # a fixed seed a round, so nets take turns going first and builds repeat;
            # seed picks another series of turns (a build has at most a few hundred rounds)
            turn = list(order)
            random.Random(1000 * seed + self.statistics.routing_rounds).shuffle(turn)
            shut = defaultdict(set)
            for net in turn:
                self.rip_up(net)
                missed = self.route_net(net)
                if missed is not None:
                    shut[net].update(candidate.node for candidate in self.terminals[net][missed[1]].candidates)
            clashing = self.conflicts()
            for net, places in shut.items():
                clashing[net] |= places
            self.statistics.trace.append(sum(len(places) for places in clashing.values()))
            if not clashing:
                return {}
            self.congest(clashing, 1)
            self.present *= PRESENT_GROWTH
        return clashing

    def run(self, order, pad_rounds, rounds, seed=0):
        """Pad rounds: negotiation from a fresh start of the present cost, keeping the
        history of every earlier round, so contacts and wires both move off the places
        that stay congested."""
        self.prepare_landings()
        clashing = {}
        for _ in range(pad_rounds):
            self.statistics.pad_rounds += 1
            clashing = self.route_pass(order, rounds, seed)
            self.statistics.clashes.append(sorted((net, sorted(places)) for net, places in clashing.items()))
            if not clashing:
                return
            self.congest(clashing, 2)
        worst = max(sorted(clashing), key=lambda net: len(clashing[net]))
        raise RouteError(worst, f"still clashes after {pad_rounds} pad rounds of {rounds} routing rounds "
                                f"at {sorted(clashing[worst])}")


# Split gates

PAD_PLANES = ("m1", "cont", "poly")


def can_stand_together(first, second):
    """Whether two contacts of different terminals keep every Metal1, cut and poly
    spacing from each other; shapes of one owner may touch."""
    for a, b in ((first, second), (second, first)):
        for feature in a.features:
            for plane, space in feature.checks:
                if plane not in PAD_PLANES:
                    continue
                for other in b.features:
                    if other.plane != plane:
                        continue
                    if feature.plane in ("m1", "poly") and other.owner == feature.owner:
                        continue
                    if too_close(feature.box, other.box, space):
                        return False
    return True
