"""Usage: python3 -m scratch.resize NAME=W[/L[/nf]] ..., where NAME may hold * as a wildcard."""
import fnmatch
import re
import sys
from pathlib import Path

PATH = Path(__file__).resolve().parents[1] / "xschem/lo_generator.sch"


def main(changes):
    text = PATH.read_text().split("\n")
    for change in changes:
        pattern, size = change.split("=")
        parts = size.split("/")
        hits = 0
        for number, line in enumerate(text):
            found = re.search(r"\{name=(\S+) ", line)
            if not found or not fnmatch.fnmatchcase(found.group(1), pattern):
                continue
            hits += 1
            line = re.sub(r" W=\S+", f" W={parts[0]}", line)
            if len(parts) > 1 and parts[1]:
                line = re.sub(r" L=\S+", f" L={parts[1]}", line)
            if len(parts) > 2:
                line = re.sub(r" nf=\S+", f" nf={parts[2]}", line)
            text[number] = line
        if not hits:
            sys.exit(f"no device matches {pattern}")
    PATH.write_text("\n".join(text))


if __name__ == "__main__":
    main(sys.argv[1:])
