"""Running the model's own ngspice decks at a corner (command benches: `signoff help spec`).

A command bench gets the corner's model lines in $SIGNOFF_HEADER and its cells in $SIGNOFF_NETLIST.
deck_text() builds a deck from a bench file of benches/: its title line, then both includes, then
the rest with $ROOT replaced by the project's folder (ngspice also reads $ROOT from the
environment, for files that a deck includes) and any .param named in `params` set to the
given value; spiceinit() is the start-up file of a run folder (one thread; the kit's compiled
device models). model.blocks.Runner runs the decks.
"""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SpiceError(RuntimeError):
    """A deck could not be built or its simulation failed."""


def env_paths(env):
    """($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR) from a command bench's environment."""
    try:
        paths = tuple(env[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as exc:
        raise SpiceError(f"{exc.args[0]} is not set: run as a signoff command bench") from None
    for p in paths[:2]:
        if not os.path.isfile(p):
            raise SpiceError(f"no such file: {p}")
    return paths


def deck_text(bench, header, netlist, params=None):
    """The deck of benches/BENCH with the corner's header and cells included."""
    path = os.path.join(ROOT, "benches", bench)
    with open(path) as fh:
        lines = fh.read().splitlines()
    if not lines:
        raise SpiceError(f"{path} is empty")
    body = "\n".join(lines[1:]).replace("$ROOT", ROOT)
    for name, value in (params or {}).items():
        pattern = rf"^(\.param\s+(?:\S+\s+)*?){name}\s*=\s*\S+"
        body, n = re.subn(pattern, rf"\g<1>{name}={value:.10g}", body, flags=re.MULTILINE | re.I)
        if n != 1:
            raise SpiceError(f"{bench} sets .param {name} {n} times, not once")
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def spiceinit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpiceError("PDK_ROOT is not set")
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        path = os.path.join(osdi, name)
        if not os.path.isfile(path):
            raise SpiceError(f"no such file: {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"
