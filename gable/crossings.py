"""The trim, tone, wake and stability benches at the crossings that the locked corners leave out."""
import datetime
import os
import re
import shutil
import subprocess
import sys
import time

CONFIG = "benches/crossings.toml"
OUT = "build/crossings"
CROSSINGS = ["ss_cold_rc_low", "ff_hot_rc_high", "ss_hot_rc_high", "sf_hot_rc_low"]
SAMPLED = ["ff_hot_low", "fs_hot_low"]
SAMPLES = 10
# cores for each signoff sim, e.g. make crossings CROSSINGS_CORES=8 on an idle machine
CORES = int(os.environ.get("CROSSINGS_CORES", "2"))

FIGURES = {
    "trim": ["r1_code", "gm1_code", "f0_mhz", "q", "drift_pct"],
    "tone": ["r1_code", "gm1_code", "f0_mhz", "thd_pct", "thd_200_pct", "model_thd_error_pct"],
    "wake": ["r1_code", "gm1_code", "wake_us", "wake_bp_us", "bp_peak_mv"],
    "stability": ["pm_core_deg", "pm_out_deg", "gm_core_db", "gm_out_db", "out_lag_deg"],
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"{NUMBER}$")
SPREAD = re.compile(rf"{NUMBER}(?:\.\.{NUMBER}\(sigma {NUMBER}\))?$")
RUN_LINE = re.compile(r"(\w+) (\S[^:]*): (.*)$")
ROW_LINE = re.compile(r"row (\w+), (.+?):")
LOG_LINE = re.compile(rf"(\w+) = ({NUMBER})$")
FOOTER = "Not a sign-off."


class Case:
    def __init__(self, bench, corner, samples=0):
        self.bench = bench
        self.corner = corner
        self.samples = samples

    @property
    def name(self):
        suffix = f"_{self.samples}_samples" if self.samples else ""
        return f"{self.bench}_{self.corner}{suffix}"

    @property
    def title(self):
        suffix = f", {self.samples} samples" if self.samples else ""
        return f"{self.bench} at {self.corner}{suffix}"


class Outcome:
    def __init__(self):
        self.runs = []
        self.missed = []
        self.failures = []
        self.seconds = 0.0


def all_cases():
    cases = [Case(bench, corner) for corner in CROSSINGS for bench in ("trim", "tone", "wake", "stability")]
    return cases + [Case(bench, corner, SAMPLES) for corner in SAMPLED for bench in ("trim", "tone")]


def split_figures(text, pattern=VALUE):
    """'a=1, b=2' as a dict of the printed strings, or None if any part is not a figure."""
    figures = {}
    for part in text.split(", "):
        name, equals, value = part.partition("=")
        if not equals or not re.fullmatch(r"\w+", name) or not pattern.match(value) or name in figures:
            return None
        figures[name] = value
    return figures


def read_output(case, text, outcome):
    """Figures of each run and the missed rows, from what signoff sim printed."""
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if finished:
            outcome.failures.append(f"line after the footer: {line}")
            continue
        if line.startswith(FOOTER):
            finished = True
            continue
        row = ROW_LINE.match(line)
        if row:
            if row.group(2).startswith("missed"):
                outcome.missed.append(row.group(1))
            continue
        run = RUN_LINE.match(line)
        if not run or run.group(1) != case.bench or run.group(2).split()[0] != case.corner:
            outcome.failures.append(f"unparsed line: {line}")
            continue
        where = run.group(2)
        spread = where == f"{case.corner} mismatch"
        figures = split_figures(run.group(3), SPREAD if spread else VALUE)
        if figures is None:
            outcome.failures.append(f"{where}: {run.group(3)}")
            continue
        if not spread:
            check_figures(case, where, figures, outcome)
        outcome.runs.append((where, figures))

    if not finished:
        outcome.failures.append("signoff stopped before its footer")
    if not any(where != f"{case.corner} mismatch" for where, _ in outcome.runs):
        outcome.failures.append("no run printed figures")


def check_figures(case, where, figures, outcome):
    missing = [name for name in FIGURES[case.bench] if name not in figures]
    if missing:
        outcome.failures.append(f"{where}: no {', '.join(missing)}")


def read_sample_log(case, path, where, outcome):
    """One sample's figures from the bench's own log, which holds nothing else."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        outcome.failures.append(f"{where}: {error.strerror}: {path}")
        return
    figures = {}
    for line in lines:
        figure = LOG_LINE.match(line)
        if not figure:
            outcome.failures.append(f"{where}: unparsed line: {line}")
            return
        figures[figure.group(1)] = figure.group(2)
    check_figures(case, where, figures, outcome)
    outcome.runs.append((where, figures))


def sample_log(case, folder, number):
    return os.path.join(folder, "spec", case.bench, f"{case.corner}_sample_{number}", "command.log")


def run_case(case, root=OUT):
    folder = os.path.join(root, case.name)
    command = ["signoff", "sim", CONFIG, case.bench, "--corner", case.corner,
               "--samples", str(case.samples), "-j", str(CORES), "--out", folder]
    start = time.monotonic()
    try:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        text, code = done.stdout, done.returncode
    except OSError as error:
        text, code = f"{command[0]}: {error.strerror}\n", None
    seconds = time.monotonic() - start
    with open(os.path.join(root, case.name + ".log"), "w") as handle:
        handle.write(" ".join(command) + "\n\n" + text)

    outcome = judge(case, code, text, folder)
    outcome.seconds = seconds
    return outcome


def judge(case, code, text, folder):
    outcome = Outcome()

    # exit 1 only says that a row was missed or left unmeasured
    if code not in (0, 1):
        outcome.failures.append(f"signoff sim did not run ({text.strip() or f'exit {code}'})")
        return outcome
    read_output(case, text, outcome)

    # signoff prints only the range of the samples, so each one is read from its own log
    for number in range(1, case.samples + 1):
        read_sample_log(case, sample_log(case, folder, number), f"sample {number}", outcome)
    return outcome


def describe_tree():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    changes = subprocess.run(["git", "status", "--porcelain"], capture_output=True,
                             text=True, check=True).stdout.strip()
    return f"{commit} (work tree has uncommitted changes)" if changes else commit


def summary(tree, date, results):
    lines = ["gable-biquad crossings", f"commit {tree}", f"date {date}", ""]
    for case, outcome in results:
        verdict = "FAILED" if outcome.failures else "ran"
        lines.append(f"{case.title}: {verdict} in {outcome.seconds:.0f} s")
        for where, figures in outcome.runs:
            shown = ", ".join(f"{name}={value}" for name, value in figures.items())
            lines.append(f"  {where}: {shown}")
        if outcome.missed:
            lines.append(f"  missed rows: {', '.join(outcome.missed)}")
        lines.extend(f"  failure: {failure}" for failure in outcome.failures)
        lines.append("")
    failed = [case.title for case, outcome in results if outcome.failures]
    lines.append(f"{len(failed)} of {len(results)} cases failed to run")
    lines.extend(f"  {title}" for title in failed)
    return "\n".join(lines) + "\n"


def main():
    tree = describe_tree()
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    shutil.rmtree(OUT, ignore_errors=True)
    os.makedirs(OUT)

    results = []
    for case in all_cases():
        print(f"{case.title} ...", flush=True)
        outcome = run_case(case)
        results.append((case, outcome))
        print(f"{case.title}: {'FAILED' if outcome.failures else 'ran'} in {outcome.seconds:.0f} s", flush=True)

    text = summary(tree, date, results)
    with open(os.path.join(OUT, "summary.txt"), "w") as handle:
        handle.write(text)
    print(text, end="")
    return 1 if any(outcome.failures for _, outcome in results) else 0


if __name__ == "__main__":
    sys.exit(main())
