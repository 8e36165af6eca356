#!/usr/bin/env python3
# ----------------------------------------------------------------------
# loopbreak.py    Loop-gain bench runner with netlist loop breaks
# ----------------------------------------------------------------------
"""Run a loop-gain deck on the sign-off netlist with its loops opened.

Each break moves one terminal of one device inside a subcircuit onto a
new net, so that the deck can join the old and new nets again through
its own injection sources. The deck reaches them as hierarchical nodes.
A break by connection moves that terminal of every MOS device on a net,
which still finds the devices of an extracted netlist, where they are
renumbered and may be split into fingers.
"""
import os
import re
import subprocess
import sys


class BreakError(Exception):
    pass


MOS_TERMINALS = {"drain": 0, "gate": 1, "source": 2, "bulk": 3}
USAGE = "SUBCKT:DEVICE:TERMINAL:NEWNET or SUBCKT:TERMINAL=NET:NEWNET"


def parse_break(text):
    """A break by name (annec_vga:xm2b:1:fbp_brk) or by connection
    (annec_vga:gate=fbp:fbp_brk). Returns (subckt, device, terminal, net,
    newnet), with device None for a connection and net None for a name."""
    parts = text.split(":")
    if len(parts) == 4 and all(parts):
        subckt, device, terminal, newnet = parts
        if not terminal.isdigit():
            raise BreakError(f"break '{text}' has a terminal that is not a number")
        return subckt.lower(), device.lower(), int(terminal), None, newnet.lower()
    if len(parts) == 3 and all(parts) and parts[1].count("=") == 1:
        subckt, selector, newnet = parts
        terminal, net = selector.lower().split("=")
        if terminal not in MOS_TERMINALS or not net:
            names = ", ".join(MOS_TERMINALS)
            raise BreakError(f"break '{text}' must select by one of {names} and a net")
        return subckt.lower(), None, MOS_TERMINALS[terminal], net, newnet.lower()
    raise BreakError(f"break '{text}' is not {USAGE}")


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] = joined[-1] + " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def device_nodes(tokens):
    """Node tokens of an X or M line: everything between the name and the model."""
    nodes = []
    for token in tokens[1:]:
        if "=" in token:
            break
        nodes.append(token)
    return nodes[:-1]


def is_mos(tokens, nodes):
    model = tokens[len(nodes) + 1].lower() if len(tokens) > len(nodes) + 1 else ""
    return re.search(r"[np]fet", model) is not None and len(nodes) == 4


def apply_breaks(netlist_text, breaks):
    lines = join_continuations(netlist_text.splitlines())
    named = {(b[0], b[1], b[2]): b[4] for b in breaks if b[1] is not None}
    selectors = [b for b in breaks if b[1] is None]
    if len(named) != len(breaks) - len(selectors):
        raise BreakError("the same terminal is broken twice")
    done = set()
    matches = {selector: [] for selector in selectors}
    subckt = None
    out = []
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt" and len(tokens) > 1:
            subckt = tokens[1].lower()
        elif head == ".ends":
            subckt = None
        elif subckt and head[:1] in ("x", "m"):
            nodes = device_nodes(tokens)
            moved = set()
            for terminal in range(len(nodes)):
                key = (subckt, head, terminal)
                if key in named:
                    tokens[1 + terminal] = named[key]
                    done.add(key)
                    moved.add(terminal)
            if is_mos(tokens, nodes):
                for selector in selectors:
                    selected, _, terminal, net, newnet = selector
                    if selected == subckt and nodes[terminal].lower() == net:
                        if terminal in moved:
                            raise BreakError(f"the {head} terminal {terminal} in {subckt} is broken twice")
                        tokens[1 + terminal] = newnet
                        moved.add(terminal)
                        matches[selector].append(head)
            line = " ".join(tokens)
        out.append(line)
    missing = [k for k in named if k not in done]
    if missing:
        names = ", ".join(f"{s}:{d}:{t}" for s, d, t in missing)
        raise BreakError(f"no such device terminal in the netlist: {names}")
    unmatched = [s for s, devices in matches.items() if not devices]
    if unmatched:
        names = ", ".join(f"{s}:{t}={n}" for s, _, t, n, _ in unmatched)
        raise BreakError(f"no MOS device in the netlist matches: {names}")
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
        print(f"usage: loopbreak.py DECK {USAGE} ...", file=sys.stderr)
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
    # signoff looks for the transient fallback in the logs of decks only
    if "Transient op finished" in stdout + stderr:
        faults.append("an operating point converged only by ngspice's transient fallback")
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
