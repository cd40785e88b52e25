"""losctl's Icarus testbench and reset test, run from the project's root, with their two figures."""

import os
import re
import shutil
import subprocess
import sys

SOURCE = "rtl/losctl.sv"
TESTS = (
    ("failures", "losctl_tb", ("rtl/tb/macro_flag.sv", "rtl/tb/losctl_tb.sv")),
    ("unknown_outputs", "losctl_reset_tb", ("rtl/tb/losctl_reset_tb.sv",)),
)


class RtlError(Exception):
    pass


def parse_figure(text, name):
    """The count on the last non-empty line, which must read exactly 'NAME = N'."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise RtlError(f"no output, expected '{name} = N' as the last line")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[-1])
    if not match:
        raise RtlError(f"last line is '{lines[-1]}', expected '{name} = N'")
    return int(match.group(1))


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RtlError(f"{name} is not on PATH")
    return path


def run_test(top, files, folder):
    """Compile one testbench with the block and run it; returns vvp's output."""
    missing = [path for path in (SOURCE, *files) if not os.path.isfile(path)]
    if missing:
        raise RtlError(f"missing source {', '.join(missing)}")
    program = os.path.join(folder, f"{top}.vvp")
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", program, "-s", top, SOURCE, *files],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RtlError(f"iverilog failed on {top}:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run([tool("vvp"), "-n", program], capture_output=True, text=True)
    with open(os.path.join(folder, f"{top}.log"), "w") as log:
        log.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RtlError(f"vvp stopped with code {ran.returncode} on {top}:\n{ran.stdout}{ran.stderr}")
    return ran.stdout


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m ocadet.rtl [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR") or "build/rtl"
    os.makedirs(folder, exist_ok=True)

    # every figure is printed only once both tests have run and parsed
    figures = {}
    try:
        for name, top, files in TESTS:
            output = run_test(top, files, folder)
            figures[name] = parse_figure(output, name)
            for line in output.splitlines():
                if line.strip() and not line.startswith(f"{name} = "):
                    print(line)
    except RtlError as error:
        print(f"rtl: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
