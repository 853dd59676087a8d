import csv
from pathlib import Path


def write(path: Path, columns, rows) -> Path:
    """A CSV file with a header, blank where a row lacks a column."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as f:
        out = csv.DictWriter(f, columns, restval="")
        out.writeheader()
        out.writerows(rows)
    return path
