"""Dose corner alterations"""

import argparse
import re
import sys
from pathlib import Path

PFET = "sky130_fd_pr__pfet_01v8"
KIT = "sky130_fd_pr__"


class NetlistError(Exception):
    """A netlist that the dose step cannot follow."""


def cards(path, title=False):
    """Return the logical lines of a SPICE file, lower-cased, comments and control blocks removed.

    A deck's first line is its title and is dropped when title is true.
    """
    lines = Path(path).read_text(errors="replace").split("\n")
    if title:
        lines = lines[1:]
    found = []
    control = False
    for line in lines:
        line = re.split(r";|\s\$|//", line, maxsplit=1)[0].rstrip().lower()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue

        # Skip control blocks
        if stripped.startswith(".control"):
            control = True
            continue
        if stripped.startswith(".endc"):
            control = False
            continue
        if control:
            continue

        # Join continuation lines
        if stripped.startswith("+"):
            if not found:
                raise NetlistError(f"{path}: continuation line before any card")
            found[-1] += " " + stripped[1:]
            continue
        if re.match(r"\.end\b", stripped) and not re.match(r"\.ends\b", stripped):
            break
        found.append(stripped)
    return found


def instance(card):
    """Return the name and the subcircuit of an X card."""
    text = re.sub(r"\{[^}]*\}|'[^']*'|\"[^\"]*\"", "0", card)
    text = re.sub(r"\s*=\s*", "=", text)
    words = [word for word in text.split() if "=" not in word and word != "params:"]
    if len(words) < 2:
        raise NetlistError(f"instance without a subcircuit: {card!r}")
    return words[0], words[-1]


def read(paths, deck=None):
    """Return the subcircuits of the given files and the top-level instances.

    Subcircuits map a name to its (instance, subcircuit) pairs. The top level
    is the deck's own X cards when a deck is given, else those of the files.
    A subcircuit defined twice keeps its first body, as ngspice does.
    """
    subcircuits = {}
    top = {"files": [], "deck": []}
    sources = [(Path(path), "files") for path in paths] + ([(Path(deck), "deck")] if deck else [])
    for path, role in sources:
        stack = []
        for card in cards(path, title=role == "deck"):
            words = card.split()
            if words[0] == ".subckt":
                if len(words) < 2:
                    raise NetlistError(f"{path}: .subckt without a name")
                stack.append((words[1], []))
            elif words[0] == ".ends":
                if not stack:
                    raise NetlistError(f"{path}: .ends without .subckt")
                name, body = stack.pop()
                if name in subcircuits and subcircuits[name] != body:
                    print(f"warning: {path} defines {name} again, the first definition is kept", file=sys.stderr)
                subcircuits.setdefault(name, body)
            elif card.startswith("x"):
                (stack[-1][1] if stack else top[role]).append(instance(card))
        if stack:
            raise NetlistError(f"{path}: subcircuit {stack[-1][0]} has no .ends")
    for name, body in subcircuits.items():
        for child, target in body:
            _check(target, subcircuits, f"{child} in {name}")
    if deck and top["files"]:
        print("warning: X cards at the top level of the netlists are ignored, the deck sets the top level",
              file=sys.stderr)
    return subcircuits, top["deck"] if deck else top["files"]


def _check(name, subcircuits, where):
    """Return whether name is the pfet, after checking that it can be followed."""
    if name == PFET:
        return True
    if name.startswith(KIT):
        if "pfet" in name:
            raise NetlistError(f"{where} uses {name}, and the dose step handles only {PFET}")
        return False
    if name not in subcircuits:
        raise NetlistError(f"{where} uses subcircuit {name}, which no file defines")
    return False


def pfet_paths(subcircuits, top):
    """Return the instance path of every pfet below the top level, for example xdut.xamp.x12."""
    found = []

    def walk(prefix, name, seen):
        if name in seen:
            raise NetlistError(f"subcircuit {name} contains itself")
        for child, target in subcircuits[name]:
            if _check(target, subcircuits, f"{prefix}.{child}"):
                found.append(f"{prefix}.{child}")
            elif target in subcircuits:
                walk(f"{prefix}.{child}", target, seen | {name})

    for child, target in top:
        if _check(target, subcircuits, child):
            found.append(child)
        elif target in subcircuits:
            walk(child, target, set())
    return found


def pfet_count(subcircuits, top):
    """Return the number of pfets below the top level, counted by multiplying instance counts."""
    memory = {}

    def count(name, depth=0):
        if depth > len(subcircuits):
            raise NetlistError(f"subcircuit {name} contains itself")
        if name not in memory:
            memory[name] = sum(1 if target == PFET else count(target, depth + 1)
                               for _, target in subcircuits[name] if target == PFET or target in subcircuits)
        return memory[name]

    return sum(1 if target == PFET else count(target) for _, target in top
               if target == PFET or target in subcircuits)


def unreached(subcircuits, top):
    """Return the subcircuits that no top-level instance reaches."""
    reached = set()
    waiting = [target for _, target in top]
    while waiting:
        name = waiting.pop()
        if name in subcircuits and name not in reached:
            reached.add(name)
            waiting += [target for _, target in subcircuits[name]]
    return sorted(set(subcircuits) - reached)


def device(path):
    """Return the ngspice vector name of a pfet's inner device."""
    return f"@m.{path}.m{PFET}"


def alter_lines(paths, dvth, mu):
    """Return the .control lines that lower each pfet's delvto by dvth and set its mulu0 to mu.

    ngspice reads the kit's own delvto (an expression, with any mismatch draw)
    without an operating point, so the lines may come before the first
    analysis. A later reset reloads the circuit and undoes them. Each pfet is
    read back after the alters and counted into dose_pfets_confirmed. The
    lines hold no $ substitution, because ngspice strips " $" as a comment
    from the control lines of an included file.
    """
    step = f"- {dvth:.6g}" if dvth >= 0 else f"+ {-dvth:.6g}"
    back = f"+ {dvth:.6g}" if dvth >= 0 else f"- {-dvth:.6g}"
    lines = [f"* dose step on {len(paths)} pfets, delvto lowered by {dvth:.6g} V, mulu0 {mu:.6g}",
             "let dose_pfets_confirmed = 0"]
    for path in paths:
        vector = device(path)
        lines += [f"let dose_old = {vector}[delvto]",
                  f"alter {vector}[delvto] = dose_old {step}",
                  f"alter {vector}[mulu0] = {mu:.6g}",
                  f"let dose_pfets_confirmed = dose_pfets_confirmed + (abs({vector}[delvto] - dose_old {back}) lt 1e-9)"
                  f" * (abs({vector}[mulu0] - {mu:.6g}) lt 1e-9)"]
    lines.append("print dose_pfets_confirmed")
    return lines


def altered(lines):
    """Return the number of pfets that get both alters in the given lines."""
    pattern = re.compile(rf"^alter @m\.(\S+)\.m{PFET}\[(delvto|mulu0)\] = ")
    seen = {"delvto": set(), "mulu0": set()}
    for line in lines:
        match = pattern.match(line)
        if match:
            seen[match[2]].add(match[1])
    return len(seen["delvto"] & seen["mulu0"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lias.dose", description="Write the dose corner's alter lines for every pfet.")
    parser.add_argument("netlists", nargs="+", metavar="NETLIST",
                        help="netlist files, every one the deck includes, since .include cards are not followed")
    parser.add_argument("--deck", help="deck whose top-level X cards set the instance paths")
    parser.add_argument("--dvth", type=float, required=True, help="threshold magnitude increase in volts")
    parser.add_argument("--mu", type=float, required=True, help="mobility factor mulu0")
    parser.add_argument("--out", required=True, help="file for the .control lines")
    parser.add_argument("--block", action="store_true",
                        help="wrap the lines in .control and .endc, for a deck to include before its own block")
    arguments = parser.parse_args(argv)

    # Follow the hierarchy
    try:
        subcircuits, top = read(arguments.netlists, arguments.deck)
        paths = pfet_paths(subcircuits, top)
        expected = pfet_count(subcircuits, top)
    except (NetlistError, OSError) as error:
        print(f"dose: {error}", file=sys.stderr)
        return 2
    print(f"read {len(subcircuits)} subcircuits and {len(top)} top-level instances", file=sys.stderr)
    for name in unreached(subcircuits, top):
        if any(target == PFET for _, target in subcircuits[name]):
            print(f"warning: subcircuit {name} holds pfets but is not instantiated", file=sys.stderr)

    # Write the alters
    lines = alter_lines(paths, arguments.dvth, arguments.mu)
    if arguments.block:
        lines = [".control", *lines, ".endc"]
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    count = altered(Path(arguments.out).read_text().split("\n"))
    print(f"dose_pfets_altered = {count}")
    print(f"dose_pfets_in_netlist = {expected}")

    # Check the counts
    if count != expected:
        print("dose: the altered pfets differ from the pfets in the netlist", file=sys.stderr)
        return 1
    if count == 0 and (arguments.dvth != 0 or arguments.mu != 1):
        print("dose: no pfet to alter", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
