import os
import re
import sys

# ngspice's marks of an operating point that can't be trusted
FLAGS = re.compile(r"singular matrix|pivot|vmax|timestep too small|stepping failed|iteration limit", re.I)


def flagged(text):
    return [line.strip() for line in text.splitlines() if FLAGS.search(line)]


def main(folder):
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        sys.exit(f"core_log.py: no run.log in {folder}")
    with open(path) as file:
        lines = flagged(file.read())
    for line in lines:
        print(f"core_log.py: {line}", file=sys.stderr)
    if lines:
        sys.exit("core_log.py: ngspice flagged the operating point, so the run gives no figure")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
