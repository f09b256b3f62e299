"""Columns to slots: device orientation for shared diffusion, and breaks where nets differ."""

from dataclasses import dataclass, field
from itertools import product


class PlaceError(Exception):
    pass


@dataclass
class Placed:
    device: object
    slot: int          # gate slot
    left: str          # net on the diffusion slot to the left
    right: str


@dataclass
class Placement:
    slots: int                                  # diffusion and gate slots, alternating, diffusion first
    upper: dict = field(default_factory=dict)   # gate slot -> Placed PMOS
    lower: dict = field(default_factory=dict)   # gate slot -> Placed NMOS
    breaks: int = 0

    def row(self, kind):
        return self.upper if kind == "pmos" else self.lower

    def diffusion_net(self, kind, slot):
        row = self.row(kind)
        left = row.get(slot - 1)
        right = row.get(slot + 1)
        if left is not None:
            return left.right
        if right is not None:
            return right.left
        return None


def orientations(device):
    if device is None:
        return [(None, None)]
    if device.drain == device.source:
        return [(device.source, device.drain)]
    return [(device.source, device.drain), (device.drain, device.source)]


def place(cell):
    """Orient every device so neighbours share diffusion; insert a break where they cannot."""
    devices = cell.by_name
    columns = [(devices.get(upper), devices.get(lower)) for upper, lower in cell.columns]
    if not columns:
        raise PlaceError(f"{cell.name}: no columns")

    # best[c][state] = (breaks, previous state); state = (upper orientation, lower orientation)
    states = [list(product(orientations(upper), orientations(lower))) for upper, lower in columns]
    best = [{state: (0, None) for state in states[0]}]
    for index in range(1, len(columns)):
        table = {}
        for state in states[index]:
            choice = None
            for previous, (cost, _) in best[index - 1].items():
                step = 0
                for row in (0, 1):
                    before, now = previous[row][1], state[row][0]
                    if before is not None and now is not None and before != now:
                        step = 1
                total = cost + step
                if choice is None or total < choice[0]:
                    choice = (total, previous)
            table[state] = choice
        best.append(table)

    state = min(best[-1], key=lambda key: best[-1][key][0])
    chosen = [state]
    for index in range(len(columns) - 1, 0, -1):
        state = best[index][state][1]
        chosen.append(state)
    chosen.reverse()

    placement = Placement(slots=0)
    slot = 1
    for index, ((upper, lower), state) in enumerate(zip(columns, chosen)):
        if index:
            previous = chosen[index - 1]
            if any(previous[row][1] is not None and state[row][0] is not None
                   and previous[row][1] != state[row][0] for row in (0, 1)):
                slot += 2
                placement.breaks += 1
        for device, (left, right), row in ((upper, state[0], placement.upper), (lower, state[1], placement.lower)):
            if device is not None:
                row[slot] = Placed(device, slot, left, right)
        slot += 2
    placement.slots = slot
    return placement
