"""CPU time of every simulation under a command, by run folder"""

import argparse
import collections
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")


def children(root):
    """Process ids under root, root included."""
    tree = collections.defaultdict(list)
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        tree[int(fields[1])].append(int(entry.name))
    found, stack = [], [root]
    while stack:
        pid = stack.pop()
        found.append(pid)
        stack.extend(tree.get(pid, []))
    return found


def sample(pid):
    """Command name, working folder and CPU seconds of one process, or None once it has gone."""
    base = Path("/proc") / str(pid)
    try:
        fields = (base / "stat").read_text().rsplit(")", 1)[1].split()
        name = (base / "comm").read_text().strip()
        folder = os.readlink(base / "cwd")
    except OSError:
        return None
    return name, folder, (int(fields[11]) + int(fields[12])) / TICK


def folder_key(folder, top):
    """Run folder relative to the project, cut after build/signoff/NAME/spec/BENCH/CORNER."""
    try:
        parts = Path(folder).relative_to(top).parts
    except ValueError:
        return "(outside the project)"
    if len(parts) >= 6 and parts[:2] == ("build", "signoff") and parts[3] == "spec":
        return "/".join(parts[2:6])
    if len(parts) >= 5 and parts[:2] == ("build", "signoff") and parts[3] == "faults":
        return "/".join(parts[2:5])
    return "/".join(parts[:3]) or "."


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="table of CPU seconds by run folder and command")
    parser.add_argument("--period", type=float, default=1.0, help="seconds between samples")
    parser.add_argument("--attach", type=int, help="watch a running process tree instead of starting one")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args()
    top = Path.cwd().resolve()
    if args.attach:
        root = args.attach
        print(f"sampling the processes under {root} every {args.period} s", flush=True)
        running = lambda: Path(f"/proc/{root}").exists()  # noqa: E731
    else:
        if not args.command:
            parser.error("give the command to run after --")
        command = args.command[1:] if args.command[0] == "--" else args.command
        print(f"running {' '.join(command)} and sampling its processes every {args.period} s", flush=True)
        process = subprocess.Popen(command)
        root = process.pid
        running = lambda: process.poll() is None  # noqa: E731

    seen = {}
    while running():
        for pid in children(root):
            if pid == root:
                continue
            found = sample(pid)
            if found:
                seen[pid] = found
        time.sleep(args.period)

    # total by run folder and command, with the command's own total from the kernel
    table = collections.defaultdict(float)
    for name, folder, seconds in seen.values():
        table[(folder_key(folder, top), name)] += seconds
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    whole = usage.ru_utime + usage.ru_stime if not args.attach else sum(table.values())
    lines = [f"# whole command: {whole:.1f} s of CPU, {sum(table.values()):.1f} s of it in sampled processes",
             "folder\tcommand\tcpu_s"]
    for (folder, name), seconds in sorted(table.items(), key=lambda item: -item[1]):
        lines.append(f"{folder}\t{name}\t{seconds:.1f}")
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"sampled {sum(table.values()):.0f} s of CPU in {len(seen)} processes, written to {args.out}", flush=True)
    return 0 if args.attach else process.returncode


if __name__ == "__main__":
    sys.exit(main())
