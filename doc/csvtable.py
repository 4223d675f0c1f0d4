# ----------------------------------------------------------------------------
# csvtable.py   CSV from a run into an included reStructuredText table
# ----------------------------------------------------------------------------
import csv
import sys


def main(source, generator, title):
    rows = list(csv.reader(open(source)))
    if len(rows) < 2:
        raise SystemExit(f"csvtable.py: {source} holds no results")
    print(f".. Written by {generator}; do not edit.\n")
    print(f".. list-table:: {title}\n   :header-rows: 1\n")
    for row in rows:
        print("   * - " + "\n     - ".join(cell or "-" for cell in row))


if __name__ == "__main__":
    main(*sys.argv[1:])
