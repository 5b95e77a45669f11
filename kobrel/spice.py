# ----------------------------------------------------------------------------
# kobrel/spice.py  ngspice runs on the SKY130 kit
# ----------------------------------------------------------------------------
"""Model header and batch runs for scripts that simulate outside signoff.

Inside signoff, $SIGNOFF_HEADER takes the place of header().
"""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kobrel.limits.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    if not root.is_dir():
        raise SpiceError(f"no SKY130 kit at {root}: set PDK_ROOT")
    return root


def corners():
    """Corner table of the locked limits file, by name."""
    if not LIMITS.is_file():
        raise SpiceError(f"missing {LIMITS}")
    table = tomllib.loads(LIMITS.read_text())
    return {c["name"]: c for c in table["corner"]}


def corner(name):
    table = corners()
    if name not in table:
        raise SpiceError(f"unknown corner '{name}' (known: {', '.join(table)})")
    return table[name]


def header(name="tt", temp=None, vdd=None, seed=None):
    """Model includes and options of one corner, as signoff writes them."""
    c = corner(name)
    temp = c["temp"] if temp is None else temp
    vdd = c["vdd"] if vdd is None else vdd
    res = {"high": "high", "low": "low"}.get(c.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(c.get("cap"), "nom")
    rescap = {"nom": "typical", "high": "high", "low": "low"}
    base = pdk_root() / "libs.tech" / "combined"
    cont = base / "continuous"
    lines = [
        f"* {name} temp={temp} vdd={vdd}",
        f".param MC_MM_SWITCH={0 if seed is None else 1}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {cont}/parameters_fet_{c['process']}.spice",
        f".include {cont}/parameters_res_{res}.spice",
        f".include {cont}/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{part}.spice")
    pair = f"res_{rescap[res]}__cap_{rescap[cap]}"
    lines += [
        f".include {base}/corners/{c['process']}.spice",
        f".include {base}/corners/{c['process']}/specialized_cells.spice",
        f".include {base}/rescap/{pair}.spice",
        f".include {base}/rescap/{pair}__lin.spice",
        f".option seed={1 if seed is None else seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run", timeout=7200):
    """Run one deck in batch mode in its own folder; return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError as err:
        raise SpiceError("ngspice is not installed") from err
    except subprocess.TimeoutExpired as err:
        raise SpiceError(f"{path}: ngspice ran past {timeout} s") from err
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = re.search(r"^(?:Error|ERROR)\b.*|.*\b(?:simulation\(s\) aborted|Timestep too small|"
                      r"singular matrix|no such vector|could not find a valid modelname).*",
                      log, re.M | re.I)
    if done.returncode != 0 or fatal:
        why = fatal.group(0).strip() if fatal else f"exit {done.returncode}"
        raise SpiceError(f"{path}: {why} (log {folder / (name + '.log')})")
    return log


def figures(text):
    """Every 'name = number' line of a run's output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file (x, y pairs): x of the first, then each y."""
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing simulation output {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SpiceError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)]


def logical_lines(text):
    """Lines of a netlist with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_span(lines, cell):
    """(first, end, ports) of subcircuit cell in logical lines: the index of its
    .subckt line, of its .ends line, and its port names in lower case."""
    start = [n for n, line in enumerate(lines)
             if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if len(start) != 1:
        raise SpiceError(f"the netlist defines subcircuit {cell} {len(start)} times, not once")
    first = start[0]
    end = next((n for n in range(first + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[n], re.I)), None)
    if end is None:
        raise SpiceError(f"subcircuit {cell} has no .ends")
    ports = [name.lower() for name in lines[first].split()[2:] if "=" not in name]
    return first, end, ports


def resistor_chain(netlist, cell, end):
    """Inner nodes of the resistor chain that leaves node end of subcircuit cell.

    An extracted poly resistor drawn as straight segments becomes a chain of
    resistor instances whose inner nodes join two segments and nothing else
    (parasitic capacitors aside). The chain is followed from end, through such
    nodes, to the resistor's other end; an unsegmented resistor has none. A
    chain that carries no DC current sits at its ends' voltage throughout,
    which an operating point can be given as its first guess.
    """
    lines = logical_lines(netlist)
    first, last, port_list = subckt_span(lines, cell)
    ports = set(port_list)
    uses, names, links = {}, {}, {}
    for line in lines[first + 1:last]:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        nodes = [f for f in fields[1:] if "=" not in f]
        resistor = "res_" in nodes[-1].lower() and len(nodes) >= 3
        for position, node in enumerate(nodes[:-1]):
            names.setdefault(node.lower(), node)
            uses.setdefault(node.lower(), []).append(resistor and position < 2)
        if resistor:
            a, b = nodes[0].lower(), nodes[1].lower()
            links.setdefault(a, []).append(b)
            links.setdefault(b, []).append(a)
    if end.lower() not in uses:
        return []  # no instance of the cell touches end: no chain leaves it

    def inner(node):
        return node not in ports and len(uses[node]) == 2 and all(uses[node])

    found, seen = [], {end.lower()}
    frontier = [n for n in links.get(end.lower(), []) if inner(n)]
    while frontier:
        node = frontier.pop()
        if node in seen:
            continue
        seen.add(node)
        found.append(names[node])
        frontier += [n for n in links[node] if n not in seen and inner(n)]
    return found


def cell_words(netlist, cell):
    """Lower-case words of the element lines of subcircuit cell (nodes among them)."""
    lines = logical_lines(netlist)
    first, end, _ = subckt_span(lines, cell)
    words = set()
    for line in lines[first + 1:end]:
        fields = line.split()
        if fields and not fields[0].startswith("*"):
            words.update(f.lower() for f in fields[1:] if "=" not in f)
    if not words:
        raise SpiceError(f"the netlist has no subcircuit {cell} with elements")
    return words
