"""Files written whole or not at all: a temporary file beside the target, then a rename."""

import contextlib
import fcntl
import os
import tempfile
from pathlib import Path

from margin_atlas import AtlasError

MODE = 0o644


def stage(path, data):
    """A complete temporary copy of data beside path, to be renamed onto it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(handle, "wb") as stream:
            os.fchmod(stream.fileno(), MODE)
            stream.write(data.encode() if isinstance(data, str) else data)
    except BaseException:
        with contextlib.suppress(OSError):
            os.unlink(temporary)
        raise
    return Path(temporary)


def write_atomic(path, data):
    try:
        os.replace(stage(path, data), path)
    except OSError as error:
        raise AtlasError(f"{path}: cannot write ({error.strerror})") from None
    return Path(path)


def replace_all(files):
    """Write every (path, data) pair, or leave every target as it was.

    All copies are staged before the first rename, because a full disk shows up while
    writing and never in a rename within one folder.
    """
    staged = []
    try:
        for path, data in files:
            try:
                staged.append((stage(path, data), Path(path)))
            except OSError as error:
                raise AtlasError(f"{path}: cannot write ({error.strerror}); no file was replaced") from None
    except BaseException:
        for temporary, _ in staged:
            with contextlib.suppress(OSError):
                os.unlink(temporary)
        raise
    for temporary, path in staged:
        os.replace(temporary, path)
    return [path for _, path in staged]


@contextlib.contextmanager
def build_lock(build, command, create=True):
    """Hold the build folder for one command; a second command on it is refused.

    Without create, a missing folder is refused and nothing is made.
    """
    build = Path(build)
    if not create and not build.is_dir():
        raise AtlasError(f"build folder {build} does not exist; run 'margin-atlas run' first")
    try:
        build.mkdir(parents=True, exist_ok=True)
        stream = open(build / "lock", "a+")
    except OSError as error:
        raise AtlasError(f"build folder {build}: {error.strerror}") from None
    with stream:
        try:
            fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            stream.seek(0)
            holder = stream.read().strip() or "another process"
            raise AtlasError(f"build folder {build} is in use by {holder}; wait for it to end "
                             f"or give another --build") from None
        stream.seek(0)
        stream.truncate()
        stream.write(f"margin-atlas pid {os.getpid()} ('{command}')\n")
        stream.flush()
        yield
