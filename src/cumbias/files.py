"""Whole-file writes"""

import contextlib
import os
import signal
import threading
from pathlib import Path


class FileError(ValueError):
    pass


def existing(path, what="file"):
    """Refuse an input file that is missing, before any work."""
    path = Path(path)
    if not path.is_file():
        raise FileError(f"{path}: no such {what}")
    return path


def check_target(path):
    """Refuse an output path that cannot take a file, before any work."""
    path = Path(path)
    if path.is_dir():
        raise FileError(f"{path}: is a folder, not a file")
    for parent in path.parents:
        if not parent.exists():
            continue
        if not parent.is_dir():
            raise FileError(f"{path}: {parent} is a file, not a folder")
        if not os.access(parent, os.W_OK | os.X_OK):
            raise FileError(f"{path}: cannot write in {parent}")
        break
    return path


def draft_of(path):
    """A draft name of this process beside path, so that two commands at once never write one draft."""
    return Path(path).with_name(f"{Path(path).name}.{os.getpid()}.new")


@contextlib.contextmanager
def held_interrupt():
    """Hold Ctrl-C while the block runs and raise it when the block ends, so that a set of files that has
    begun to be replaced is replaced whole."""
    if threading.current_thread() is not threading.main_thread() or signal.getsignal(signal.SIGINT) is None:
        yield
        return
    caught = []
    previous = signal.signal(signal.SIGINT, lambda number, frame: caught.append(number))
    try:
        yield
    finally:
        signal.signal(signal.SIGINT, previous)
    if caught:
        raise KeyboardInterrupt


@contextlib.contextmanager
def drafts(targets, draft=draft_of):
    """Give a draft path beside each target, and rename every draft into place only when the block ends
    without an error. On any error, Ctrl-C included, remove the drafts and leave every target as it was. Ctrl-C
    during the renames is held until the last one."""
    targets = [Path(target) for target in targets]
    for target in targets:
        check_target(target)
    found = {target: Path(draft(target)) for target in targets}
    try:
        for target in targets:
            target.parent.mkdir(parents=True, exist_ok=True)
        yield found
        with held_interrupt():
            for target, path in found.items():
                path.replace(target)
    except OSError as error:
        names = ", ".join(str(target) for target in targets)
        raise FileError(f"cannot write {names}: {error.strerror or error}") from None
    finally:
        for path in found.values():
            path.unlink(missing_ok=True)


def write_all(texts, check=None):
    """Write each path's text whole, all of them or none; check(draft) may refuse a draft first."""
    texts = {Path(path): text for path, text in texts.items()}
    with drafts(texts) as found:
        for target, path in found.items():
            path.write_text(texts[target])
            if check is not None:
                check(path)
    return list(texts)
