import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from thorn_timer import kit as kits

# "name = value", with the trig, targ, at, from and to fields that meas adds
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                    r"(?:\s+(?:targ|trig|at|from|to)\s*=\s*\S+)*\s*$")
FAILURES = (
    re.compile(r"^\s*Error\b.*", re.I | re.M),
    re.compile(r"^.*\bmeas(?:ure)?\b.*\bfailed\b.*$", re.I | re.M),
    re.compile(r"^.*could not find a valid modelname.*$", re.I | re.M),
    re.compile(r"^.*\b(timestep too small|singular matrix|no convergence)\b.*$", re.I | re.M),
    re.compile(r"^.*\bunknown subckt\b.*$", re.I | re.M),
)
DEFAULT_MINUTES = 10
# Start-up file of every run, as signoff writes it for the kit. ngbehavior=hsa reads the kit's subcircuit
# parameters several times faster, which a tree of 900 devices needs.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"

    def models(self, kit="sky130A"):
        """The model lines: the kit's section for the process, with this corner's resistors and capacitors."""
        library = kits.kit_path(kit, "lib")
        if (self.res, self.cap) == ("nom", "nom"):
            kits.section(kit, self.process)
            return f'.lib "{library}" {self.process}\n'
        return kits.section_with_passives(kit, self.process, self.res, self.cap)

    def header(self, kit="sky130A"):
        return f"{self.models(kit)}.temp {self.temp:g}\n.param vdd={self.vdd:g}\n"


def bench(text, corner, includes=()):
    """A bench deck for one corner: its title line, the corner's models and the included files, then its body."""
    title, newline, body = text.partition("\n")
    if not newline or not title.strip() or title.lstrip().startswith("."):
        raise SimulationError("a bench must start with a title line")
    lines = "".join(f'.include "{path}"\n' for path in includes)
    return f"{title}\n{corner.header()}{lines}{body}"


def check(text):
    """Raise on the first error, failed measure or convergence failure that ngspice printed."""
    for pattern in FAILURES:
        found = pattern.search(text)
        if found:
            raise SimulationError(f"ngspice reported: {found.group(0).strip()}")


def figures(text, wanted=()):
    """{name: value} of every 'name = number' line; a wanted name that is missing, or an ngspice error, raises."""
    check(text)
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in wanted if name.lower() not in values]
    if missing:
        raise SimulationError(f"ngspice printed no figure for {', '.join(missing)}")
    return values


def execute(deck, folder, minutes=DEFAULT_MINUTES, stem="deck"):
    """Run one deck in batch mode, one thread, in its own folder; return what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "set num_threads=1" not in deck:
        raise SimulationError("a deck must set num_threads=1 in its control block")
    path = folder / f"{stem}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=environment)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {minutes} minutes on {path}") from None
    output = done.stdout + done.stderr
    log = folder / f"{stem}.log"
    log.write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}; see {log}")
    return output


def run(deck, folder, wanted=(), minutes=DEFAULT_MINUTES):
    """Run one deck and return its figures."""
    return figures(execute(deck, folder, minutes), wanted)
