#!/usr/bin/env python3
"""How much the side inputs that do not matter logically change an arc's tables.

Usage: python3 views/liberty/state_spread.py <cell> '<function>' [build/runs/liberty]
  <function>: the cell's output as a Python expression of its input names (0/1), e.g. for gsl_mux4_1
  '(A3 if S0 else A2) if S1 else (A1 if S0 else A0)'.

Reads the ngspice logs the last `build/gaslice liberty` (or `make`) left in build/runs/liberty/<corner>/<cell>/
<input>_<output>_<side>/. For each arc (input k), side states are joined when they differ in one input j that
leaves the output unchanged on both sides of k's edge (a logical don't-care); within each group it prints the
largest spread, over the table's points and the delay/transition values, (max - min) / max. A spread near 0
means one state of the group would do; a large one means the states are electrically different and the
Liberty table (the maximum over every state) needs them all.
"""
import collections, os, re, sys

cell, expr = sys.argv[1], sys.argv[2]
root = sys.argv[3] if len(sys.argv) > 3 else "build/runs/liberty"
conf = open(os.path.join(os.path.dirname(__file__), "..", "..", "cells", cell, "cell.conf")).read()
inputs = re.search(r"^inputs\s+(\S+)", conf, re.M).group(1).split(",")
n = len(inputs)
def f(i):
    return int(bool(eval(expr, {}, {p: (i >> b) & 1 for b, p in enumerate(inputs)})))

for corner in sorted(os.listdir(root)):
    cdir = os.path.join(root, corner, cell)
    if not os.path.isdir(cdir):
        continue
    arcs = collections.defaultdict(dict)
    for job in os.listdir(cdir):
        m = re.match(r"(\w+?)_\w+?_(\d+)$", job)
        if not m or "_tri_" in job or m.group(1) not in inputs:
            continue
        vals = {}
        for line in open(os.path.join(cdir, job, "ngspice.log"), errors="ignore"):
            mm = re.match(r"^s_p(\d+)_(d1|d2|t1|t2) = (\S+)", line)
            if mm:
                vals[(int(mm.group(1)), mm.group(2))] = float(mm.group(3))
        arcs[inputs.index(m.group(1))][int(m.group(2))] = vals
    for k in sorted(arcs):
        states = arcs[k]
        parent = {s: s for s in states}
        def find(s):
            while parent[s] != s:
                s = parent[s]
            return s
        for s in states:
            for j in range(n):
                t = s ^ (1 << j)
                if j != k and t in states and f(s) == f(t) and f(s | 1 << k) == f(t | 1 << k):
                    parent[find(s)] = find(t)
        groups = collections.defaultdict(list)
        for s in states:
            groups[find(s)].append(s)
        for g in sorted(groups.values()):
            worst = 0.0
            for pt in states[g[0]]:
                v = [states[s][pt] for s in g if pt in states[s]]
                if len(v) > 1 and max(v) > 0:
                    worst = max(worst, (max(v) - min(v)) / max(v))
            print(f"{corner} {cell} {inputs[k]}: states {','.join(map(str, sorted(g)))}: spread {100 * worst:.1f} %")
