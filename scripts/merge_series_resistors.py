#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# merge_series_resistors.py
# Extracted resistor strings merged into one device each
# ------------------------------------------------------------------------------------------------
"""Usage: merge_series_resistors.py EXTRACTED SCHEMATIC OUTPUT

Reads a flat netlist that Magic extracted for signoff and writes the same circuit with every
series string of equal resistor units merged into one device of the summed length. Units with
both ends on one net are dropped, as LVS drops them. A capacitor on a node inside a string is
split between the string's two ends in the ratio of the node's position along the string, which
is the share of the end voltages that the node carries. Parts that land on one net are dropped,
and the capacitance kept is printed. Each merged device's ends come in the order of the
schematic's device between the same two nets, so the two netlists read alike; a string with no
such device in the schematic is an error.
"""
import collections
import sys


def read(path):
    ports, units, capacitors = None, [], []
    for line in open(path):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            name, ports = fields[1], fields[2:]
        elif word.startswith("x"):
            if len(fields) != 6 or not fields[5].startswith("l="):
                sys.exit(f"merge_series_resistors: unexpected device line: {line.strip()}")
            units.append((fields[1], fields[2], fields[3], fields[4], float(fields[5][2:])))
        elif word.startswith("c"):
            if len(fields) != 4:
                sys.exit(f"merge_series_resistors: unexpected capacitor line: {line.strip()}")
            capacitors.append((fields[1], fields[2], float(fields[3])))
        elif word not in (".ends",):
            sys.exit(f"merge_series_resistors: unexpected line: {line.strip()}")
    if ports is None or not units:
        sys.exit(f"merge_series_resistors: no subcircuit with devices in {path}")
    return name, ports, units, capacitors


def orientation(path, name):
    """End nets of each two-terminal device in the schematic's subcircuit, in its order."""
    ends, inside = {}, False
    for line in open(path):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = fields[1] == name
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("x") and len(fields) >= 4:
            ends[frozenset(fields[1:3])] = (fields[1], fields[2])
    if not ends:
        sys.exit(f"merge_series_resistors: no subcircuit {name} with devices in {path}")
    return ends


def strings(ports, units):
    """Chains of units joined through nets that touch exactly two units and no port."""
    live = [u for u in units if u[0] != u[1]]
    touching = collections.defaultdict(list)
    for index, unit in enumerate(live):
        touching[unit[0]].append(index)
        touching[unit[1]].append(index)

    def inner(net):
        if net in ports or len(touching[net]) != 2:
            return False
        first, second = (live[i] for i in touching[net])
        return first[2:4] == second[2:4]

    used, chains = set(), []
    for start, unit in enumerate(live):
        if start in used:
            continue
        # walk to one end of the chain
        index, net = start, unit[0]
        while inner(net):
            other = [i for i in touching[net] if i != index][0]
            if other == start:
                sys.exit("merge_series_resistors: a closed loop of units")
            index = other
            a, b = live[index][:2]
            net = b if a == net else a
        # walk back along it, recording node positions
        end, chain, nodes, length = net, [], [], 0.0
        while True:
            used.add(index)
            chain.append(index)
            a, b = live[index][:2]
            far = b if a == net else a
            length += live[index][4]
            if not inner(far):
                break
            nodes.append((far, length))
            index = [i for i in touching[far] if i != index][0]
            net = far
        chains.append((end, far, live[index][2], live[index][3], length, nodes))
    return chains


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    extracted, schematic, output = sys.argv[1:]
    name, ports, units, capacitors = read(extracted)
    chains = strings(ports, units)
    ends = orientation(schematic, name)
    for start, end, body, model, length, nodes in chains:
        if frozenset((start, end)) not in ends:
            sys.exit(f"merge_series_resistors: a string from {start} to {end}, "
                     f"which {schematic} does not have")

    # node to (net, weight) shares
    share = collections.defaultdict(list)
    for start, end, body, model, length, nodes in chains:
        for node, position in nodes:
            share[node] = [(start, 1.0 - position / length), (end, position / length)]

    merged = collections.defaultdict(float)
    total = 0.0
    for first, second, value in capacitors:
        total += value
        for net1, weight1 in share.get(first, [(first, 1.0)]):
            for net2, weight2 in share.get(second, [(second, 1.0)]):
                if net1 != net2:
                    merged[tuple(sorted((net1, net2)))] += value * weight1 * weight2
    kept = sum(merged.values())

    with open(output, "w") as out:
        out.write(f"* {name}, generated by scripts/merge_series_resistors.py from {extracted}\n")
        out.write(f"* {len(units)} units as {len(chains)} strings, capacitance kept "
                  f"{kept * 1e15:.1f} of {total * 1e15:.1f} fF\n")
        out.write(f".subckt {name} {' '.join(ports)}\n")
        for number, (start, end, body, model, length, nodes) in enumerate(chains):
            start, end = ends[frozenset((start, end))]
            out.write(f"X{number} {start} {end} {body} {model} l={length:.6g}\n")
        for number, ((net1, net2), value) in enumerate(sorted(merged.items())):
            out.write(f"C{number} {net1} {net2} {value:.5g}\n")
        out.write(f".ends {name}\n")
    print(f"{name}: {len(units)} units merged into {len(chains)} strings, "
          f"capacitance kept {kept * 1e15:.1f} of {total * 1e15:.1f} fF")


if __name__ == "__main__":
    main()
