"""Inputs that a symmetry of the pull-down network makes interchangeable, so one of each is characterised."""

import math
import numbers
from collections import defaultdict

from sim.cell import Device, parse_tree
from sim.spice import SimulationError

MODEL = "sky130_fd_pr__nfet_01v8"


# checks

def positive(value):
    return (isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)
            and value > 0)


def checked_pdn(devices, inputs, top, bottom):
    """The PDN devices, once they form a two-terminal network from top to bottom gated only by inputs."""
    if top == bottom:
        raise SimulationError(f"top and bottom are the same net {top}")
    pins = set()
    for pin in inputs:
        if pin in pins:
            raise SimulationError(f"input {pin} is listed twice")
        pins.add(pin)

    pdn = [device for device in devices if device.role == "pdn"]
    if not pdn:
        raise SimulationError("no PDN device")
    for device in pdn:
        for field in ("width", "length", "fingers"):
            value = getattr(device, field)
            if not positive(value):
                raise SimulationError(f"PDN device {device.name}: {field} {value!r} is not a positive finite number")
        if device.drain == device.source:
            raise SimulationError(f"PDN device {device.name} has both ends on net {device.drain}")
        if device.gate not in pins:
            raise SimulationError(f"PDN device {device.name}: gate {device.gate} is not an input")

    gated = {device.gate for device in pdn}
    for pin in inputs:
        if pin not in gated:
            raise SimulationError(f"input {pin} gates no PDN device")

    ends = defaultdict(int)
    for device in pdn:
        ends[device.drain] += 1
        ends[device.source] += 1
    for net in (top, bottom):
        if net not in ends:
            raise SimulationError(f"no PDN device touches net {net}")
    for net, count in ends.items():
        if net not in (top, bottom) and count < 2:
            raise SimulationError(f"PDN net {net} is dangling (one device end)")

    check_paths(pdn, top, bottom)
    return pdn


def check_paths(pdn, top, bottom):
    """Every device must lie on some simple path from top to bottom, else it cannot be part of any conducting path.

    A device lies on such a path exactly when it shares a biconnected component with an extra top-bottom link,
    so we add that link and run Tarjan's search from top.
    """
    links = [(device.drain, device.source) for device in pdn] + [(top, bottom)]
    around = defaultdict(list)
    for index, (one, other) in enumerate(links):
        around[one].append((other, index))
        around[other].append((one, index))

    # reach without the extra link
    reached, frontier = {top}, [top]
    while frontier:
        net = frontier.pop()
        for other, index in around[net]:
            if index < len(pdn) and other not in reached:
                reached.add(other)
                frontier.append(other)
    if bottom not in reached:
        raise SimulationError(f"the PDN does not connect {top} to {bottom}")
    for device in pdn:
        if device.drain not in reached:
            raise SimulationError(f"PDN device {device.name} ({device.drain} to {device.source}) is not connected "
                                  f"to {top}")

    # biconnected components
    order, low, stack, components = {}, {}, [], []

    def visit(net, via):
        order[net] = low[net] = len(order)
        for other, index in around[net]:
            if index == via:
                continue
            if other not in order:
                stack.append(index)
                visit(other, index)
                low[net] = min(low[net], low[other])
                if low[other] >= order[net]:
                    component = set()
                    while True:
                        popped = stack.pop()
                        component.add(popped)
                        if popped == index:
                            break
                    components.append(component)
            elif order[other] < order[net]:
                stack.append(index)
                low[net] = min(low[net], order[other])

    visit(top, None)
    spine = next(component for component in components if len(pdn) in component)
    for index, device in enumerate(pdn):
        if index not in spine:
            raise SimulationError(f"PDN device {device.name} ({device.drain} to {device.source}) lies on no path "
                                  f"from {top} to {bottom}")


# graph

def size_key(value):
    """Nine significant digits, so sums of finger widths compare equal to the drawn total."""
    return float(f"{value:.9g}")


def pdn_graph(pdn, inputs, top, bottom):
    """Colours and adjacency of the PDN as a simple graph of pin, net and edge nodes, and the first edge node.

    Pins come first in the order of inputs, then nets, then one node per merged edge joined to its two nets and
    its gate pin. Parallel devices of one gate and one length between the same nets merge into one edge.
    """
    merged = {}
    for device in pdn:
        key = (frozenset((device.drain, device.source)), device.gate, size_key(device.length))
        merged[key] = merged.get(key, 0.0) + device.width * device.fingers

    nets = []
    for device in pdn:
        for net in (device.drain, device.source):
            if net not in nets:
                nets.append(net)

    pin_node = {pin: index for index, pin in enumerate(inputs)}
    net_node = {net: len(inputs) + index for index, net in enumerate(nets)}
    labels = ["pin"] * len(inputs)
    labels += ["top" if net == top else "bottom" if net == bottom else "net" for net in nets]
    adjacency = [[] for _ in labels]
    first_edge = len(labels)
    for (pair, gate, length), width in merged.items():
        edge = len(labels)
        labels.append(("edge", size_key(width), length))
        ends = sorted(net_node[net] for net in pair) + [pin_node[gate]]
        adjacency.append(ends)
        for end in ends:
            adjacency[end].append(edge)

    table = {}
    colours = [table.setdefault(label, len(table)) for label in labels]
    return colours, adjacency, first_edge


def refine(colours, adjacency):
    """Colour refinement until no class splits further."""
    count = len(set(colours))
    while True:
        table = {}
        colours = [table.setdefault((colour, tuple(sorted(colours[other] for other in around))), len(table))
                   for colour, around in zip(colours, adjacency)]
        if len(table) == count:
            return colours
        count = len(table)


def is_automorphism(mapping, adjacency, first_edge):
    """Every edge node's pin and nets go to its image's pin and nets."""
    return all({mapping[end] for end in adjacency[edge]} == set(adjacency[mapping[edge]])
               for edge in range(first_edge, len(adjacency)))


def match(colours, twin, size, adjacency, first_edge):
    """An automorphism as a list of images, or None, for a colouring of two copies of the graph side by side.

    Nodes 0 to size-1 are the left copy and size to 2*size-1 the right one, and a node may only map to a node
    of the same colour. We refine, try the pairing that keeps as many nodes in place as the colours allow, and
    only when that fails split the smallest class by trying each right node for its first left node.
    """
    colours = refine(colours, twin)
    left, right = defaultdict(list), defaultdict(list)
    for node in range(size):
        left[colours[node]].append(node)
        right[colours[node + size]].append(node)
    if any(len(nodes) != len(right[colour]) for colour, nodes in left.items()):
        return None

    # cheapest pairing first
    mapping = [0] * size
    for colour, lefts in left.items():
        rights = right[colour]
        staying = set(lefts) & set(rights)
        for node in staying:
            mapping[node] = node
        moving = zip([node for node in lefts if node not in staying], [node for node in rights if node not in staying])
        for one, other in moving:
            mapping[one] = other
    if is_automorphism(mapping, adjacency, first_edge):
        return mapping

    # branch on the smallest class
    split = [colour for colour, nodes in left.items() if len(nodes) > 1]
    if not split:
        return None
    colour = min(split, key=lambda colour: len(left[colour]))
    first = left[colour][0]
    fresh = max(colours) + 1
    for candidate in sorted(right[colour], key=lambda node: node != first):
        tried = list(colours)
        tried[first] = tried[candidate + size] = fresh
        found = match(tried, twin, size, adjacency, first_edge)
        if found:
            return found
    return None


# classes

def input_classes(devices, inputs, top="X", bottom="FOOT"):
    """Orbits of the inputs under the PDN's automorphisms that hold top and bottom, as lists of pin names.

    Each list keeps the order of inputs and the lists go by their first pin, so the first pin of each list is
    the one to characterise.
    """
    inputs = list(inputs)
    pdn = checked_pdn(devices, inputs, top, bottom)
    colours, adjacency, first_edge = pdn_graph(pdn, inputs, top, bottom)
    colours = refine(colours, adjacency)
    size = len(colours)
    twin = adjacency + [[other + size for other in around] for around in adjacency]

    # the root of a class is its earliest pin
    parent = list(range(len(inputs)))

    def find(pin):
        while parent[pin] != pin:
            parent[pin] = parent[parent[pin]]
            pin = parent[pin]
        return pin

    def join(one, other):
        one, other = find(one), find(other)
        parent[max(one, other)] = min(one, other)

    # Every pin of a class is tested against the first one before the next class starts, so a pin that is still
    # its own root when reached has no earlier pin in its orbit.
    for pin in range(len(inputs)):
        if find(pin) != pin:
            continue
        apart = []
        for other in range(pin + 1, len(inputs)):
            if colours[other] != colours[pin] or find(other) == pin:
                continue
            if any(find(other) == find(known) for known in apart):
                continue
            start = colours + colours
            start[pin] = start[other + size] = max(colours) + 1
            mapping = match(start, twin, size, adjacency, first_edge)
            if mapping is None:
                apart.append(other)
                continue
            for one in range(len(inputs)):
                join(one, mapping[one])

    classes = defaultdict(list)
    for pin, name in enumerate(inputs):
        classes[find(pin)].append(name)
    return [classes[root] for root in sorted(classes)]


# drawing from a function

def pdn_devices(function, width=0.42, length=0.15):
    """PDN devices for a series-parallel expression of & and |, drawn from X to FOOT.

    Series operands go from the top down in the order written and internal nets are N1, N2 and on in the order
    they are made. Devices are M1, M2 and on.
    """
    tree = parse_tree(function)
    devices, nets = [], []

    def place(tree, upper, lower):
        kind, body = tree
        if kind == "pin":
            devices.append(Device(f"M{len(devices) + 1}", "pdn", MODEL, upper, body, lower, width, length, 1))
        elif kind == "|":
            for part in body:
                place(part, upper, lower)
        else:
            for number, part in enumerate(body):
                if number == len(body) - 1:
                    below = lower
                else:
                    nets.append(f"N{len(nets) + 1}")
                    below = nets[-1]
                place(part, upper, below)
                upper = below

    place(tree, "X", "FOOT")
    return devices
