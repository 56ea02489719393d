"""The machine's cores as one pool that every CPU-bound job of a check takes from."""

import contextlib
import fcntl
import os
import sys
import threading
import time
from pathlib import Path

POLL_S = 0.2

# Ranks of waiting jobs: free cores go to the highest rank first, and in the order of asking within a rank.
# The flow and the lanes' transistor runs are the longest jobs of a check, and the lanes' block runs lead to
# those runs, so they go ahead of the other benches' runs.
FLOW_RANK = 3
LANE_RUN_RANK = 2
LANE_BLOCKS_RANK = 1
TOP_RANK = 9


class PoolError(RuntimeError):
    pass


def size():
    """Cores in the pool: KOBUS_CORES, else the cores this process may run on."""
    text = os.environ.get("KOBUS_CORES", "")
    if text:
        if not text.isdigit() or int(text) < 1:
            raise PoolError(f"KOBUS_CORES={text!r} is not a count of cores")
        return int(text)
    return len(os.sched_getaffinity(0))


def folder():
    """KOBUS_CORE_POOL, else one pool for the user on this machine."""
    path = Path(os.environ.get("KOBUS_CORE_POOL") or f"/tmp/kobus-cores-{os.getuid()}")
    path.mkdir(parents=True, exist_ok=True)
    return path


def default_rank():
    """KOBUS_RANK, else 0: the rank of this process's jobs where a job gives none."""
    text = os.environ.get("KOBUS_RANK", "0")
    if not text.isdigit() or int(text) > TOP_RANK:
        raise PoolError(f"KOBUS_RANK={text!r} is not a rank from 0 to {TOP_RANK}")
    return int(text)


# cores this process holds now and at most, over all its threads
_held = {"now": 0, "most": 0}
_held_lock = threading.Lock()


def most_held_here():
    return _held["most"]


def _log(pool, sign, count, what):
    line = f"{time.time():.3f} {sign}{count} {os.getpid()} {what.replace(chr(10), ' ')}\n"
    with open(pool / "log", "a") as stream:
        stream.write(line)


def _try_slot(pool, index):
    stream = open(pool / f"slot{index}", "a")
    try:
        fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        stream.close()
        return None
    return stream


@contextlib.contextmanager
def _ticket(pool, rank):
    """A waiting job's place in the queue, a file locked for as long as the job waits.

    Names sort by rank, then by the time of asking. The file is locked under a hidden name and
    then renamed, so no other job can take a new ticket for the ticket of a dead job.
    """
    queue = pool / "queue"
    queue.mkdir(exist_ok=True)
    name = f"{TOP_RANK - rank}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    stream = open(queue / f".{name}", "w")
    try:
        fcntl.flock(stream, fcntl.LOCK_EX)
        os.rename(queue / f".{name}", queue / name)
        try:
            yield name
        finally:
            with contextlib.suppress(FileNotFoundError):
                os.unlink(queue / name)
    finally:
        stream.close()


def _live(queue, other):
    """An open file on the ticket other while its job waits, locked by that job; None where the ticket is
    gone, and a ticket left by a dead job is removed."""
    try:
        stream = open(queue / other)
    except FileNotFoundError:
        return None
    try:
        fcntl.flock(stream, fcntl.LOCK_SH | fcntl.LOCK_NB)
    except BlockingIOError:
        return stream
    with contextlib.suppress(FileNotFoundError):
        os.unlink(queue / other)
    stream.close()
    return None


def _first(pool, name):
    """Whether no waiting job stands ahead of the ticket name; tickets left by dead jobs are removed."""
    queue = pool / "queue"
    for other in sorted(entry for entry in os.listdir(queue) if not entry.startswith(".")):
        if other >= name:
            return True
        stream = _live(queue, other)
        if stream:
            stream.close()
            return False
    return True


def _wait_ahead(pool, name):
    """Wait until the live ticket just ahead of name leaves the queue; tickets left by dead jobs are removed.

    A waiting job blocks on that ticket's lock instead of polling the queue: with 200 jobs waiting in one
    process, polling five times a second kept two cores busy, and each job leaving wakes only the one behind it.
    """
    queue = pool / "queue"
    ahead = sorted((entry for entry in os.listdir(queue) if not entry.startswith(".") and entry < name),
                   reverse=True)
    for other in ahead:
        stream = _live(queue, other)
        if stream:
            with stream:
                fcntl.flock(stream, fcntl.LOCK_SH)
            return


@contextlib.contextmanager
def slots(count=1, what="job", rank=None):
    """Hold count cores of the pool while the block runs, waiting until they are free.

    signoff starts every corner's benches side by side and each bench starts jobs of its own, so
    no bench can size its jobs alone: every job of every bench, and of the copies that faults run
    in, takes its cores here. A slot is an flock on its file, so a job that dies gives it back.
    Waiting jobs queue by rank (default_rank() where none is given) and then by the time they
    asked, and only the first takes slots, holding the pool's gate while it does. A wide job
    therefore collects its cores one by one without narrow jobs taking them from under it, and
    it gives back what it holds if a job of a higher rank comes to stand ahead of it.
    """
    total = size()
    if count < 1:
        raise PoolError(f"{what}: asked for {count} cores")
    rank = default_rank() if rank is None else rank
    if not 0 <= rank <= TOP_RANK:
        raise PoolError(f"{what}: rank {rank} is not from 0 to {TOP_RANK}")
    count = min(count, total)
    pool = folder()
    taken = []
    try:
        with _ticket(pool, rank) as name, open(pool / "gate", "a") as gate:
            while len(taken) < count:
                if not _first(pool, name):
                    _wait_ahead(pool, name)
                    continue
                fcntl.flock(gate, fcntl.LOCK_EX)
                try:
                    while len(taken) < count and _first(pool, name):
                        for index in range(total):
                            stream = _try_slot(pool, index)
                            if stream:
                                taken.append(stream)
                                if len(taken) == count:
                                    break
                        else:
                            time.sleep(POLL_S)
                finally:
                    fcntl.flock(gate, fcntl.LOCK_UN)
                if len(taken) < count:
                    for stream in taken:
                        stream.close()
                    taken.clear()
        _log(pool, "+", count, what)
        with _held_lock:
            _held["now"] += count
            _held["most"] = max(_held["most"], _held["now"])
        try:
            yield count
        finally:
            with _held_lock:
                _held["now"] -= count
            _log(pool, "-", count, what)
    finally:
        for stream in taken:
            stream.close()


def _changes(lines):
    """(time, change) of each line of a pool log, in the order written; a garbled line fails."""
    for number, line in enumerate(lines, 1):
        words = line.split(maxsplit=3)
        if not line.strip():
            continue
        try:
            stamp = float(words[0])
            change = words[1]
            amount = int(change[1:])
        except (IndexError, ValueError):
            raise PoolError(f"line {number} of the pool log is not 'time +N pid what': {line!r}") from None
        if change[0] not in "+-" or amount < 1 or len(words) < 3:
            raise PoolError(f"line {number} of the pool log is not 'time +N pid what': {line!r}")
        yield number, stamp, amount if change[0] == "+" else -amount


def most_at_once(lines):
    """Most cores held at once in a pool log, and the number of takes; a garbled or unbalanced log fails.

    The log is read in the order it was written, not by its time stamps: a job writes its take after
    its slots are locked and its give before they are unlocked, and each line is one appended write,
    so two jobs overlap in the log only where they held cores together. Time stamps kept to the
    millisecond cannot order a job shorter than that against its own give.
    """
    held = most = takes = 0
    for number, _, change in _changes(lines):
        held += change
        takes += change > 0
        if held < 0:
            raise PoolError(f"line {number} of the pool log gives back more cores than were taken")
        most = max(most, held)
    if not takes:
        raise PoolError("the pool log holds no job")
    if held != 0:
        raise PoolError(f"the pool log ends with {held} cores still held")
    return most, takes


def average_held(lines):
    """Cores held on average from the log's first take to its last give, and that span in seconds.

    Every give less every take, each weighted by its time stamp, is the core-seconds held, whichever
    take a give belongs to. The log must balance as most_at_once() reads it.
    """
    most_at_once(lines)
    changes = list(_changes(lines))
    stamps = [stamp for _, stamp, _ in changes]
    span = max(stamps) - min(stamps)
    if span <= 0:
        raise PoolError("the pool log spans no time")
    held = -sum(stamp * change for _, stamp, change in changes)
    return held / span, span


def main(argv):
    """python3 -m kobus.cores hold N COMMAND...: run a command on N cores of the pool.
    python3 -m kobus.cores most [LOG]: the most cores held at once in a pool log, and the average."""
    if len(argv) >= 4 and argv[1] == "hold" and argv[2].isdigit():
        import subprocess

        with slots(int(argv[2]), what=" ".join(argv[3:])[:80]):
            return subprocess.run(argv[3:]).returncode
    if len(argv) in (2, 3) and argv[1] == "most":
        path = Path(argv[2]) if len(argv) == 3 else folder() / "log"
        if not path.is_file():
            print(f"no pool log at {path}", file=sys.stderr)
            return 1
        try:
            lines = path.read_text().splitlines()
            most, takes = most_at_once(lines)
            average, span = average_held(lines)
        except PoolError as error:
            print(f"pool log {path}: {error}", file=sys.stderr)
            return 1
        print(f"most cores held at once: {most} of {size()} ({takes} jobs), {average:.2f} held on average "
              f"over {span:.0f} s")
        return 0
    print("usage: python3 -m kobus.cores hold N COMMAND... | most [LOG]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
