"""Files of upset node lists: one list a line (N1, N2, N3, N4), '#' starts a comment."""
from __future__ import annotations

import re
from pathlib import Path

from ..balloon import Balloon, node
from ..errors import BlstashError

_TOKEN = re.compile(r"[^\s,]+")


def read(path: Path, balloon: Balloon) -> list[tuple[int, ...]]:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise BlstashError(f"{path}: cannot read the node lists ({e.strerror})") from None
    except UnicodeDecodeError:
        raise BlstashError(f"{path}: the node lists are not UTF-8 text") from None
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        if not re.fullmatch(r"[A-Za-z0-9]+(\s*,\s*[A-Za-z0-9]+)*\s*,?", body):
            raise BlstashError(f"{path}:{number}: not a node list: {line.strip()!r}")
        try:
            nodes = [node(name, balloon) for name in _TOKEN.findall(body)]
        except BlstashError as e:
            raise BlstashError(f"{path}:{number}: {e}") from None
        if len(set(nodes)) != len(nodes):
            raise BlstashError(f"{path}:{number}: a node appears twice: {line.strip()!r}")
        out.append(tuple(sorted(nodes)))
    if not out:
        raise BlstashError(f"{path}: no node lists")
    return out
