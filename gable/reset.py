"""Reset test of the trim controller in Icarus."""
import os
import re
import shutil
import subprocess
import sys

SOURCES = ("tb/trim_ctrl_reset_tb.sv", "rtl/trim_ctrl.sv")
FIGURE = re.compile(r"^unknown_outputs = (\S*)$", re.MULTILINE)


class ResetTestError(Exception):
    pass


def unknown_outputs(text):
    """The count that the reset testbench prints on its one figure line."""
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise ResetTestError(f"expected one 'unknown_outputs = N' line, found {len(found)}")
    if not found[0].isdigit():
        raise ResetTestError(f"unknown_outputs is not a count: {found[0]!r}")
    return int(found[0])


def run(folder, sources=SOURCES):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not installed")
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "trim_ctrl_reset.vvp")
    log = os.path.join(folder, "trim_ctrl_reset.log")

    built = subprocess.run(["iverilog", "-g2012", "-o", image, *sources],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if built.returncode != 0:
        raise ResetTestError(f"iverilog failed:\n{built.stderr.strip()}")

    simulated = subprocess.run(["vvp", "-n", image],
                               capture_output=True, text=True, stdin=subprocess.DEVNULL)
    with open(log, "w") as handle:
        handle.write(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise ResetTestError(f"vvp failed, see {log}")
    return unknown_outputs(simulated.stdout)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic")
    try:
        count = run(folder)
    except ResetTestError as error:
        print(f"reset test: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
