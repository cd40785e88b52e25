"""One conveyor's offset with mismatch on one device group at a time (make offset-groups).

Each group runs the offset_rect bench with 20 fixed-seed samples on a copy of the project whose
cells carry the kit's mm_ok=0 on every MOS and rppd outside the group, so the group's share of the
offset is its sigma alone. Schematic only: the drawn core carries the same devices.
"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

# conveyor device groups by instance name; everything outside the conveyor stays matched
GROUPS = {
    "pairs": r"XM[1-4][A-D]",
    "tails": r"XMT[12][A-D]|XMB",
    "mirror": r"XMN[AB][A-D]",
    "fold tops": r"XMP[AB][A-D]|XMPV",
    "cascodes": r"XMC[AB]?[A-D]|XMV[12]",
    "X stage and keep-alive": r"XMX[A-D]|XMK.*",
    "resistors": r"XR.*",
    "all": r".*",
}
MATCHED = re.compile(r"^(X\S+)\s.*\b(sg13_hv_[np]mos|rppd)\b")
FIGURE = re.compile(r"^offset_([ab])_mv = (\S+)$", re.MULTILINE)
COPIED = ["cells", "benches", "signoff", "ocadet"]
SAMPLES = 20


def silence(text, keep, conveyor):
    """The netlist with mm_ok=0 on every MOS and rppd that is not a conveyor device matching `keep`."""
    lines = []
    for line in text.splitlines():
        match = MATCHED.match(line)
        if match and not (conveyor and re.fullmatch(keep, match.group(1))):
            body, bar, comment = line.partition("$")
            line = body.rstrip() + " mm_ok=0" + (" " + bar + comment if bar else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def offsets(log):
    """offset_a_mv and offset_b_mv as one sample's run log prints them."""
    found = dict(FIGURE.findall(log))
    if set(found) != {"a", "b"}:
        raise ValueError("the run log lacks offset_a_mv or offset_b_mv")
    return [float(found["a"]), float(found["b"])]


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def run(group, keep, root, jobs):
    copy = root / "build" / "offset_groups" / group.replace(" ", "_")
    if copy.exists():
        shutil.rmtree(copy)
    copy.mkdir(parents=True)
    for name in COPIED:
        shutil.copytree(root / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    for cell in (copy / "cells").glob("*.spice"):
        cell.write_text(silence(cell.read_text(), keep, conveyor=cell.name == "ddcc.spice"))
    result = subprocess.run(
        ["signoff", "sim", "signoff/ocadet.toml", "offset_rect", "--corner", "tt", "--schematic",
         "--samples", str(SAMPLES), "-j", str(jobs), "--out", "build/run"],
        cwd=copy, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{group}: signoff sim failed\n{result.stdout}{result.stderr}")
    logs = sorted((copy / "build" / "run" / "spec" / "offset_rect").glob("tt_sample_*/run.log"))
    return [value for log in logs for value in offsets(log.read_text())]


def main(argv):
    jobs = int(argv[1]) if len(argv) > 1 else 2
    root = Path(__file__).resolve().parent.parent
    shares = {}
    for group, keep in GROUPS.items():
        values = run(group, keep, root, jobs)
        if len(values) != 2 * SAMPLES:
            raise RuntimeError(f"{group}: {len(values)} offsets, expected {2 * SAMPLES}")
        shares[group] = sigma(values)
        print(f"{group}: sigma {shares[group]:.3f} mV over {len(values)} values")
    parts = math.sqrt(sum(value ** 2 for group, value in shares.items() if group != "all"))
    print(f"root sum of the groups: {parts:.3f} mV; all at once: {shares['all']:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
