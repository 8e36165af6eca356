#!/usr/bin/env python3
# ----------------------------------------------------------------------
# loopbreak.py    Loop-gain bench runner with netlist loop breaks
# ----------------------------------------------------------------------
"""Run a loop-gain deck on the sign-off netlist with its loops opened.

Each break moves one terminal of one device inside a subcircuit onto a
new net, so that the deck can join the old and new nets again through
its own injection sources. The deck reaches them as hierarchical nodes.
"""
import os
import re
import subprocess
import sys


class BreakError(Exception):
    pass


def parse_break(text):
    parts = text.split(":")
    if len(parts) != 4 or not all(parts):
        raise BreakError(f"break '{text}' is not SUBCKT:DEVICE:TERMINAL:NEWNET")
    subckt, device, terminal, newnet = parts
    if not terminal.isdigit():
        raise BreakError(f"break '{text}' has a terminal that is not a number")
    return subckt.lower(), device.lower(), int(terminal), newnet.lower()


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] = joined[-1] + " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def device_nodes(tokens):
    """Node tokens of an X line: everything between the name and the model."""
    nodes = []
    for token in tokens[1:]:
        if "=" in token:
            break
        nodes.append(token)
    return nodes[:-1]


def apply_breaks(netlist_text, breaks):
    lines = join_continuations(netlist_text.splitlines())
    pending = {(b[0], b[1], b[2]): b[3] for b in breaks}
    if len(pending) != len(breaks):
        raise BreakError("the same terminal is broken twice")
    done = set()
    subckt = None
    out = []
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt" and len(tokens) > 1:
            subckt = tokens[1].lower()
        elif head == ".ends":
            subckt = None
        elif subckt and head.startswith("x"):
            for terminal in range(len(device_nodes(tokens))):
                key = (subckt, head, terminal)
                if key in pending:
                    tokens[1 + terminal] = pending[key]
                    done.add(key)
            line = " ".join(tokens)
        out.append(line)
    missing = [k for k in pending if k not in done]
    if missing:
        names = ", ".join(f"{s}:{d}:{t}" for s, d, t in missing)
        raise BreakError(f"no such device terminal in the netlist: {names}")
    return "\n".join(out) + "\n"


def run(deck, breaks, rundir, header, netlist, params):
    with open(netlist) as handle:
        broken = apply_breaks(handle.read(), breaks)
    broken_path = os.path.join(rundir, "cells_broken.spice")
    with open(broken_path, "w") as handle:
        handle.write(broken)

    with open(deck) as handle:
        body = handle.read().splitlines()
    run_path = os.path.join(rundir, "run.sp")
    with open(run_path, "w") as handle:
        handle.write(body[0] + "\n")
        handle.write(f".include {header}\n")
        for name, value in params.items():
            handle.write(f".param {name} = {value}\n")
        handle.write(f".include {broken_path}\n")
        handle.write("\n".join(body[1:]) + "\n")

    result = subprocess.run(["ngspice", "-b", run_path], cwd=rundir,
                            capture_output=True, text=True)
    with open(os.path.join(rundir, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BreakError(f"ngspice exited with {result.returncode}")
    return result.stdout, result.stderr


def main(argv):
    if len(argv) < 3:
        print("usage: loopbreak.py DECK SUBCKT:DEVICE:TERMINAL:NEWNET ...", file=sys.stderr)
        return 2
    try:
        breaks = [parse_break(text) for text in argv[2:]]
        rundir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except (BreakError, KeyError) as error:
        print(f"loopbreak: {error}", file=sys.stderr)
        return 2
    params = {"gain": os.environ["SIGNOFF_GAIN"]} if "SIGNOFF_GAIN" in os.environ else {}
    try:
        stdout, stderr = run(argv[1], breaks, rundir, header, netlist, params)
    except (BreakError, OSError) as error:
        print(f"loopbreak: {error}", file=sys.stderr)
        return 1
    faults = [line for line in (stdout + stderr).splitlines()
              if re.match(r"\s*(error|margin:)", line, re.IGNORECASE)]
    if faults:
        print("loopbreak: " + "; ".join(line.strip() for line in faults[:5]), file=sys.stderr)
        return 1
    # echo prints 'name = value'; the padded lines of meas are not figures
    figures = [line for line in stdout.splitlines()
               if re.fullmatch(r"\w+ = [-+0-9.eE]+", line)]
    if not figures:
        print("loopbreak: the deck printed no figure", file=sys.stderr)
        return 1
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
