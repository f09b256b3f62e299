"""Channel router for the inside of a cell.

Nets are routed one at a time on a grid of tracks: every diffusion and gate
column, and rows at half the Metal1 pitch from rail to rail, so trunks can run
over the diffusion between contact columns. Metal1 goes both ways and Metal2
costs more, so it is taken where Metal1 is full. Each step is checked against
what is already drawn, layer by layer; a net that finds no legal path rips up
the nets in its way, and the whole run stops after a fixed count of attempts.
"""

import heapq
import itertools
from collections import defaultdict, deque
from dataclasses import dataclass, field

from .devices import ACTIV_OWNER, Feature, STATIC, via1_features, wire_feature
from .geometry import Plane

LAYERS = ("m1", "m2")
COST_M2 = 2.0
COST_VIA = 700
COST_BLOCKED = 20000
HISTORY = 400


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
    chosen: list = field(default_factory=list)   # (terminal, candidate)


SELF = -2


class Router:
    def __init__(self, rules, grid, nets, terminals, max_attempts=None):
        self.rules = rules
        self.grid = grid
        self.net_names = list(nets)
        self.net_id = {name: index for index, name in enumerate(self.net_names)}
        self.terminals = terminals          # net -> [Terminal]
        self.planes = {name: Plane(name) for name in ("m1", "m2", "via1", "cont", "poly", "activ", "rail")}
        self.cut_ids = itertools.count(1_000_000)
        self.history = defaultdict(int)
        self.state = {name: NetState() for name in self.net_names}
        self.attempts = 0
        self.max_attempts = max_attempts if max_attempts is not None else 40 * max(1, len(self.net_names))
        self.max_rounds = 40
        self.present = 0.5
        self.rounds = 0

    # fixed shapes

    def add_fixed(self, plane, box, group):
        self.planes[plane].add(box, group, STATIC)

    def add_rail(self, net, box):
        self.planes["rail"].add(box, self.net_id[net], self.net_id[net])

    # legality

    def blocked(self, features, net_id):
        """What lies too close: net ids, STATIC for fixed shapes, SELF for this net's own cuts or pads."""
        found = set()
        for feature in features:
            group = -100 if feature.plane in ("via1", "cont") else feature.owner
            for plane, space in feature.checks:
                found.update(self.planes[plane].clashes(feature.box, space, group).tolist())
        if net_id in found:
            found.discard(net_id)
            found.add(SELF)
        return found

    # drawing and ripping up

    def commit(self, net, features, node=None):
        net_id = self.net_id[net]
        place = node[1:] if node is not None else None
        for feature in features:
            group = next(self.cut_ids) if feature.plane in ("via1", "cont") else feature.owner
            self.planes[feature.plane].add(feature.box, group, net_id)
            self.state[net].features.append(Feature(feature.plane, feature.box, group, feature.checks))
            self.state[net].places.append(place)

    def rip_up(self, net):
        net_id = self.net_id[net]
        for plane in self.planes.values():
            if plane.name != "rail":
                plane.remove_owner(net_id)
        self.state[net] = NetState()

    # search

    def moves(self, node, net):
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
            yield neighbour, ("wire", layer, min(node, neighbour), max(node, neighbour)), \
                length * (COST_M2 if layer == "m2" else 1.0)
        if row not in rails:
            other = "m2" if layer == "m1" else "m1"
            yield (other, column, row), ("via", column, row), COST_VIA

    def edge_features(self, key, net_id):
        if key[0] == "wire":
            _, layer, a, b = key
            xa, ya = self.grid.position(a)
            xb, yb = self.grid.position(b)
            return [wire_feature(self.rules, layer, xa, ya, xb, yb, net_id)]
        _, column, row = key
        return via1_features(self.rules, self.grid.xs[column], self.grid.ys[row], net_id, 0)

    def edge_blockers(self, key, net, net_id):
        if key[0] == "via" and (key[1], key[2]) in self.state[net].vias:
            return set()
        return self.blocked(self.edge_features(key, net_id), net_id)

    def estimate(self, targets):
        points = [self.grid.position(node) for node in targets]
        def distance(node):
            x, y = self.grid.position(node)
            return min(abs(x - tx) + abs(y - ty) for tx, ty in points)
        return distance

    def penalty(self, blockers):
        return COST_BLOCKED * self.present * len(blockers)

    def search(self, net, sources, targets):
        """Cheapest path from any source node to a target candidate (A*). Other nets'
        shapes may be crossed at a price that grows every round; fixed shapes and this
        net's own cuts may not."""
        net_id = self.net_id[net]
        order = itertools.count()
        estimate = self.estimate(targets)
        heap = []
        best = {}
        back = {}
        for node, cost in sources.items():
            best[node] = cost
            heapq.heappush(heap, (cost + estimate(node), next(order), node))
        done = set()
        while heap:
            _, _, node = heapq.heappop(heap)
            if node in done:
                continue
            done.add(node)
            cost = best[node]
            for terminal, candidate in targets.get(node, ()):
                blockers = self.blocked(candidate.features, net_id)
                if blockers & {STATIC, SELF}:
                    continue
                finish = cost + candidate.cost + self.penalty(blockers)
                heapq.heappush(heap, (finish, next(order), ("end", node, id(candidate))))
                best[("end", node, id(candidate))] = finish
                back[("end", node, id(candidate))] = (node, ("end", terminal, candidate))
            if node[0] == "end":
                _, terminal, candidate = back[node][1]
                return self.trace(back, back[node][0]), terminal, candidate
            for neighbour, key, step in self.moves(node, net):
                if neighbour in done:
                    continue
                if key[0] == "via" and self.via_too_near(back, node, key):
                    continue
                blockers = self.edge_blockers(key, net, net_id)
                if blockers & {STATIC, SELF}:
                    continue
                total = cost + step + self.penalty(blockers) + HISTORY * self.history[neighbour[1:]]
                if total < best.get(neighbour, float("inf")):
                    best[neighbour] = total
                    back[neighbour] = (node, key)
                    heapq.heappush(heap, (total + estimate(neighbour), next(order), neighbour))
        return None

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
        """Connect every terminal of net; False when a terminal cannot be reached at any price."""
        state = self.state[net]
        net_id = self.net_id[net]
        pending = list(self.terminals[net])
        rail_nodes = [("m1", column, row) for row, owner in self.grid.rails.items() if owner == net
                      for column in range(len(self.grid.xs))]
        if rail_nodes:
            state.nodes.update(rail_nodes)
        else:
            first = pending.pop(0)
            scored = []
            for candidate in first.candidates:
                blockers = self.blocked(candidate.features, net_id)
                if not blockers & {STATIC, SELF}:
                    scored.append((candidate.cost + self.penalty(blockers)
                                   + HISTORY * self.history[candidate.node[1:]], id(candidate), candidate))
            if not scored:
                return False
            found = min(scored)[2]
            self.commit(net, found.features, found.node)
            state.chosen.append((first, found))
            state.nodes.add(found.node)
        while pending:
            targets = defaultdict(list)
            for terminal in pending:
                for candidate in terminal.candidates:
                    targets[candidate.node].append((terminal, candidate))
            start = {node: 0 for node in state.nodes}
            for column, row in state.vias:
                start[("m1", column, row)] = 0
                start[("m2", column, row)] = 0
            result = self.search(net, start, targets)
            if result is None:
                return False
            path, terminal, candidate = result
            if not self.lay_path(net, path):
                continue
            self.commit(net, candidate.features, candidate.node)
            state.chosen.append((terminal, candidate))
            state.nodes.add(candidate.node)
            pending.remove(terminal)
        return True

    def lay_path(self, net, path):
        state = self.state[net]
        net_id = self.net_id[net]
        for previous, node, key in path:
            features = self.edge_features(key, net_id)
            if key[0] == "via":
                if (key[1], key[2]) in state.vias:
                    continue
                if SELF in self.blocked(features, net_id):
                    # two cuts of one path too close: mark the place and search again
                    self.history[(key[1], key[2])] += 3
                    self.attempts += 1
                    if self.attempts > self.max_attempts:
                        raise RouteError(net, f"no legal routing after {self.max_attempts} attempts")
                    return False
                state.vias.add((key[1], key[2]))
            self.commit(net, features, node)
            state.nodes.add(previous)
            state.nodes.add(node)
        return True

    def conflicts(self):
        """Pairs of nets whose shapes lie too close, with the places where they do."""
        found = defaultdict(set)
        for net in self.net_names:
            net_id = self.net_id[net]
            for feature, node in zip(self.state[net].features, self.state[net].places):
                others = self.blocked([feature], net_id) - {SELF, STATIC}
                for other in others:
                    found[net].add(node)
                    found[self.net_names[other]].add(node)
        return found

    def run(self, order, rounds=None):
        """Negotiated routing: every net in a round, then again only those that clash."""
        rounds = rounds or self.max_rounds
        self.present = 0.5
        todo = list(order)
        for round_index in range(rounds):
            for net in todo:
                self.rip_up(net)
                self.attempts += 1
                if self.attempts > self.max_attempts:
                    raise RouteError(net, f"no legal routing after {self.max_attempts} attempts")
                if not self.route_net(net):
                    raise RouteError(net, "a terminal or every path is shut in by fixed shapes")
            clashing = self.conflicts()
            self.rounds = round_index + 1
            if not clashing:
                return self.state
            for net, places in clashing.items():
                for place in places:
                    if place is not None:
                        self.history[place] += 1
            todo = [net for net in order if net in clashing]
            self.present *= 1.8
        worst = max(clashing, key=lambda net: (len(clashing[net]), net))
        raise RouteError(worst, f"still clashes with other nets after {rounds} rounds")
