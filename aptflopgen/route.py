"""Channel router for the inside of a cell: A* for each net, nets negotiating as in PathFinder."""

import heapq
import itertools
import random
from collections import defaultdict
from dataclasses import dataclass, field

import numpy as np

from .conflicts import ConflictTable
from .devices import Feature, STATIC, metal_checks, via1_features, wire_feature
from .geometry import Plane, centred, too_close

COST_M2_VERTICAL = 2.0
COST_M2_HORIZONTAL = 4.0
COST_VIA = 700
WIRE_HISTORY = 500
PAD_HISTORY = 400
MOVE_COST = 600
PRESENT_START = 0.5
PRESENT_GROWTH = 1.1
# The present cost stops growing here, so that the history, which keeps growing, decides the late rounds;
# without the cap the flops closed for fewer seeds in the same number of rounds.
PRESENT_LIMIT = 200
ROUND_HISTORY = 1
PASS_HISTORY = 2
SELF = -2
NEUTRAL = -3               # owner of the shapes a table entry stands for
LAYERS = ("m1", "m2")
# Each Via1 place is two edges, one a direction of the Metal2 pad, so the search and the conflict
# table weigh a flat pad wherever the upright one comes too near (the band along the VSS edge).
PAD_DIRECTIONS = ("upright", "flat")
VIA_LOOKBACK = 4
ACCESS_SWEEP = 210          # half a Metal2 track pitch of the platform (0.42 um)
PROGRESS_ROUNDS = 10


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
class Choice:
    """A candidate as the search sees it: its conflict-table target, node, whether
    fixed shapes shut it, and the Metal1 places whose history it pays."""
    target: int
    node: int
    shut: bool
    pads: list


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
        self.cut_ids = itertools.count(1_000_000)
        self.state = {name: NetState() for name in self.net_names}
        self.present = PRESENT_START
        self.chosen = {}                    # (net, terminal index) -> Candidate
        self.landings = {}                  # pin -> (x, y)
        self.statistics = Statistics()
        self.progress = None                # called as progress(round, nets in conflict) every PROGRESS_ROUNDS
        self.pin_margin = 2 * rules.margin_metal1
        self.via_pitch = rules.via1_size + rules.via1_space
        self.number_nodes()
        self.history = [0] * self.node_count

    @property
    def terminals(self):
        return self._terminals

    @terminals.setter
    def terminals(self, terminals):
        self._terminals = terminals
        self.table = None

    # nodes and edges

    def number_nodes(self):
        """Nodes are integers, layer by layer, column by column; each node lists its steps
        as (neighbour, edge, base cost), and a step onto a rail only serves the rail's net."""
        xs, ys, rails = self.grid.xs, self.grid.ys, self.grid.rails
        columns, rows = len(xs), len(ys)
        self.places = columns * rows
        self.node_count = len(LAYERS) * self.places
        self.nodes = [(layer, column, row) for layer in LAYERS for column in range(columns) for row in range(rows)]
        self.node_x = [xs[column] for _, column, _ in self.nodes]
        self.node_y = [ys[row] for _, _, row in self.nodes]
        self.edge_keys = []
        self.via_nodes = []                 # edge -> (Metal1 node, Metal2 node), None for a wire
        edges = {}

        def edge_of(key, ends=None):
            found = edges.get(key)
            if found is None:
                found = edges[key] = len(self.edge_keys)
                self.edge_keys.append(key)
                self.via_nodes.append(ends)
            return found

        self.steps = []
        for node, (layer, column, row) in enumerate(self.nodes):
            found = []
            for step_column, step_row in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                next_column, next_row = column + step_column, row + step_row
                if not (0 <= next_column < columns and 0 <= next_row < rows):
                    continue
                if row in rails and (step_column or next_row in rails):
                    continue
                owner = None
                if next_row in rails:
                    if layer != "m1":
                        continue
                    owner = rails[next_row]
                neighbour = (layer, next_column, next_row)
                length = abs(xs[column] - xs[next_column]) + abs(ys[row] - ys[next_row])
                if layer == "m2":
                    length *= COST_M2_HORIZONTAL if step_column else COST_M2_VERTICAL
                edge = edge_of(("wire", layer, min(self.nodes[node], neighbour), max(self.nodes[node], neighbour)))
                found.append((self.node_of(neighbour), edge, length, owner))
            if row not in rails:
                other = "m2" if layer == "m1" else "m1"
                ends = (self.node_of(("m1", column, row)), self.node_of(("m2", column, row)))
                for direction in PAD_DIRECTIONS:
                    found.append((self.node_of((other, column, row)), edge_of(("via", column, row, direction), ends),
                                  COST_VIA, None))
            self.steps.append(found)

    def node_of(self, node):
        layer, column, row = node
        return (LAYERS.index(layer) * len(self.grid.xs) + column) * len(self.grid.ys) + row

    def moves_for(self, net):
        """Each node's steps that fixed shapes leave open to net, found once a net."""
        found = self.move_lists.get(net)
        if found is None:
            net_id = self.net_id[net]
            pin = net_id in self.pin_ids
            open_edges = [not (shut or (margin and pin) or any(owner != net_id for owner in rails))
                          for shut, rails, margin in self.profiles]
            found = self.move_lists[net] = [
                [(neighbour, edge, length, self.via_nodes[edge] is not None) for neighbour, edge, length, rail in steps
                 if (rail is None or rail == net) and open_edges[edge]]
                for steps in self.steps]
        return found

    # fixed shapes

    def add_fixed(self, plane, box, group):
        self.planes[plane].add(box, group, STATIC)
        self.table = None

    def add_rail(self, net, box):
        self.planes["rail"].add(box, self.net_id[net], self.net_id[net])
        self.table = None

    # legality

    def blocked(self, features, net_id):
        """What lies too close: net ids, STATIC for fixed shapes, SELF for this net's
        own cuts or separate poly."""
        return self.blocked_fixed(features, net_id) | self.blocked_wires(features, net_id)

    def fixed_clashes(self, features):
        """(plane, owner) of each fixed shape too close to features, and whether their
        Metal1 comes within the pin margin of a side edge."""
        found = []
        margin = False
        for feature in features:
            if feature.plane == "m1" and (feature.box[0] < self.pin_margin
                                          or feature.box[2] > self.width - self.pin_margin):
                margin = True
            group = -100 if feature.plane in ("via1", "cont") else feature.owner
            for plane, space in feature.checks:
                found += [(plane, owner) for owner in self.planes[plane].clashes(feature.box, space, group)]
        return found, margin

    def blocked_fixed(self, features, net_id):
        clashes, margin = self.fixed_clashes(features)
        found = {STATIC} if margin and net_id in self.pin_ids else set()
        for plane, owner in clashes:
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

    def edge_profile(self, edge):
        """What fixed shapes make of an edge for any net: whether it is shut, the rails it
        comes too near, and whether its Metal1 comes within the pin margin of a side edge."""
        clashes, margin = self.fixed_clashes(self.edge_features(self.edge_keys[edge], NEUTRAL))
        rails = {owner for plane, owner in clashes if plane == "rail"}
        shut = any(plane != "rail" for plane, _ in clashes)
        return shut, rails, margin

    def boxes(self, plane, net_id):
        return self.wires[plane].boxes_of(net_id) if plane in self.wires else []

    def entries(self, plane):
        found = [entry for entry in self.planes[plane].entries() if entry[2] != STATIC]
        if plane in self.wires:
            found += self.wires[plane].entries()
        return found

    # the conflict table

    def ready(self):
        """The conflict table of every edge and contact choice, with what is drawn so far."""
        if self.table is not None:
            return self.table
        table = ConflictTable()
        for key in self.edge_keys:
            table.add_target(self.edge_features(key, NEUTRAL))
        self.profiles = [self.edge_profile(edge) for edge in range(len(self.edge_keys))]
        self.move_lists = {}
        self.edge_found = [None] * len(self.edge_keys)
        self.drawn_edges = {}
        self.estimated = {}
        self.choices = {}
        for net in sorted(self.terminals):
            net_id = self.net_id[net]
            for index, terminal in enumerate(self.terminals[net]):
                found = []
                for candidate in terminal.candidates:
                    shut = bool(self.blocked_fixed(candidate.features, net_id) & {STATIC, SELF})
                    # a place under both the contact's pad and a landing pays twice
                    pads = [self.node_of(("m1",) + place) for feature in candidate.features
                            if feature.plane == "m1" for place in self.places_near(feature.box, self.rules.m1_space)]
                    found.append(Choice(table.add_target(candidate.features), self.node_of(candidate.node), shut,
                                        pads))
                self.choices[net, index] = found
        for net in self.net_names:
            table.draw(self.net_id[net], self.state[net].features)
        self.table = table
        return table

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
        self.table = None

    def places_near(self, box, space):
        grown = sweep_box(box, space)
        return [(column, row) for column, x in enumerate(self.grid.xs) if grown[0] <= x <= grown[2]
                for row, y in enumerate(self.grid.ys) if grown[1] <= y <= grown[3]]

    # wires

    def commit(self, net, features, node=None, found=None):
        """Draw features for net; node is the place that pays when they clash, and found
        the table's affected targets of each feature where they are known."""
        net_id = self.net_id[net]
        place = None if node is None else self.node_of(node) if isinstance(node, tuple) else node
        drawn = []
        for feature in features:
            group = next(self.cut_ids) if feature.plane in ("via1", "cont") else feature.owner
            self.wires[feature.plane].add(feature.box, group, net_id)
            drawn.append(Feature(feature.plane, feature.box, group, feature.checks))
            self.state[net].places.append(place)
        self.state[net].features += drawn
        if self.table is None:
            return
        if found is None:
            self.table.draw(net_id, drawn)
        else:
            self.table.draw_found(net_id, found)

    def rip_up(self, net):
        net_id = self.net_id[net]
        for plane in self.wires.values():
            plane.remove_owner(net_id)
        if self.table is not None:
            self.table.clear(net_id)
        self.state[net] = NetState()

    def edge_features(self, key, net_id):
        if key[0] == "wire":
            _, layer, a, b = key
            xa, ya = self.grid.position(a)
            xb, yb = self.grid.position(b)
            feature = wire_feature(self.rules, layer, xa, ya, xb, yb, net_id)
            if layer == "m2":
                feature = Feature("m2", feature.box, net_id, feature.checks + (("keep", self.rules.m2_space),))
            return [feature]
        _, column, row, direction = key
        features = via1_features(self.rules, self.grid.xs[column], self.grid.ys[row], net_id, 0, direction == "flat")
        return [Feature(f.plane, f.box, f.owner, f.checks + (("keep", self.rules.m2_space),))
                if f.plane == "m2" else f for f in features]

    def estimates(self, targets):
        """Distance from every node to the nearest target place, both layers alike; a net
        looks for the same targets every round, so the distances are kept."""
        key = tuple(sorted(targets))
        found = self.estimated.get(key)
        if found is None:
            found = self.estimated[key] = self.distances(targets)
        return found

    def distances(self, targets):
        points = np.array(sorted({(self.node_x[node], self.node_y[node]) for node in targets}), dtype=np.int64)
        xs = np.array(self.node_x[:self.places], dtype=np.int64)
        ys = np.array(self.node_y[:self.places], dtype=np.int64)
        found = np.abs(xs[:, None] - points[None, :, 0]) + np.abs(ys[:, None] - points[None, :, 1])
        return found.min(axis=1).tolist() * len(LAYERS)

    def search(self, net, sources, targets):
        """Cheapest path from the net's tree to a contact of a pending terminal (A*);
        targets maps a node to its (terminal key, candidate index) pairs. A place other
        nets fought over costs more every round, and sharing one now costs more as the
        rounds of a pass go on."""
        net_id = self.net_id[net]
        self.statistics.searches += 1
        table = self.ready()
        occupied = table.occupied
        blockers = table.blockers
        history = self.history
        present = self.present
        estimate = self.estimates(targets)
        moves = self.moves_for(net)
        own_vias = self.state[net].vias
        node_x, node_y = self.node_x, self.node_y
        least = self.via_pitch
        weight = WIRE_HISTORY
        infinite = float("inf")
        best = [infinite] * self.node_count
        done = bytearray(self.node_count)
        back = [None] * self.node_count
        # the last via within VIA_LOOKBACK steps on the way to each node, which the table cannot see yet
        recent = [None] * self.node_count
        ends = []
        heap = []
        order = 0
        for node in sorted(sources):
            best[node] = 0
            heap.append((estimate[node], order, node))
            order += 1
        heapq.heapify(heap)
        while heap:
            _, _, node = heapq.heappop(heap)
            if node < 0:
                key, index, reached = ends[-1 - node]
                return self.trace(back, reached), key, index
            if done[node]:
                continue
            done[node] = 1
            cost = best[node]
            for key, index in targets.get(node, ()):
                price = self.candidate_price(net, key, index)
                if price is not None:
                    ends.append((key, index, node))
                    heapq.heappush(heap, (cost + price, order, -len(ends)))
                    order += 1
            last = recent[node]
            for neighbour, edge, step, is_via in moves[node]:
                if done[neighbour]:
                    continue
                if is_via and last is not None and max(abs(node_x[last[0]] - node_x[node]),
                                                       abs(node_y[last[0]] - node_y[node])) < least:
                    continue
                others = 0
                if not (is_via and edge in own_vias) and occupied[edge]:
                    others, shut = blockers(edge, net_id)
                    if shut:
                        continue
                total = cost + (step + weight * history[neighbour]) * (1 + present * others)
                if total < best[neighbour]:
                    best[neighbour] = total
                    back[neighbour] = (node, edge)
                    if is_via:
                        recent[neighbour] = (node, 1)
                    elif last is not None and last[1] < VIA_LOOKBACK:
                        recent[neighbour] = (last[0], last[1] + 1)
                    else:
                        recent[neighbour] = None
                    heapq.heappush(heap, (total + estimate[neighbour], order, neighbour))
                    order += 1
        return None

    def candidate_price(self, net, key, index):
        """Price of standing a contact here now, or None where it cannot stand."""
        table = self.ready()
        choice = self.choices[key][index]
        if choice.shut:
            return None
        others, shut = table.blockers(choice.target, self.net_id[net])
        if shut:
            return None
        candidate = self.terminals[net][key[1]].candidates[index]
        previous = self.chosen.get(key)
        moved = previous is not None and previous.node != candidate.node
        extra = sum(self.history[place] for place in choice.pads)
        return (candidate.cost + 1 + MOVE_COST * moved + PAD_HISTORY * extra) * (1 + self.present * others)

    def trace(self, back, node):
        path = []
        while back[node] is not None:
            previous, edge = back[node]
            path.append((previous, node, edge))
            node = previous
        path.reverse()
        return path

    def route_net(self, net):
        """Join one contact of every terminal of net; the terminal left unreached, or None."""
        self.ready()
        state = self.state[net]
        keys = [(net, index) for index in range(len(self.terminals.get(net, [])))]
        keys.sort(key=lambda key: (not self.terminals[net][key[1]].landing, key))
        rail_nodes = [self.node_of(("m1", column, row)) for row, owner in sorted(self.grid.rails.items())
                      if owner == net for column in range(len(self.grid.xs))]
        pending = list(keys)
        if rail_nodes:
            state.nodes.update(rail_nodes)
        else:
            key = pending.pop(0)
            options = []
            for index, choice in enumerate(self.choices[key]):
                price = self.candidate_price(net, key, index)
                if price is not None:
                    options.append((price, choice.node, index))
            if not options:
                return key
            self.stand(net, key, min(options)[2])
        while pending:
            targets = defaultdict(list)
            for key in pending:
                for index, choice in enumerate(self.choices[key]):
                    targets[choice.node].append((key, index))
            sources = set(state.nodes)
            for edge in state.vias:
                sources.update(self.via_nodes[edge])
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
        node = self.node_of(candidate.node)
        self.commit(net, candidate.features, node)
        self.chosen[key] = candidate
        self.state[net].nodes.add(node)
        if terminal.landing:
            x, y = self.grid.position(candidate.node)
            keep = centred(x, y, rules.via1_m2_short + 2 * ACCESS_SWEEP, rules.via1_m2_long)
            self.commit(net, [Feature("keep", keep, self.net_id[net], ())], node)
            self.landings[net] = (x, y)

    def lay_path(self, net, path):
        state = self.state[net]
        net_id = self.net_id[net]
        table = self.ready()
        for previous, node, edge in path:
            if self.via_nodes[edge] is not None:
                if edge in state.vias:
                    continue
                state.vias.add(edge)
            features = self.drawn_edges.get((edge, net_id))
            if features is None:
                features = self.drawn_edges[edge, net_id] = self.edge_features(self.edge_keys[edge], net_id)
            found = self.edge_found[edge]
            if found is None:
                found = self.edge_found[edge] = table.merged(features)
            self.commit(net, features, node, found)
            state.nodes.add(previous)
            state.nodes.add(node)

    def conflicts(self):
        """Places where wires of two nets lie too close, by net; read from the planes,
        so a wrong conflict table shows here as a clash that does not go away."""
        found = defaultdict(set)
        for net in self.net_names:
            net_id = self.net_id[net]
            for feature, place in zip(self.state[net].features, self.state[net].places):
                for other in sorted(self.blocked_wires([feature], net_id) - {SELF, STATIC}):
                    found[net].add(place)
                    found[self.net_names[other]].add(place)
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
                    shut[net].update(choice.node for choice in self.choices[missed])
            clashing = self.conflicts()
            for net, places in shut.items():
                clashing[net] |= places
            self.statistics.trace.append(sum(len(places) for places in clashing.values()))
            if not clashing:
                return {}
            if self.progress and self.statistics.routing_rounds % PROGRESS_ROUNDS == 0:
                self.progress(self.statistics.routing_rounds, len(clashing))
            self.congest(clashing, ROUND_HISTORY)
            self.present = min(self.present * PRESENT_GROWTH, PRESENT_LIMIT)
        return clashing

    def run(self, order, pad_rounds, rounds, seed=0):
        """Passes of negotiation, each from a fresh start of the present cost and keeping
        the history of every earlier round, so contacts and wires both move off the places
        that stay congested. Cells are built in one long pass, since restarts closed fewer
        seeds in the same number of rounds."""
        self.prepare_landings()
        clashing = {}
        for _ in range(pad_rounds):
            self.statistics.pad_rounds += 1
            clashing = self.route_pass(order, rounds, seed)
            self.statistics.clashes.append(sorted((net, sorted(self.shown(places)))
                                                  for net, places in clashing.items()))
            if not clashing:
                return
            self.congest(clashing, PASS_HISTORY)
        worst = max(sorted(clashing), key=lambda net: len(clashing[net]))
        raise RouteError(worst, f"still clashes after {pad_rounds} pad rounds of {rounds} routing rounds "
                                f"at {sorted(self.shown(clashing[worst]))}")

    def shown(self, places):
        return [self.nodes[place] for place in places if place is not None]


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
