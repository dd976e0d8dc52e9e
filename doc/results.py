#!/usr/bin/env python3
# ============================================================================
# results.py  README results table from the sign-off tables
# ============================================================================
"""python3 doc/results.py

Copies the spec tables that the last `signoff run` left under build/signoff/
into section 1 of the README, between the two marker lines.
"""

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
CONFIGURATIONS = (("fusvern", "converter (kind models, extracted pump array)"),
                  ("pumps", "drawn pump array alone (kind analog)"))
BEGIN = "<!-- results begin: written by doc/results.py from build/signoff/*/spec/table.md -->"
END = "<!-- results end -->"
HEADER = re.compile(r"^\|\s*Row\s*\|")


class ResultsError(RuntimeError):
    pass


def table_of(name):
    path = ROOT / "build/signoff" / name / "spec/table.md"
    if not path.is_file():
        raise ResultsError(f"{path.relative_to(ROOT)} is missing: run signoff run signoff/{name}.toml first")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or not HEADER.match(lines[0]):
        raise ResultsError(f"{path.relative_to(ROOT)} holds no spec table")
    return lines, path


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def section():
    parts = [BEGIN, ""]
    for name, what in CONFIGURATIONS:
        lines, path = table_of(name)
        parts += [f"The rows of `signoff/{name}.toml`, the {what}, as the run left them in "
                  f"`{path.relative_to(ROOT)}` (sources at commit {commit()}):", "", *lines, ""]
    parts.append(END)
    return "\n".join(parts)


def main():
    argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter).parse_args()
    try:
        text = README.read_text()
        if text.count(BEGIN) != 1 or text.count(END) != 1:
            raise ResultsError("README.md must hold the two result markers once each")
        head, rest = text.split(BEGIN)
        _, tail = rest.split(END)
        fresh = section()
    except ResultsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    README.write_text(head + fresh + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
