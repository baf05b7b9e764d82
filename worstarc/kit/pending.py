# Pending-list gate

import argparse
import fnmatch
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# accuracy gates that must never stand on the list
SIGNOFF_GATES = ("arcs", "reference*")
OWN_GATES = ("median", "unseen", "paths", "playback", "solver", "receiver", "ccs")

TOOL = "worstarc"
OWN = "own"
KEY = re.compile(r"^(?P<name>[A-Za-z0-9_*]+):(?P<check>[A-Za-z0-9_]+)"
                 r"(?::(?P<item>[A-Za-z0-9_./*@()!&>-]+))?$")


# an own:ccs row for one arc whose current vectors a build left out: CELL/CORNER/ARC
VECTORS_LEFT_OUT = re.compile(r"^[A-Za-z0-9_]+/[A-Za-z0-9_]+/[A-Za-z0-9_]+->[A-Za-z0-9_]+(\([a-z_]+\))?$")


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int

    @property
    def fields(self):
        match = KEY.match(self.key)
        return match.group("name"), match.group("check"), match.group("item")


def _parse_key(key, where):
    match = KEY.match(key)
    if not match:
        raise PendingError(f"{where}: key '{key}' is not NAME:CHECK or NAME:CHECK:ITEM")

    # check the name against the tool
    name = match.group("name")
    if name != OWN and not fnmatch.fnmatchcase(TOOL, name):
        raise PendingError(f"{where}: key '{key}' names '{name}', which is neither "
                           f"{TOOL} (with or without '*') nor {OWN}")


def read_pending(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise PendingError(f"{path}: cannot read the pending list ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise PendingError(f"{path}: the pending list is not UTF-8 text ({error.reason})") from None

    rows = []
    first_line = {}
    for number, raw in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        line = raw.strip()
        if not line or line.startswith("#"):
            continue

        # split the key from its reason
        parts = line.split(None, 1)
        key = parts[0]
        reason = parts[1].strip() if len(parts) == 2 else ""
        _parse_key(key, where)
        if not reason:
            raise PendingError(f"{where}: row '{key}' has no reason")
        if reason.startswith("tool:") and not reason[len("tool:"):].strip():
            raise PendingError(f"{where}: row '{key}' marks the sign-off tool as wrong "
                               f"but gives no reason")

        # reject a key listed twice
        if key in first_line:
            raise PendingError(f"{where}: key '{key}' is already listed on line {first_line[key]}")
        first_line[key] = number
        rows.append(Row(key=key, reason=reason, line=number))
    return rows


def is_tool_row(row):
    """A sign-off item that the command itself judges wrongly: its reason starts with 'tool:' and
    its item names one cell, so the row cannot cover a whole check."""
    name, _, item = row.fields
    return (row.reason.startswith("tool:") and fnmatch.fnmatchcase(TOOL, name) and "*" not in name
            and item is not None and not item.startswith("*"))


def is_vector_row(row):
    """One arc whose current vectors a build left out, by name: own:ccs:CELL/CORNER/ARC. The read-back
    of the written vectors stays a gate; check_omitted holds such a row to the build report."""
    name, check, item = row.fields
    return name == OWN and check == "ccs" and item is not None and bool(VECTORS_LEFT_OUT.match(item))


def is_gate(row):
    # a glob in NAME (such as *) can cover the project's own keys as well as the tool's
    if is_tool_row(row) or is_vector_row(row):
        return False
    name, check, _ = row.fields
    check = check.lower()
    if fnmatch.fnmatchcase(TOOL, name):
        if any(fnmatch.fnmatchcase(check, pattern) for pattern in SIGNOFF_GATES):
            return True
    if fnmatch.fnmatchcase(OWN, name):
        if check in OWN_GATES:
            return True
    return False


def gate_rows(rows):
    return [row for row in rows if is_gate(row)]


def show(path, rows):
    if not rows:
        print(f"{path}: the pending list is empty")
        return
    print(f"{path}: {len(rows)} pending row{'s' if len(rows) != 1 else ''}")
    width = max(len(row.key) for row in rows)
    for row in rows:
        print(f"  {row.line:4d}  {row.key:<{width}}  {row.reason}")


def check(path):
    rows = read_pending(path)
    show(path, rows)

    gates = gate_rows(rows)
    if gates:
        lines = [f"{path}:{row.line}: {row.key} is an accuracy gate and must be met, "
                 f"not listed as pending ({row.reason})" for row in gates]
        raise PendingError("\n".join(lines))
    return rows


def omitted_keys(build_report):
    """Own keys of the arcs that a build left out of its libraries, and of the arcs whose current
    vectors it left out."""
    try:
        summary = json.loads(Path(build_report).read_text(encoding="utf-8"))
        corners = summary["corners"]
        return [f"{OWN}:{kind}:{cell}/{corner}/{arc}"
                for corner, found in corners.items()
                for cell, job in found["jobs"].items()
                for kind, field in (("arc", "omitted"), ("ccs", "vectors_omitted"))
                for arc in job[field]]
    except OSError as error:
        raise PendingError(f"{build_report}: cannot read the build report ({error.strerror})") from None
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise PendingError(f"{build_report}: the build report cannot be read as a build summary "
                           f"({type(error).__name__}: {error})") from None


def check_omitted(rows, build_report):
    listed = {row.key for row in rows}
    left_out = omitted_keys(build_report)
    missing = [key for key in left_out if key not in listed]
    stale = [row for row in rows if is_vector_row(row) and row.key not in left_out]
    lines = [f"{build_report}: {key} is left out of the library and must stand in the pending list "
             f"with its measured error" for key in missing]
    lines += [f"line {row.line}: {row.key} stands in the pending list, but {build_report} wrote the "
              f"vectors of that arc, so the read-back judges them" for row in stale]
    if lines:
        raise PendingError("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m worstarc.kit.pending",
                                     description="Print the pending list and fail on accuracy gates.")
    parser.add_argument("path", nargs="?", default="signoff/pending")
    parser.add_argument("--build-report", help="build.json whose omitted arcs must stand in the list")
    arguments = parser.parse_args(argv)
    try:
        rows = check(arguments.path)
        if arguments.build_report:
            check_omitted(rows, arguments.build_report)
    except PendingError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    for row in filter(is_tool_row, rows):
        print(f"NOTE: {row.key} stands open because the sign-off command judges it wrongly; "
              f"the project's own check stands in ({arguments.path}:{row.line})")
    listed = ", and every arc that the build left out is listed" if arguments.build_report else ""
    print(f"PASS: no accuracy gate is pending{listed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
