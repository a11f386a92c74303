import hashlib
import json
import os
import re
import tempfile
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class CacheError(RuntimeError):
    pass


def models_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CacheError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise CacheError(f"the kit's device models are missing: {path}")
    return path


def section_files(section):
    """the combined library and every model file its section includes, in the order they are read"""
    top = models_file()
    files = []
    seen = set()

    def walk(path, within=None):
        path = path.resolve()
        if (path, within) in seen:
            return
        seen.add((path, within))
        text = path.read_text(errors="replace")
        files.append(path)
        if within is not None:
            found = re.search(rf"^\.lib\s+{re.escape(within)}\s*$(.*?)^\.endl", text,
                              re.MULTILINE | re.DOTALL | re.IGNORECASE)
            if not found:
                raise CacheError(f"{path} has no section {within}")
            text = found.group(1)
        for include in re.findall(r"^\.include\s+\"?([^\"\s]+)\"?", text, re.MULTILINE | re.IGNORECASE):
            walk(path.parent / include)

    walk(top, section)
    return files


@lru_cache(maxsize=None)
def models_identity(section):
    """sha256 over every model file that the section of the combined library includes"""
    digest = hashlib.sha256()
    for path in section_files(section):
        digest.update(str(path).encode())
        digest.update(hashlib.sha256(path.read_text(errors="replace").encode()).digest())
    return digest.hexdigest()


def key(deck_text, commands, version, section):
    digest = hashlib.sha256()
    for part in (deck_text, "\n".join(commands), str(version), models_identity(section)):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def default_folder():
    """build/cache, or the folder that STRECOV_CACHE names"""
    return Path(os.environ.get("STRECOV_CACHE") or ROOT / "build/cache")


class Cache:
    def __init__(self, folder=None):
        self.folder = Path(folder or default_folder())

    def path(self, digest):
        return self.folder / digest[:2] / f"{digest}.json"

    def get(self, digest):
        path = self.path(digest)
        if not path.is_file():
            return None
        try:
            return json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise CacheError(f"unreadable cache entry {path}: {error}") from None

    def put(self, digest, record):
        path = self.path(digest)
        path.parent.mkdir(parents=True, exist_ok=True)
        # write beside and rename, so a killed run never leaves half an entry
        handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".part")
        with os.fdopen(handle, "w") as stream:
            json.dump(record, stream)
        os.replace(temporary, path)


class NoCache:
    """for runs that must simulate every time"""

    def get(self, digest):
        return None

    def put(self, digest, record):
        pass
