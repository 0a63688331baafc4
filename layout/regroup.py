#!/usr/bin/env python3
"""Regroups Magic's extracted core netlist into the drawn rows, the schematic's instances.

    python3 layout/regroup.py EXTRACTED SCHEMATIC_TOP CELL OUT

Magic reads a multi-finger MOS back finger by finger: the core's 40 varactor rows come back as 3000
devices of one 2 um finger each. The kit gives every MOS instance its own fixed body network
(rbodymod = 1, about 50 Ohm), so 3000 instances show a fraction of the junction loss that the drawn
rows have, and simulate 3 to 4 times slower (review finding L4). Each drawn row is one schematic
instance (the block scripts under layout/ draw one row a schematic instance, with its finger count),
so this script puts the fingers back together. Fingers with the same model, length, finger width and
four nets are one group of parallel devices. The extraction names inner nets by position, so a group
is matched to the schematic's instances on the same port nets with the same finger count (groups alike
in every way, such as the varactor's two sides or the bank's seven switches, are interchangeable;
one whose inner nets kept the schematic's names is matched by them). The group is split into those
instances, each with its own finger count, W the sum of its fingers' and the junction areas and
perimeters summed (the fingers of a group are alike and in parallel, so which finger joins which
instance changes nothing). Resistors, capacitors and the extracted wiring capacitance are kept as they
are. A group that matches no schematic instance, or an instance left without fingers, stops the script:
the layout is then not the schematic's grouping. The output is the netlist that signoff/giltune.toml
simulates for the core (its `extracted`); signoff checks it against the schematic.
"""
import os
import re
import sys
from collections import defaultdict

MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*$", re.I)


def logical_lines(path):
    """Lines of a SPICE file with continuations joined, comments dropped, .include followed."""
    out = []
    with open(path) as fh:
        for raw in fh:
            raw = raw.rstrip("\n")
            if raw.startswith("+") and out:
                out[-1] += " " + raw[1:]
            elif raw.lower().startswith(".include"):
                inc = raw.split(None, 1)[1].strip().strip("'\"")
                out += logical_lines(os.path.join(os.path.dirname(path), inc))
            elif raw.strip() and not raw.lstrip().startswith("*"):
                out.append(raw)
    return out


def params(words):
    return {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}


def num(v):
    return float(re.sub(r"[a-zA-Z]+$", "", v)) * {"u": 1e-6, "n": 1e-9, "p": 1e-12}.get(
        (re.findall(r"[a-zA-Z]+$", v) or [""])[0].lower(), 1) if re.search(r"[a-zA-Z]$", v) else float(v)


def schematic_instances(path, top):
    """MOS instances of the flattened schematic: (name, model, d, g, s, b, {params}), with inner
    nets named as the sign-off tool names them in the extracted netlist (x1/n becomes x1_n)."""
    subckts = {}
    cur = None
    for line in logical_lines(path):
        w = line.split()
        key = w[0].lower()
        if key == ".subckt":
            cur = subckts[w[1].lower()] = ([p.lower() for p in w[2:] if "=" not in p], [])
        elif key == ".ends":
            cur = None
        elif cur is not None and key[0] in "xmrc":
            cur[1].append(w)
    found = []

    def walk(name, prefix, nodemap):
        ports, body = subckts[name]
        for w in body:
            args = [a for a in w[1:] if "=" not in a]
            model, nodes = args[-1].lower(), [a.lower() for a in args[:-1]]
            full = [nodemap.get(n, prefix + n) for n in nodes]
            if MOS.match(model):
                found.append((prefix + w[0].lower(), model, *full[:4], params(w[1:])))
            elif model in subckts:
                walk(model, prefix + w[0].lower() + "_", dict(zip(subckts[model][0], full)))
    walk(top.lower(), "", {p: p for p in subckts[top.lower()][0]})
    return found


def key(model, l, wf, d, g, s, b, ports):
    """What identifies a group of parallel fingers in both netlists: the model, length and finger
    width, and the nets that are the cell's ports (inner nets are named differently in the two
    netlists: '*'), with the source/drain pair unordered and whether it is shorted."""
    m = [n if n in ports else "*" for n in (d, s)]
    return (model, round(l, 4), round(wf, 4), tuple(sorted(m)), g if g in ports else "*",
            b if b in ports else "*", d == s)


def main(extracted, schematic, cell, out):
    lines_in = logical_lines(extracted)
    sub = next(w.split() for w in lines_in if w.lower().startswith(".subckt"))
    ports = {p.lower() for p in sub[2:] if "=" not in p}
    # The schematic's instances, in groups of parallel devices (the same four nets).
    sgroups = defaultdict(list)
    for name, model, d, g, s, b, p in schematic_instances(schematic, cell):
        nf = int(p.get("nf", 1))
        sgroups[(model, num(p["l"]), num(p["w"]) / nf, tuple(sorted((d, s))), g, b)].append(
            (name, nf, d, s, (d, g, s)))
    want = defaultdict(list)
    for (model, l, wf, (d, s), g, b), insts in sgroups.items():
        want[key(model, l, wf, d, g, s, b, ports)].append(insts)
    # The extraction's fingers, in groups of parallel fingers.
    head, tail, fingers, case = [], [], defaultdict(list), {}
    for line in lines_in:
        w = line.split()
        args = [a for a in w[1:] if "=" not in a]
        if w[0].lower().startswith("x") and MOS.match(args[-1]):
            case.update((a.lower(), a) for a in args[:4])
            d, g, s, b = [a.lower() for a in args[:4]]
            p = params(w[1:])
            fingers[(args[-1].lower(), num(p["l"]), num(p["w"]), tuple(sorted((d, s))), g, b)].append(p)
        elif w[0].lower() == ".subckt":
            head.append(line)
        elif w[0].lower() != ".ends":
            tail.append(line)
    lines, report = [], []
    for (model, l, wf, (d, s), g, b), group in sorted(fingers.items()):
        k = key(model, l, wf, d, g, s, b, ports)
        # A schematic group on the same port nets with the same finger count; groups alike in every
        # way (the varactor's two sides, the bank's seven switches) are interchangeable.
        cands = [i for i, insts in enumerate(want.get(k, [])) if sum(i[1] for i in insts) == len(group)]
        if not cands:
            sys.exit(f"regroup.py: {len(group)} extracted fingers of {model} (l={l}, finger w={wf}) on "
                     f"{case[d]}/{case[g]}/{case[s]}/{case[b]} match no group of the schematic's instances")
        # Prefer the group whose nets the extraction kept under the schematic's names (xvar_gp).
        best = [i for i in cands if {d, g, s} == set(want[k][i][0][4])]
        insts = want[k].pop((best or cands)[0])
        # Orientation: the schematic's drain where it is a port, else the extraction's first finger's.
        k0 = 0
        for name, nf, dn, sn, _ in insts:
            part = group[k0:k0 + nf]
            k0 += nf
            dd, ss = (d, s) if (dn in ports and dn == d) or (sn in ports and sn == s) else (s, d)
            if dn not in ports and sn not in ports:
                dd, ss = d, s
            tot = {q: sum(num(p.get(q, "0")) for p in part) for q in ("w", "ad", "as", "pd", "ps")}
            lines.append(f"{name.upper()} {case[dd]} {case[g]} {case[ss]} {case[b]} {model} w={tot['w']:.6g} "
                         f"l={l:.6g} nf={nf} ad={tot['ad']:.6g} as={tot['as']:.6g} pd={tot['pd']:.6g} "
                         f"ps={tot['ps']:.6g}")
        report.append(f"{len(group):5d} fingers of {model} l={l:g} w={wf:g} on {case[d]}/{case[g]}/"
                      f"{case[s]}/{case[b]}: {len(insts)} instance(s) as {insts[0][0]}"
                      f"{' ...' if len(insts) > 1 else ''} (nf {insts[0][1]})")
    left = [insts[0][0] for v in want.values() for insts in v]
    if left:
        sys.exit(f"regroup.py: schematic instances with no extracted fingers: {left}")
    with open(out, "w") as fh:
        fh.write(f"* {cell}: Magic's extraction ({extracted}) with each drawn row's fingers joined into one\n"
                 f"* instance as in the schematic; written by layout/regroup.py, do not edit.\n")
        fh.write("\n".join(head + lines + tail) + "\n.ends " + cell + "\n")
    print("\n".join(report))
    print(f"regroup.py: {sum(len(v) for v in fingers.values())} extracted fingers into {len(lines)} devices: {out}")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(*sys.argv[1:])
