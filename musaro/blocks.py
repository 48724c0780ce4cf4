import os
import re
import subprocess
from pathlib import Path

from musaro.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent

# cell netlists that the run's own netlist replaces
CELL_INCLUDE = re.compile(r"^\.include\s+(build/netlist/\S+|\$ROOT/spice/slice\.spice)\s*$", re.I)
PARAM = re.compile(r"^\.param\s+(\w+)\s*=", re.I)
FAILURE = re.compile(r"^(error|.*simulation\(s\) aborted|.*timestep too small|.*singular matrix)", re.I)


class BlockError(RuntimeError):
    """A block simulation failed, or its result is missing or garbled."""


class Corner:
    """The signoff corner that a command bench runs at, read from its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.name = environ.get("SIGNOFF_CORNER", "")
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as error:
            raise BlockError(f"{error.args[0]} is not set; run this as a signoff command bench") from None
        except ValueError as error:
            raise BlockError(f"corner supply or temperature is not a number ({error})") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockError(f"{path}: no such file")


def deck_text(source, corner, params=None):
    """A bench deck with the corner's models and cells in place of its own includes.

    params replaces the deck's .param of the same name, or adds one.
    """
    lines = Path(source).read_text().splitlines()
    if not lines:
        raise BlockError(f"{source}: empty deck")
    params = dict(params or {})
    body = []
    for line in lines[1:]:
        if CELL_INCLUDE.match(line.strip()):
            continue
        match = PARAM.match(line.strip())
        if match and match.group(1) in params:
            name = match.group(1)
            line = f".param {name}={params.pop(name)}"
        body.append(line.replace("$ROOT", str(ROOT)))
    head = [lines[0], f".include {corner.header}", f".include {corner.netlist}"]
    head += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(head + body) + "\n"


def run_deck(source, corner, name, outputs, params=None):
    """Run one deck in its own folder under the corner's and return that folder.

    Fails unless ngspice exits cleanly, its log has no error line, and every
    named output file exists.
    """
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.dat"):
        stale.unlink()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / "run.sp"
    deck.write_text(deck_text(ROOT / source, corner, params))
    log = folder / "run.log"
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    errors = [line for line in log.read_text(errors="replace").splitlines() if FAILURE.match(line.strip())]
    if status != 0 or errors:
        detail = errors[0] if errors else f"exit status {status}"
        raise BlockError(f"{name}: ngspice failed ({detail}); see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BlockError(f"{name}: ngspice wrote no {output}; see {log}")
    return folder


def read(folder, output):
    return read_wrdata(Path(folder) / output)
