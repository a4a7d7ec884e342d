"""Figures of finished bench runs in SQLite, keyed by the design, the condition and the bench's text."""
import hashlib
import json
import math
import sqlite3
from pathlib import Path

FORMAT = 1      # raised whenever the stored figures change meaning


class CacheError(RuntimeError):
    pass


def digest(*parts):
    text = json.dumps(parts, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


def bench_digest(deck, post):
    """Hash of the deck's text and the post script's text."""
    texts = []
    for path in (deck, post):
        try:
            texts.append(Path(path).read_text())
        except OSError as error:
            raise CacheError(f"cannot read bench file {path}: {error}") from None
    return digest(FORMAT, *texts)


class Cache:
    """One table of runs. `path` None keeps it in memory for the life of the object."""

    def __init__(self, path, deck, post, figures):
        self.path = path
        self.bench = bench_digest(deck, post)
        self.figures = tuple(figures)
        if path is not None:
            if Path(path).is_dir():
                raise CacheError(f"{path} is a folder, not a run cache")
            try:
                Path(path).parent.mkdir(parents=True, exist_ok=True)
            except OSError as error:
                raise CacheError(f"cannot make the folder of the run cache {path}: {error.strerror or error}") from None
        try:
            self.db = sqlite3.connect(":memory:" if path is None else str(path))
            self.db.execute("CREATE TABLE IF NOT EXISTS runs (key TEXT PRIMARY KEY, figures TEXT NOT NULL)")
            self.db.execute("SELECT count(*) FROM runs").fetchone()
        except sqlite3.DatabaseError as error:
            raise CacheError(f"{path} is not a readable run cache ({error}); delete it to start afresh") from None

    def key(self, design_token, condition):
        return digest(design_token, list(condition), self.bench)

    def get(self, design_token, condition):
        """Stored figures of one run, or None when it was never run."""
        try:
            row = self.db.execute("SELECT figures FROM runs WHERE key = ?",
                                  (self.key(design_token, condition),)).fetchone()
        except sqlite3.DatabaseError as error:
            raise CacheError(f"cannot read the run cache {self.path}: {error}") from None
        if row is None:
            return None
        try:
            found = json.loads(row[0])
        except (TypeError, ValueError):
            found = None
        if not isinstance(found, dict) or not all(
                isinstance(found.get(name), (int, float)) and not isinstance(found.get(name), bool)
                and math.isfinite(found[name]) for name in self.figures):
            raise CacheError(f"garbled entry in the run cache {self.path} for {condition}; delete it to start afresh")
        return found

    def put(self, design_token, condition, figures):
        try:
            with self.db:
                self.db.execute("INSERT OR REPLACE INTO runs VALUES (?, ?)",
                                (self.key(design_token, condition), json.dumps(figures)))
        except sqlite3.DatabaseError as error:
            raise CacheError(f"cannot write the run cache {self.path}: {error}") from None

    def close(self):
        self.db.close()
