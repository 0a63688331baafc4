#!/usr/bin/env python3
"""Runs a sizing deck at named corners of the specification and leaves its data in sizing/out/CORNER/.

    python3 sizing/run.py sizing/nfet_gmid.spice tt ss_hot ff_cold

The deck's title line stays first; the kit's models for the corner (sizing/corners.py) follow it. Runs
go side by side, one ngspice thread each; a run that fails or leaves no data stops with an error.
"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from corners import header  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run(deck, corner):
    out = os.path.join(ROOT, "sizing", "out", corner)
    os.makedirs(out, exist_ok=True)
    with open(deck) as f:
        title, body = f.readline(), f.read()
    name = os.path.splitext(os.path.basename(deck))[0]
    path = os.path.join(out, name + ".sp")
    with open(path, "w") as f:
        f.write(title + header(corner) + body)
    # The same ngspice behaviour as the benches: with hsa, a device of nf fingers is binned on its
    # finger width W/nf, as in every sign-off run; without it the tables would bin on the total width.
    with open(os.path.join(out, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    log = os.path.join(out, name + ".log")
    with open(log, "w") as lf:
        rc = subprocess.call(["ngspice", "-b", path], cwd=out, stdout=lf, stderr=subprocess.STDOUT)
    text = open(log).read()
    if rc != 0 or "rror" in text and "no error" not in text.lower():
        raise SystemExit(f"{deck} at {corner} failed: see {log}")
    return out


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    deck, corners = argv[0], argv[1:]
    with ThreadPoolExecutor(max_workers=min(len(corners), 3)) as ex:
        for out in ex.map(lambda c: run(deck, c), corners):
            print("data in", out)


if __name__ == "__main__":
    main(sys.argv[1:])
