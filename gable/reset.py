"""Reset test of the trim controller in Icarus."""
import os
import re
import shutil
import subprocess
import sys

SOURCES = ("tb/trim_ctrl_reset_tb.sv", "rtl/trim_ctrl.sv")


class ResetTestError(Exception):
    pass


def count(text, name):
    """The count that the reset testbench prints on its one 'name = N' line."""
    found = re.findall(rf"^{re.escape(name)} = (\S*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ResetTestError(f"expected one '{name} = N' line, found {len(found)}")
    if not re.fullmatch(r"[0-9]+", found[0]):
        raise ResetTestError(f"{name} is not a count: {found[0]!r}")
    return int(found[0])


def unknown_outputs(text):
    return count(text, "unknown_outputs")


def failed_checks(text):
    return count(text, "failures")


def simulate(folder, sources=SOURCES):
    """The reset testbench's output, from a fresh build in folder."""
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
    return simulated.stdout


def run(folder, sources=SOURCES):
    return unknown_outputs(simulate(folder, sources))


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic")
    try:
        text = simulate(folder)
        unknown = unknown_outputs(text)
        failures = failed_checks(text)
    except ResetTestError as error:
        print(f"reset test: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
