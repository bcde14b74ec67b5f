"""Running ngspice: batch decks, composed signoff decks and the shared library."""

import ctypes
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

LIBRARY = "/usr/local/lib/libngspice.so"
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(?!=)\s*(.*)$")
_FAILURE = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|^\s*error:|error on line|simulation\(s\) aborted|aborted|"
    r"timestep too small|failed!|^\s*\w+\s*=\s*failed\s*$|no such vector|no such variable|"
    r"is not available or has zero length|not or not yet available|no such command|"
    r"undefined parameter|unable to open|could not find|cannot open|unknown subckt|unknown model|"
    r"too (few|many) parameters for subcircuit|is not a valid .* line, ignored",
    re.I,
)


class SpiceError(Exception):
    pass


def parse_figures(text):
    """{name: value} of every 'name = number' line; the last value of a name wins."""
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        words = match[2].split()
        try:
            value = float(words[0]) if words else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"figure without a number: {line.strip()[:120]}")
        figures[match[1]] = value
    return figures


def failures(text):
    """Log lines that show an error, an aborted run or a failed measure."""
    return [line.strip()[:200] for line in text.splitlines() if _FAILURE.search(line)]


def run_deck(deck, cwd, log_name=None, timeout=1800):
    """Run `ngspice -b deck` in cwd on one thread. Returns (figures, log text)."""
    cwd = Path(cwd)
    if not (cwd / deck).is_file():
        raise SpiceError(f"no deck {cwd / deck}")
    command = ["ngspice", "-b", str(deck)]
    # Line buffering keeps stderr messages from landing inside a printed number.
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", "-eL"] + command
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")

    try:
        done = subprocess.run(command, cwd=cwd, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        text = (error.stdout or b"").decode(errors="replace")
        _write_log(cwd, log_name, text)
        raise SpiceError(f"{deck}: ngspice timed out after {timeout} s") from None
    text = done.stdout.decode(errors="replace")
    _write_log(cwd, log_name, text)

    if done.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited with {done.returncode}")
    found = failures(text)
    if found:
        raise SpiceError(f"{deck}: " + "; ".join(found[:3]))
    try:
        return parse_figures(text), text
    except ValueError as error:
        raise SpiceError(f"{deck}: {error}") from None


def _write_log(cwd, log_name, text):
    if log_name:
        (Path(cwd) / log_name).write_text(text)


# values and the top's parts

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def spice_number(text):
    """A SPICE value such as 9.4n, 15f or 2.5meg as a float."""
    match = _NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * _SUFFIX.get((match[2] or "").lower(), 1.0)


def _statements(text):
    """Lines with their '+' continuations joined, comments left out."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def subckt_ports(text, cell):
    """The ports of one subcircuit, in order."""
    for line in _statements(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"no subcircuit {cell}")


def subckt_lines(text, cell):
    """Word lists of the device lines of one subcircuit."""
    body = None
    for line in _statements(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            body = []
        elif words[0].lower() == ".ends" and body is not None:
            return body
        elif body is not None:
            body.append(words)
    raise ValueError(f"no subcircuit {cell}")


def top_parts(text, cell):
    """A subcircuit's inductors {instance: henry} and wire loads {net: farad}."""
    inductors, wires = {}, {}
    for words in subckt_lines(text, cell):
        name = words[0]
        if name.lower().startswith("x") and len(words) == 5 and words[3] == "ind_q8":
            key, _, value = words[4].partition("=")
            if key.lower() != "l":
                raise ValueError(f"{name}: no l= on an inductor")
            inductors[name[1:].lower()] = spice_number(value)
        elif name.lower().startswith("c") and len(words) == 4:
            if words[2] != "vss":
                raise ValueError(f"{name}: a wire load must go to vss")
            wires[words[1]] = wires.get(words[1], 0.0) + spice_number(words[3])
    return inductors, wires


# decks for command benches

def subckt_names(text):
    return [line.split()[1] for line in _statements(text) if line.split()[0].lower() == ".subckt"]


def without_subckts(text, cells):
    """The text with the named subcircuits left out."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] in cells:
            skipping = True
        if not skipping:
            kept.append(line)
        elif words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept)


_IP_INCLUDE = re.compile(r"^\s*\.include\s+[\"']?ip/", re.I)


def compose(body_path, header, netlist, root, params=None, overrides=None, fills=None):
    """Text of a deck that runs a bench body on signoff's header and netlist.

    fills replaces each {{name}} in the body; every placeholder must be filled.
    """
    lines = Path(body_path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{body_path}: empty deck")
    root = Path(root).resolve()

    head = [f"* {Path(body_path).stem} on the signoff netlist", f'.include "{header}"']
    # These follow the header on purpose, because the later .temp or .param wins in ngspice.
    for name, value in (overrides or {}).items():
        head.append(f".temp {value}" if name.lower() == "temp" else f".param {name}={value}")
    head += [f'.include "{netlist}"', f'.include "{root}/ip/ind_q8.spice"']
    top = root / "ip" / "eisvogel.spice"
    netlist_text = Path(netlist).read_text() if Path(netlist).is_file() else ""
    drawn = [cell for cell in subckt_names(top.read_text()) if defines(netlist_text, cell)] if top.is_file() else []
    if drawn:
        head += [f"* {top}, less {', '.join(drawn)}, which the netlist holds as drawn",
                 without_subckts(top.read_text(), drawn)]
    else:
        head.append(f'.include "{top}"')

    body = [line for line in lines[1:] if not _IP_INCLUDE.match(line)]
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^\s*\.param\s+(.*\b{re.escape(name)}\s*=.*)$", re.I)
        found = [i for i, line in enumerate(body) if pattern.match(line)]
        if len(found) != 1:
            raise ValueError(f"{body_path}: .param {name} appears {len(found)} times, not once")
        if len(re.findall(r"=", pattern.match(body[found[0]])[1])) != 1:
            raise ValueError(f"{body_path}: .param {name} shares its line with another parameter")
        body[found[0]] = f".param {name}={value}"

    text = "\n".join(body)
    for name, value in (fills or {}).items():
        if "{{" + name + "}}" not in text:
            raise ValueError(f"{body_path}: no placeholder {{{{{name}}}}}")
        text = text.replace("{{" + name + "}}", value)
    left = re.findall(r"\{\{(\w+)\}\}", text)
    if left:
        raise ValueError(f"{body_path}: placeholder {{{{{left[0]}}}}} left unfilled")
    return "\n".join(head) + "\n" + text + "\n"


def instance_nodes(schematic_text, cell, instance):
    """(nodes, subcircuit) of one instance line of a subcircuit."""
    for words in subckt_lines(schematic_text, cell):
        if words[0].lower() == instance.lower():
            nodes = [word for word in words[1:] if "=" not in word]
            return nodes[:-1], nodes[-1]
    raise ValueError(f"no instance {instance} in subcircuit {cell}")


def resolve_net(schematic_text, top, path, net):
    """(instances, net): the highest level at which a net inside instance path of subckt top is named.

    A port of a lower subcircuit is the net that it is wired to above, as when the netlist is flattened.
    """
    maps, cell = [], top
    for instance in path:
        nodes, child = instance_nodes(schematic_text, cell, instance)
        ports = subckt_ports(schematic_text, child)
        if len(nodes) != len(ports):
            raise ValueError(f"{instance} in {cell} has {len(nodes)} nodes, and {child} has {len(ports)} ports")
        maps.append(dict(zip(ports, nodes)))
        cell = child
    depth = len(path)
    while depth and net in maps[depth - 1]:
        net = maps[depth - 1][net]
        depth -= 1
    return [instance.lower() for instance in path[:depth]], net


def flat_net(schematic_text, top, path, net):
    """The name that a net inside instance path of subckt top takes in top's flat extraction (x1/n becomes x1_n)."""
    instances, net = resolve_net(schematic_text, top, path, net)
    return re.sub(r"[^\w!\[\]]+", "_", "/".join(instances + [net])).strip("_")


def defines(netlist_text, cell):
    try:
        subckt_ports(netlist_text, cell)
    except ValueError:
        return False
    return True


def net_probe(netlist_text, schematic_text, top, top_path, path, net):
    """ngspice's name of a net inside instance path of subckt top, itself instance top_path of the bench.

    The core is either flat, as Magic extracts it, or a hierarchy of leaves.
    """
    if defines(netlist_text, top):
        return f"{top_path}.{flat_net(schematic_text, top, path, net)}"
    instances, net = resolve_net(schematic_text, top, path, net)
    return ".".join([top_path] + instances + [net])


def branch_currents(netlist_text, schematic_text, top, top_path, path, model, gate, drain):
    """Probes of one branch of the core: the `model` devices of the leaf at instance path with their
    gate on `gate` and a diffusion on `drain`, both named as inside that leaf.

    The leaf is looked for as its own subcircuit in the netlist, or else in a flat extraction of top,
    whose devices are renumbered and whose nets take the schematic's flattened names.
    """
    leaf = top
    for instance in path:
        _, leaf = instance_nodes(schematic_text, leaf, instance)
    if defines(netlist_text, leaf):
        return device_currents(netlist_text, leaf, ".".join([top_path] + [p.lower() for p in path]), model, gate,
                               drain)
    if not defines(netlist_text, top):
        raise ValueError(f"the netlist holds neither {leaf} nor a flat {top}")
    return device_currents(netlist_text, top, top_path, model, flat_net(schematic_text, top, path, gate),
                           flat_net(schematic_text, top, path, drain))


def device_currents(netlist_text, cell, path, model, gate, drain):
    """Probes of the channel current of every `model` device in subckt `cell` with its gate on
    `gate` and one diffusion on `drain`, so that their sum is the branch current.

    Works on the schematic and on an extracted netlist, whose devices are split and renamed.
    ngspice reports a MOSFET's id in its conducting direction, so fingers that the extraction
    drew with drain and source the other way round still add with the same sign.
    """
    try:
        body = subckt_lines(netlist_text, cell)
    except ValueError:
        raise ValueError(f"no subcircuit {cell} in the netlist") from None

    probes = []
    for words in body:
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5] != model:
            continue
        name, d, g, s = words[0].lower(), words[1], words[2], words[3]
        if g != gate or drain not in (d, s):
            continue
        probes.append(f"@m.{path}.{name}.m{model}[id]")
    if not probes:
        raise ValueError(f"no {model} in {cell} with its gate on {gate} and a diffusion on {drain}")
    return probes


# shared library

class _VectorInfo(ctypes.Structure):
    _fields_ = [("vname", ctypes.c_char_p), ("vtype", ctypes.c_int), ("vflags", ctypes.c_short),
                ("vrealdata", ctypes.POINTER(ctypes.c_double)), ("vcompdata", ctypes.c_void_p),
                ("vlength", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# ngspice keeps the callbacks for the life of the process, so they must never be collected.
_shared = {}


def _library(path):
    if "lib" in _shared:
        return _shared["lib"]
    lib = ctypes.CDLL(path)
    lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
    lib.ngSpice_Command.restype = ctypes.c_int
    lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
    lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)

    lines, exits = [], []

    def on_print(text, ident, user):
        line = text.decode(errors="replace")
        lines.append(line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line)
        return 0

    def on_status(text, ident, user):
        return 0

    def on_exit(status, unload, quit, ident, user):
        exits.append(status)
        return 0

    callbacks = (_PRINT(on_print), _STATUS(on_status), _EXIT(on_exit))
    if lib.ngSpice_Init(*callbacks, None, None, None, None) != 0:
        raise SpiceError("ngSpice_Init failed")
    _shared.update(lib=lib, callbacks=callbacks, lines=lines, exits=exits)
    return lib


class Session:
    """One ngspice inside this process. The library is global, so only one session is used at a time."""

    def __init__(self, library=LIBRARY):
        self._lib = _library(library)
        self._lines = _shared["lines"]
        self._start = len(self._lines)
        for line in INIT:
            self.command(line)

    def command(self, text):
        mark, exits = len(self._lines), len(_shared["exits"])
        status = self._lib.ngSpice_Command(text.encode())
        found = failures("\n".join(self._lines[mark:]))
        if status != 0 or len(_shared["exits"]) != exits:
            raise SpiceError(f"{text!r}: ngspice returned {status}")
        if found:
            raise SpiceError(f"{text!r}: " + "; ".join(found[:3]))

    def source(self, path):
        self.command(f"source {Path(path).resolve()}")

    def vector(self, name):
        mark = len(self._lines)
        info = self._lib.ngGet_Vec_Info(name.encode())
        del self._lines[mark:]
        if not info:
            raise SpiceError(f"no vector {name}")
        vector = info.contents
        if not vector.vrealdata:
            raise SpiceError(f"vector {name} is complex")
        return np.ctypeslib.as_array(vector.vrealdata, shape=(vector.vlength,)).copy()

    @property
    def log(self):
        return "\n".join(self._lines[self._start:])
