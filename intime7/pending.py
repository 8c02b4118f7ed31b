import re
from dataclasses import dataclass
from pathlib import Path

# an accuracy gate fails CI when missed and never stands on the list
ACCURACY = re.compile(r"(^|:)(check:)?(unseen_points|timed_paths|report_dcalc|reference|kit_median)(:|$)|:arcs(:|$)")


class PendingError(Exception):
    pass


@dataclass
class Row:
    key: str
    reason: str
    line: int


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"no pending list at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or len(parts[1].split()) < 3:
            raise PendingError(f"{path}:{number}: a row needs a key and a reason of three words or more")
        if "*" in parts[0]:
            raise PendingError(f"{path}:{number}: {parts[0]} is a wildcard, which would hide a failure")
        rows.append(Row(parts[0], parts[1], number))
    return rows


def accuracy_rows(rows):
    # a part not built yet is listed as unbuilt; a measured miss of an accuracy gate may never be
    return [row for row in rows if ACCURACY.search(row.key) and not row.key.startswith("unbuilt:")]


def render(rows):
    if not rows:
        return "signoff/pending: empty"
    width = max(len(row.key) for row in rows)
    return "\n".join([f"signoff/pending: {len(rows)} open"] + [f"  {row.key:<{width}}  {row.reason}" for row in rows])
