import concurrent.futures
import queue
import re
from dataclasses import dataclass
from pathlib import Path

from thorn_timer import ngspice
from thorn_timer.ngspice import SimulationError

SEED = 1
MARK = re.compile(r"^\s*@corner\s+(\S+)\s*$", re.M)


class BudgetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    name: str
    deck: str
    corners: tuple   # names the deck marks with '@corner NAME' lines, in order
    wanted: tuple = ()


class Budget:
    """A count of ngspice runs that a search may spend, never a time."""

    def __init__(self, runs):
        if runs < 1:
            raise ValueError("a budget needs at least one run")
        self.runs = runs
        self.spent = 0

    def spend(self, count):
        if self.spent + count > self.runs:
            raise BudgetError(f"the budget of {self.runs} ngspice runs is spent ({self.spent} run, {count} more asked)")
        self.spent += count


def seeded(deck, seed):
    """The deck with a fixed seed for every random function, set right after its title."""
    title, newline, body = deck.partition("\n")
    if not newline:
        raise SimulationError("a deck must start with a title line")
    return f"{title}\n.option seed={seed}\n{body}"


def split(output, corners, wanted=()):
    """{corner: figures} from the output of a deck that runs several corners, each after an '@corner NAME' line."""
    ngspice.check(output)
    marks = list(MARK.finditer(output))
    printed = [mark.group(1) for mark in marks]
    if printed != list(corners):
        raise SimulationError(f"the deck marked corners {printed}, expected {list(corners)}")
    results = {}
    for mark, following in zip(marks, marks[1:] + [None]):
        text = output[mark.end():following.start() if following else len(output)]
        try:
            results[mark.group(1)] = ngspice.figures(text, wanted)
        except SimulationError as error:
            raise SimulationError(f"corner {mark.group(1)}: {error}") from None
    return results


def run(jobs, folder, workers=2, seed=SEED, budget=None, minutes=ngspice.DEFAULT_MINUTES):
    """Run the jobs on a pool of workers, each in a folder of its own; {job name: {corner: figures}}."""
    jobs = list(jobs)
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise SimulationError("two jobs share a name")
    if budget is not None:
        budget.spend(len(jobs))
    folder = Path(folder)
    free = queue.Queue()
    for index in range(workers):
        free.put(folder / f"worker{index}")

    def one(job):
        place = free.get()
        try:
            output = ngspice.execute(seeded(job.deck, seed), place, minutes, stem=job.name)
        finally:
            free.put(place)
        return split(output, job.corners, job.wanted)

    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        return dict(zip(names, pool.map(one, jobs)))
