"""The trim controller in Icarus: its benches on the model and on a scripted tester, its reset test, and trim runs."""
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from . import params as model_params
from . import reset
from .measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SHARED = ("tb/gable_tester.sv", "model/gable_biquad_model.sv", "rtl/trim_ctrl.sv")
BENCH = "tb/trim_tb.sv"
TRIM_RUN = "tb/trim_run_tb.sv"
DIRECTED = ("tb/trim_ctrl_directed_tb.sv", "rtl/trim_ctrl.sv")
SEEDS = (1, 2, 3, 4)

# parameter sets and the codes that each is meant to need
CASES = [
    ("model_params_tt.txt", 6, 17),
    ("model_params_rc_high_fast.txt", 0, 0),
    ("model_params_rc_low_slow.txt", 15, 31),
    ("model_params_r1_5.txt", 5, 18),
    ("model_params_ss_cold.txt", 2, 23),
]
JOBS = 2
TIMEOUT_S = 1200

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
COUNT = re.compile(r"\d+")


class LogicError(RuntimeError):
    pass


def figures(text, counts=(), values=()):
    """Each named figure from its one 'name = value' line, counts as int and values as float."""
    found = {}
    for name in list(counts) + list(values):
        lines = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise LogicError(f"expected one '{name} = ...' line, found {len(lines)}")
        word = lines[0].strip()
        if name in counts:
            if not COUNT.fullmatch(word):
                raise LogicError(f"{name} is not a count: {word!r}")
            found[name] = int(word)
        else:
            if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
                raise LogicError(f"{name} is not a number: {word!r}")
            found[name] = float(word)
    return found


def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")


def build(top, sources, image, params=None):
    """Compiles top; with a parameter file, the model's include is written beside the image."""
    check_tools()
    folder = os.path.dirname(image)
    os.makedirs(folder, exist_ok=True)
    include = []
    if params is not None:
        try:
            include = ["-I", model_params.write_include(params, folder)]
        except (MeasureError, OSError) as error:
            raise LogicError(f"parameter set {params}: {error}") from None
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", image, *include, *sources], cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise LogicError(f"iverilog failed on {top}:\n{done.stderr.strip()}")


def simulate(image, args, log):
    """Run image and keep its output in log."""
    try:
        done = subprocess.run(["vvp", "-n", image, *args], cwd=ROOT, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"vvp timed out after {TIMEOUT_S} s, see {log}") from None
    os.makedirs(os.path.dirname(log), exist_ok=True)
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"vvp exited {done.returncode}, see {log}")
    return done.stdout


def failed_checks(text, name):
    """The failure count of a bench's output, which must match its FAIL lines, each echoed under name."""
    count = figures(text, counts=["failures"])["failures"]
    lines = [line for line in text.splitlines() if line.startswith("FAIL")]
    for line in lines:
        print(f"{name}: {line}", file=sys.stderr)
    if len(lines) != count:
        raise LogicError(f"{name} counts {count} failures but prints {len(lines)} FAIL lines")
    return count


def model_case(folder, seed, case):
    """Failed checks of the self-checking bench on the model, for one parameter set."""
    name, r1_code, gm1_code = case
    params = os.path.join(ROOT, "tests", "cases", name)
    case_folder = os.path.join(folder, "trim_tb", name.replace(".txt", ""))
    image = os.path.join(case_folder, "trim_tb.vvp")
    build("trim_tb", [BENCH, *SHARED], image, params=params)
    text = simulate(image, [f"+seed={seed}", f"+expect_r1_code={r1_code}", f"+expect_gm1_code={gm1_code}"],
                    os.path.join(case_folder, "trim_tb.log"))
    return failed_checks(text, name)


def directed_case(image, folder, seed):
    """Failed checks of the directed bench for one seed."""
    name = f"directed seed {seed}"
    text = simulate(image, [f"+seed={seed}"], os.path.join(folder, "directed", f"seed_{seed}.log"))
    return failed_checks(text, name)


def benches(folder):
    """Failed checks of every controller bench, and the reset test's unknown output bits."""
    image = os.path.join(folder, "directed", "trim_ctrl_directed_tb.vvp")
    build("trim_ctrl_directed_tb", DIRECTED, image)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = [pool.submit(model_case, folder, seed, case) for seed, case in enumerate(CASES, start=1)]
        runs += [pool.submit(directed_case, image, folder, seed) for seed in SEEDS]
        failures = sum(run.result() for run in runs)

    try:
        text = reset.simulate(os.path.join(folder, "reset"), [os.path.join(ROOT, s) for s in reset.SOURCES])
        unknown = reset.unknown_outputs(text)
        failures += failed_checks(text, "reset test")
    except reset.ResetTestError as error:
        raise LogicError(f"reset test: {error}") from None
    return failures, unknown


def trim_run(params, folder):
    """Codes that trim_ctrl finds on the model for one parameter file, with the model's f0 and Q."""
    image = os.path.join(folder, "trim_run_tb.vvp")
    build("trim_run_tb", [TRIM_RUN, *SHARED], image, params=params)
    text = simulate(image, [], os.path.join(folder, "trim_run.log"))
    return figures(text, counts=["r1_code", "gm1_code"], values=["model_f0_hz", "model_q"])


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    started = time.monotonic()
    try:
        failures, unknown = benches(folder)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"logic: {len(CASES)} parameter sets, {len(SEEDS)} directed seeds and the reset test"
          f" in {time.monotonic() - started:.0f} s", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
