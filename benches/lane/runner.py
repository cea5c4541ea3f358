# ==============================================================================
# runner.py : ngspice runs of the lane benches, side by side
# ==============================================================================

import os
import re
import subprocess
import sys
import threading

from settings import FIGURES, BenchError

REFERENCE = re.compile(rb"Reference value :\s*([0-9.eE+-]+)")
FAILURE = re.compile(r"^Error|simulation\(s\) aborted|Timestep too small", re.M)

# Failures that another convergence setting can mend; any other error, such
# as a missing vector, fails the deck at once.
UNCONVERGED = re.compile(r"Timestep too small|op failed|operating point could not|"
                         r"iteration limit|simulation\(s\) aborted")

# A deck whose options line ends in one of these settings is run again with
# the next one when it fails. Every shunt here carries under 1 nA a volt
# against the microamperes measured.
CONVERGENCE = ["rshunt=1e9 gmin=1e-9", "rshunt=1e9 gmin=1e-10", "rshunt=1e9",
               "rshunt=1e7 gmin=1e-9"]


class Progress:
    """Simulated time of each run, on stderr and in the run folder's
    progress.txt, which the main job shows while signoff holds the output."""

    def __init__(self, folder, step=0.1):
        self.path = folder / "progress.txt"
        self.step = step
        self.lock = threading.Lock()
        self.done = {}

    def report(self, name, simulated, stop):
        with self.lock:
            share = simulated / stop
            if share < self.done.get(name, 0.0) + self.step:
                return
            self.done[name] = share
            line = f"{name}: {1e9 * simulated:.1f} of {1e9 * stop:.1f} ns simulated"
            print(line, file=sys.stderr, flush=True)
            with open(self.path, "a") as stream:
                stream.write(line + "\n")

    def note(self, line):
        with self.lock:
            print(line, file=sys.stderr, flush=True)
            with open(self.path, "a") as stream:
                stream.write(line + "\n")


def first_setting(deck_text):
    for index, setting in enumerate(CONVERGENCE):
        if f"klu {setting}\n" in deck_text:
            return index
    return None


def run_one(folder, name, stop, progress):
    """Runs one deck, following its progress, and returns its exit status.
    The process CPU time is appended to the log, because ngspice's own
    analysis times are wall-clock times."""
    run = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder,
                           stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT)
    with open(folder / (name + ".log"), "wb") as log:
        for chunk in iter(lambda: run.stdout.read1(65536), b""):
            log.write(chunk)
            if stop:
                for value in REFERENCE.findall(chunk):
                    progress.report(name, float(value), stop)
    _, status, usage = os.wait4(run.pid, 0)
    with open(folder / (name + ".log"), "a") as log:
        log.write(f"Process CPU time (seconds) = {usage.ru_utime + usage.ru_stime:.3f}\n")
    return os.waitstatus_to_exitcode(status)


def failed(folder, name, status):
    log = (folder / (name + ".log")).read_text(errors="replace")
    return status != 0 or bool(FAILURE.search(log))


def run_group(folder, names, stops, progress, errors):
    """An entry may be (name, writer): writer() writes the deck just before
    it runs, from what the group's earlier decks left."""
    for name in names:
        if isinstance(name, tuple):
            name, writer = name
            try:
                writer()
            except BenchError as error:
                errors.append(str(error))
                return
        deck = folder / (name + ".sp")
        first = first_setting(deck.read_text())
        # The deck's own setting first, then every other one once, in order
        order = [] if first is None else CONVERGENCE[first:] + CONVERGENCE[:first]
        attempt = 0
        while True:
            status = run_one(folder, name, stops.get(name), progress)
            if not failed(folder, name, status):
                break
            log = (folder / (name + ".log")).read_text(errors="replace")
            if attempt + 1 >= len(order) or not UNCONVERGED.search(log):
                errors.append(f"ngspice {name}.sp failed, see {name}.log")
                return
            setting = CONVERGENCE.index(order[attempt])
            (folder / (name + ".log")).rename(folder / f"{name}.failed{setting}.log")
            text = deck.read_text()
            deck.write_text(text.replace(f"klu {order[attempt]}\n", f"klu {order[attempt + 1]}\n"))
            attempt += 1
            progress.note(f"{name}: run again with {order[attempt]}")


def run_decks(folder, groups, stops=None, progress=None):
    """Each group's decks run in turn and the groups side by side. A deck
    whose options carry a convergence setting is run again with the next one
    when it fails."""
    progress = progress or Progress(folder)
    errors = []
    threads = [threading.Thread(target=run_group,
                                args=(folder, group, stops or {}, progress, errors))
               for group in groups]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise BenchError("; ".join(errors))


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

def tool(program, arguments, keep=None):
    """name = value lines of one tool call, kept in a file when asked so that
    a later call can read them."""
    out = subprocess.run([str(program)] + [str(a) for a in arguments], capture_output=True,
                         text=True)
    if out.returncode != 0:
        message = (out.stderr.strip().splitlines() or ["no message"])[0]
        raise BenchError(f"{program.name} failed: {message}")
    if keep:
        keep.write_text(out.stdout)
    values = {}
    for text in out.stdout.splitlines():
        if "=" not in text:
            raise BenchError(f"{program.name} printed an unparsed line: {text}")
        name, value = [part.strip() for part in text.split("=", 1)]
        values[name] = float(value)
    return values


def figures(arguments, keep=None):
    return tool(FIGURES, arguments, keep)
