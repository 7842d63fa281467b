"""ngspice runs for the block characterisation, inside a signoff command bench."""

import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "benches" / "char"
KIT_DEVICES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Log lines that void a run. Redefined kit cells are fine: the netlist repeats the
# cells that several blocks share, and ngspice keeps the first copy.
FATAL = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|could not be simulated"
    r"|no such vector|is not available|non-existent node|measure .* failed"
    r"|unknown (parameter|subckt|model)|cannot (find|open)",
    re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(Exception):
    pass


class Workspace:
    """Where the decks of one corner are written and run."""

    def __init__(self, folder, header, netlist, vdd, pdk_root):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = float(vdd)
        self.pdk = Path(pdk_root) / "ihp-sg13g2"
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.runs = 0
        self._count = threading.Lock()
        self._write_spiceinit()
        self._kit_cells = None

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError("not inside a signoff command bench: " + ", ".join(missing) + " unset")
        env = os.environ
        return cls(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                   env["SIGNOFF_VDD"], env["PDK_ROOT"])

    def _write_spiceinit(self):
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        for name in KIT_DEVICES:
            library = self.pdk / "libs.tech" / "ngspice" / "osdi" / name
            if not library.is_file():
                raise SimulationError(f"{library}: kit device library missing")
            lines.append(f"osdi '{library}'")
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def kit_cells(self, names):
        """Include line for the standard cells that a deck uses and the netlist lacks."""
        defined = {match.lower() for match in
                   re.findall(r"^\s*\.subckt\s+(\S+)", self.netlist.read_text(), re.MULTILINE | re.IGNORECASE)}
        wanted = sorted({name.lower() for name in names} - defined)
        if not wanted:
            return "* every standard cell comes with the netlist"
        library = self.pdk / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
        text = library.read_text()
        blocks = []
        for name in wanted:
            match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*",
                              text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
            if not match:
                raise SimulationError(f"standard cell {name} is neither in the netlist nor in {library}")
            blocks.append(match.group(0))
        path = self.folder / ("kit_" + "_".join(wanted) + ".spice")
        # Decks run side by side ask for the same file: each writes its own copy and moves it
        # into place, so that no run reads a file half written.
        partial = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
        partial.write_text("\n\n".join(blocks) + "\n")
        os.replace(partial, path)
        return f".include {path}"

    def render(self, template, **fields):
        """A deck from benches/char/TEMPLATE with each @KEY@ replaced."""
        text = (TEMPLATES / template).read_text()
        fields.setdefault("HEADER", str(self.header))
        fields.setdefault("NETLIST", str(self.netlist))
        fields.setdefault("ROOT", str(ROOT))
        for key, value in fields.items():
            text = text.replace(f"@{key}@", str(value))
        left = sorted(set(re.findall(r"@([A-Z_]+)@", text)))
        if left:
            raise SimulationError(f"{template}: no value for {', '.join(left)}")
        return text

    def run(self, name, deck, outputs=()):
        """Run one deck in batch mode; returns the figures it echoed as `name = value`."""
        with self._count:
            self.runs += 1
        deck_path = self.folder / f"{name}.sp"
        log_path = self.folder / f"{name}.log"
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        deck_path.write_text(deck)
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=self.folder,
                                    stdout=log, stderr=subprocess.STDOUT)
        log_text = log_path.read_text(errors="replace")
        return check_log(log_text, result.returncode, name, [self.folder / output for output in outputs])

    def path(self, name):
        return self.folder / name


def check_log(text, returncode, name="deck", outputs=()):
    """Figures echoed by a run, or SimulationError for any sign of a failed simulation."""
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {returncode}")
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if bad:
        raise SimulationError(f"{name}: " + "; ".join(bad[:3]))
    if "characterisation done" not in text:
        raise SimulationError(f"{name}: the run stopped before its end")
    for output in outputs:
        if not Path(output).is_file() or Path(output).stat().st_size == 0:
            raise SimulationError(f"{name}: wrote no {Path(output).name}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{name}: unreadable figure line '{line.strip()}'") from None
            if not np.isfinite(value):
                raise SimulationError(f"{name}: {match.group(1)} is not finite")
            figures.setdefault(match.group(1), []).append(value)
    return figures


def read_columns(path, min_rows=2):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path}: empty")
    names = [name.lower() for name in lines[0].split()]
    if len(names) < 2 or names[0] not in ("time", "frequency"):
        raise SimulationError(f"{path}: no header of column names")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable number ({error})") from None
    if len(rows) < min_rows:
        raise SimulationError(f"{path}: {len(rows)} rows, {min_rows} needed")
    if any(len(row) != len(names) for row in rows):
        raise SimulationError(f"{path}: rows do not match the {len(names)} named columns")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise SimulationError(f"{path}: non-finite values or a scale that does not increase")
    return {name: table[:, index] for index, name in enumerate(names)}
