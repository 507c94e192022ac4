"""Types out the README's CPU ledger from a log of timed ngspice runs.

Each line of the log is "<run folder> <user s> <system s> <wall s>", as
/usr/bin/time -f "$(pwd) %U %S %e" writes it for one ngspice run started in
its run folder. Runs are grouped by the bench folder under signoff's spec/ or
faults/ folder; anything else (pytest's own runs) is grouped as "other".

    python3 tools/ledger.py LOG TOTAL_CPU_SECONDS
"""

import sys
from collections import defaultdict


def bench_of(folder):
    parts = folder.split("/")
    for marker in ("spec", "faults"):
        if marker in parts:
            index = parts.index(marker)
            if index + 1 < len(parts):
                return parts[index + 1] + (" (faults)" if marker == "faults" else "")
    return "other"


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    total = float(argv[2])
    runs = defaultdict(list)
    with open(argv[1]) as log:
        for number, line in enumerate(log, start=1):
            fields = line.split()
            if len(fields) < 4:
                raise SystemExit(f"{argv[1]}:{number}: expected a folder and three times")
            try:
                user, system = float(fields[-3]), float(fields[-2])
            except ValueError:
                raise SystemExit(f"{argv[1]}:{number}: not a time") from None
            runs[bench_of(" ".join(fields[:-3]))].append(user + system)
    print("| Bench | Runs | CPU per run (s) | CPU (min) |")
    print("|---|---|---|---|")
    spent = 0.0
    for bench, times in sorted(runs.items(), key=lambda item: -sum(item[1])):
        spent += sum(times)
        print(f"| {bench} | {len(times)} | {sum(times) / len(times):.0f} | {sum(times) / 60:.1f} |")
    print(f"| everything but ngspice | | | {(total - spent) / 60:.1f} |")
    print(f"| total | | | {total / 60:.1f} |")


if __name__ == "__main__":
    main(sys.argv)
