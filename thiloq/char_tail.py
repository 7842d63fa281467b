"""Tail current after the release of tail_fast, from the tail bench's deck, for the model's cold start."""

import re

from thiloq.spice_runs import ROOT, SimulationError

DECK = ROOT / "benches" / "tail.sp"
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_inv_2"]
TABLE = re.compile(r"^table\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class TailError(Exception):
    pass


def deck_text(space):
    """The tail bench's deck with this corner's header, the netlist and the kit cells it needs."""
    lines = DECK.read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith((".", "+")):
        raise TailError(f"{DECK}: no title line")
    includes = [f".include {space.header}", f".include {space.netlist}", space.kit_cells(KIT_CELLS)]
    body = "\n".join(lines[1:])
    if body.count("\n.endc") != 1:
        raise TailError(f"{DECK}: expected one .endc")
    body = body.replace("\n.endc", "\necho characterisation done\n.endc")
    return "\n".join([lines[0], *includes, body, ""])


def parse_table(text):
    """Time after the release (s) and tail current (A) of every table line, in time order."""
    times, currents = [], []
    for line in text.splitlines():
        match = TABLE.match(line)
        if not match:
            continue
        try:
            after_us, tail_ma, _ = (float(word) for word in match.groups())
        except ValueError:
            raise TailError(f"unreadable table line '{line.strip()}'") from None
        times.append(after_us * 1e-6)
        currents.append(tail_ma * 1e-3)
    if len(times) < 2:
        raise TailError(f"{len(times)} table lines, a tail against time needs at least 2")
    if times[0] != 0.0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise TailError("the table's times do not start at the release and increase")
    if min(currents) <= 0.0:
        raise TailError("a tail current in the table is not positive")
    return times, currents


def tail_part(space):
    """Tail current against time after tail_fast falls, and its settled value, at this corner."""
    figures = space.run("tail", deck_text(space))
    try:
        settled = figures["tail_settled_ma"][0] * 1e-3
        fast_cycles = int(figures["fast_cycles"][0])
    except KeyError as missing:
        raise TailError(f"tail: no figure {missing}") from None
    log = space.path("tail.log").read_text(errors="replace")
    try:
        times, currents = parse_table(log)
    except TailError as error:
        raise SimulationError(f"tail: {error}") from None
    return {"after_release_s": times, "current_a": currents, "settled_a": settled, "fast_cycles": fast_cycles}
