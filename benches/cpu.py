import os
import sys
from collections import defaultdict
from pathlib import Path


class CostError(Exception):
    pass


LOGS = ("run.log", "command.log")


def run_seconds(command):
    """Time of one run: from its command file, written at its start, to the last write of its log. ngspice
    runs single-threaded, so with one run a core this is close to its CPU time."""
    command = Path(command)
    log = command.with_suffix("")
    if not command.is_file() or not log.is_file():
        raise CostError(f"{command.parent}: the run has no command file or no log")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise CostError(f"{command.parent}: the log is older than the run's command")
    return seconds


def costs(root):
    """Seconds of every deck and command run under root as {(configuration, bench): [seconds, ...]}, a
    fault's reruns under the bench name with ' (fault)' added. A fault's own run, which holds its reruns,
    is left out, so nothing counts twice."""
    root = Path(root)
    found = defaultdict(list)
    commands = sorted(c for name in LOGS for c in root.rglob(f"{name}.cmd"))
    folders = {c.parent for c in commands}
    for command in commands:
        run = command.parent
        if any(other != run and run in other.parents for other in folders):
            continue
        parts = run.relative_to(root).parts
        if len(parts) < 3:
            raise CostError(f"{run}: not inside a configuration's bench folder")
        bench = parts[-2]
        if bench == "faults":
            bench = f"{parts[-1]} (fault)"
        elif "faults" in parts[1:-2]:
            bench += " (fault)"
        found[(parts[0], bench)].append(run_seconds(command))
    if not found:
        raise CostError(f"{root}: holds no run")
    return dict(found)


def table(found):
    """The cost table in reStructuredText, largest total first, and the total in minutes."""
    rows = sorted(found.items(), key=lambda item: -sum(item[1]))
    total = sum(sum(times) for times in found.values()) / 60
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Configuration", "     - Bench", "     - Runs", "     - Minutes a run", "     - Minutes"]
    for (configuration, bench), times in rows:
        lines += [f"   * - {configuration}", f"     - {bench}", f"     - {len(times)}",
                  f"     - {sum(times) / len(times) / 60:.1f}", f"     - {sum(times) / 60:.1f}"]
    lines += ["   * - all", "     -", f"     - {sum(len(t) for t in found.values())}", "     -", f"     - {total:.0f}"]
    return "\n".join(lines) + "\n", total


def main(argv):
    if len(argv) != 2:
        print("usage: cpu.py RUNFOLDER", file=sys.stderr)
        return 2
    try:
        text, _ = table(costs(argv[1]))
    except (CostError, OSError) as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
