"""Files of upset node lists: one list a line (N1, N2, N3, N4), '#' starts a comment."""
from __future__ import annotations

import re
from pathlib import Path

from ..balloon import Balloon, node
from ..errors import BlstashError

_TOKEN = re.compile(r"[^\s,]+")


def read(path: Path, balloon: Balloon) -> list[tuple[int, ...]]:
    return [tuple(sorted(nodes)) for nodes in _read(Path(path), lambda name: node(name, balloon))]


def read_nets(path: Path, nets) -> list[tuple[str, ...]]:
    """Lists of named nets (balloon nodes and control nets), each in the order of `nets`."""
    order = {n: i for i, n in enumerate(nets)}

    def known(name: str) -> str:
        if name not in order:
            raise BlstashError(f"unknown node {name!r}; the nets that can be struck: {', '.join(nets)}")
        return name
    return [tuple(sorted(names, key=order.get)) for names in _read(Path(path), known)]


def _read(path: Path, known) -> list[list]:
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
        if not re.fullmatch(r"[A-Za-z0-9_]+(\s*,\s*[A-Za-z0-9_]+)*\s*,?", body):
            raise BlstashError(f"{path}:{number}: not a node list: {line.strip()!r}")
        try:
            found = [known(name) for name in _TOKEN.findall(body)]
        except BlstashError as e:
            raise BlstashError(f"{path}:{number}: {e}") from None
        if len(set(found)) != len(found):
            raise BlstashError(f"{path}:{number}: a node appears twice: {line.strip()!r}")
        out.append(found)
    if not out:
        raise BlstashError(f"{path}: no node lists")
    return out
