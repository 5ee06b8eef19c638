# gaslice checks: reading Magic's resistance extraction, shared by checks/rc_ports.py, bus_r.py and em_ir.py.
import numpy as np


def places(resext_text):
    """The place (x, y um) of every node of a .res.ext (its rnode lines, in the file's own units)."""
    scale, out = 0.005, {}
    for line in resext_text.splitlines():
        w = line.split()
        if w and w[0] == "scale" and len(w) >= 4:
            scale = float(w[3]) * float(w[2]) / 100.0  # centimicrons per unit -> um
        if w and w[0] == "rnode" and len(w) >= 6:
            out[w[1].strip('"')] = (float(w[4]) * scale, float(w[5]) * scale)
    return out


def net_of(node):
    return node.split(".")[0]


def net_edges(spice_path):
    """The wiring resistors of an R+C netlist by net: net -> [(node, node, ohm)] (both ends on that net)."""
    edges = {}
    for line in open(spice_path):
        w = line.split()
        if len(w) >= 4 and w[0][0] in "Rr" and net_of(w[1]) == net_of(w[2]):
            edges.setdefault(net_of(w[1]), []).append((w[1], w[2], float(w[3])))
    return edges


def conductance(edges):
    """(sorted nodes, their index, the conductance matrix) of a resistor list; resistors <= 0 ohm are left out."""
    nodes = sorted({a for a, _, _ in edges} | {b for _, b, _ in edges})
    ix = {n: i for i, n in enumerate(nodes)}
    G = np.zeros((len(nodes), len(nodes)))
    for a, b, r in edges:
        if r > 0:
            i, j = ix[a], ix[b]
            G[i, i] += 1 / r; G[j, j] += 1 / r; G[i, j] -= 1 / r; G[j, i] -= 1 / r
    return nodes, ix, G
