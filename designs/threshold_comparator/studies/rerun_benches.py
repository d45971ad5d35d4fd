#!/usr/bin/env python3
# Reruns sign-off's run folders of one bench, once as sign-off wrote them and
# once with another deck in place of the bench, and prints the figures of both.
# Usage: rerun_benches.py SPEC_FOLDER BENCH NEW_DECK OUT_FOLDER [FOLDER_PATTERN]
# with SPEC_FOLDER build/signoff/CONFIG/spec/BENCH of an earlier sign-off run.

import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time

runs, bench, new_deck, out = sys.argv[1:5]
pattern = sys.argv[5] if len(sys.argv) > 5 else ""
start_up = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(runs))), "spice", ".spiceinit")
kit = "sky130A" if "sky130" in os.path.abspath(runs) else "ihp-sg13g2"

# The bench without its title and comment lines, as sign-off places it after the cells
lines = open(new_deck).read().split("\n")
first = next(i for i, line in enumerate(lines) if line.strip() and not line.startswith("*"))
body = lines[first:]


def figures(text):
    found = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.M):
        found.setdefault(match.group(1), []).append(match.group(2))
    return found


def rerun(name):
    results = {}
    for label in ("old", "new"):
        folder = os.path.join(out, bench, name, label)
        os.makedirs(folder, exist_ok=True)
        shutil.copy(os.path.join(runs, name, "cells.spice"), folder)
        shutil.copy(start_up, os.path.join(folder, ".spiceinit"))
        deck = open(os.path.join(runs, name, "run.sp")).read().split("\n")
        if label == "new":
            deck = deck[:deck.index(".include cells.spice") + 1] + body
        open(os.path.join(folder, "run.sp"), "w").write("\n".join(deck))
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder, PDK=kit)
        started = time.time()
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
        results[label] = (figures(run.stdout), time.time() - started)
    return name, results


names = sorted(name for name in os.listdir(runs) if os.path.isdir(os.path.join(runs, name)) and re.match(pattern, name))
with concurrent.futures.ThreadPoolExecutor(int(os.environ.get("JOBS", "1"))) as pool:
    for name, results in pool.map(rerun, names):
        (old, old_time), (new, new_time) = results["old"], results["new"]
        pairs = " ".join(f"{key}: {old.get(key)} -> {new.get(key)}" for key in sorted(set(old) | set(new)))
        print(f"{name} old {old_time:.2f} s new {new_time:.2f} s {pairs}", flush=True)
