"""Finished ngspice runs kept under build/runs by everything they read, shared by the benches of a corner."""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from contextlib import contextmanager
from pathlib import Path

KIT_MARK = "pdk:"
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)", re.IGNORECASE)
OUTPUT = re.compile(r"^\s*(wrdata|write)\s+(\S+)", re.IGNORECASE)
REDIRECT = re.compile(r"^\s*(echo|print)\b.*?>>?\s*(\S+)\s*$", re.IGNORECASE)
BRACES = re.compile(r"\{[^}]*\}")


class CacheError(RuntimeError):
    pass


def logical_lines(text):
    """Deck lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def split_subckts(lines):
    """Top-level lines and {name: lines} of the .subckt blocks."""
    top, blocks, current = [], {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            current = words[1].lower()
            blocks[current] = [line]
        elif current is not None:
            blocks[current].append(line)
            if head == ".ends":
                current = None
        else:
            top.append(line)
    if current is not None:
        raise CacheError(f".subckt {current} has no .ends")
    return top, blocks


def significant(lines):
    """Lines that ngspice reads as more than a comment or a blank."""
    return [line for line in lines if line.strip() and not line.lstrip().startswith("*")]


def words_of(lines):
    return {word.lower() for line in lines if not line.lstrip().startswith("*")
            for word in BRACES.sub(" ", line).split()}


def _resolve(name, base):
    path = Path(name.strip("'\""))
    return path if path.is_absolute() else base / path


def _kit_stamp(path, kit_root):
    stat = path.stat()
    return f"{KIT_MARK}{path.relative_to(kit_root)}:{stat.st_size}:{stat.st_mtime_ns}"


def deck_key(deck, folder, kit_root, extra="", root=None):
    """Digest of a deck as ngspice will read it, and the run-folder files it writes.

    The digest takes the deck's own lines with the run folder and the project root blanked
    (signoff's .spiceinit names the root), the lines of every file it includes without
    comments, only those subcircuits it can reach, and kit files by name, size and time.
    The outputs are the files that wrdata, write or an echo or print redirect name.
    """
    folder = Path(folder).resolve()
    kit_root = Path(kit_root).resolve()
    top, blocks, stamps, outputs = [], {}, [], []

    def read(path, base, depth):
        if depth > 20:
            raise CacheError(f"includes nested too deep at {path}")
        if not path.is_file():
            raise CacheError(f"missing included file {path}")
        lines = logical_lines(path.read_text(errors="replace"))
        own_top, own_blocks = split_subckts(lines)
        for name, body in own_blocks.items():
            if blocks.get(name, body) != body:
                body = blocks[name] + body
            blocks[name] = body
        body_lines = [line for body in own_blocks.values() for line in body]
        for line in own_top + body_lines:
            included = INCLUDE.match(line)
            if included:
                target = _resolve(included.group(2), base).resolve()
                if target.is_relative_to(kit_root):
                    stamps.append(_kit_stamp(target, kit_root) + " " + line.split()[-1])
                else:
                    read(target, target.parent, depth + 1)
                continue
            written = OUTPUT.match(line) or REDIRECT.match(line)
            if written:
                target = _resolve(written.group(2), folder).resolve()
                if not target.is_relative_to(folder):
                    raise CacheError(f"{path} writes {target} outside its run folder")
                outputs.append(str(target.relative_to(folder)))
        top.extend(line for line in own_top if not INCLUDE.match(line))

    deck = Path(deck).resolve()
    read(deck, folder, 0)

    # subcircuits reachable from the top-level lines
    used, frontier = set(), words_of(top) & set(blocks)
    while frontier:
        name = frontier.pop()
        used.add(name)
        frontier |= (words_of(blocks[name][1:]) & set(blocks)) - used
    text = "\n".join(significant(top) + [line for name in sorted(used) for line in significant(blocks[name])]
                     + sorted(stamps) + [extra])
    text = text.replace(str(folder), "@run@")
    if root is not None:
        text = text.replace(str(Path(root).resolve()), "@root@")
    return hashlib.sha256(text.encode()).hexdigest(), sorted(set(outputs))


_VERSION = None


def simulator_version():
    global _VERSION
    if _VERSION is None:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
        _VERSION = next((line for line in done.stdout.splitlines() if "ngspice-" in line), None)
        if _VERSION is None:
            raise CacheError("ngspice -v gave no version")
    return _VERSION


@contextmanager
def locked(path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def cached_run(store, key, outputs, folder, log, simulate):
    """The stored run of key restored into folder, or simulate() made and stored. Returns the log text.

    One lock a key, so a second bench that needs the same run waits for the first and then
    reads its result. A failed run stores nothing.
    """
    folder = Path(folder)
    entry = Path(store) / key
    with locked(Path(store) / f"{key}.lock"):
        if (entry / "log").is_file():
            for name in outputs:
                if not (entry / "files" / name).is_file():
                    raise CacheError(f"stored run {key} lacks {name}")
                target = folder / name
                target.parent.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(entry / "files" / name, target)
            text = (entry / "log").read_text(errors="replace")
            Path(log).write_text(text)
            return text, True
        text = simulate()
        partial = Path(store) / f"{key}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        for name in outputs:
            source = folder / name
            if not source.is_file():
                raise CacheError(f"the run wrote no {name}")
            (partial / "files" / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(source, partial / "files" / name)
        partial.mkdir(parents=True, exist_ok=True)
        (partial / "log").write_text(text)
        os.replace(partial, entry)
        return text, False
