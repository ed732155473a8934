"""Bias cell at tt: the nbias line carries its 10 uA awake and is pulled low asleep.

Runs ngspice on spice/bias.spice alone with the kit's typical models. Exits 1 and
prints 'bias check failed' when a bound is missed or the run cannot be read.
"""
import os
import re
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from gable.spice import ROOT, SimulationError, run  # noqa: E402

UNIT_UA = (9.0, 11.0)
SLEEP_NBIAS_V = 0.02


def kit_header():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    lib = os.path.join(root, "sky130A", "libs.tech", "combined")
    if not os.path.isdir(lib):
        raise SimulationError(f"{lib} does not exist")
    names = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", "corners/tt.spice",
             "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
             "rescap/res_typical__cap_typical__lin.spice"]
    params = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
              "process_mc_factor=1", "mismatch_factor=1"]
    return ("".join(f".param {p}\n" for p in params)
            + "".join(f".include {os.path.join(lib, n)}\n" for n in names))


DECK = """bias check
{header}
.include {root}/spice/bias.spice
vdd vdd 0 1.8
iref 0 iref 10u
rref iref 0 10meg
vpd pd_src 0 pwl(0 0 5u 0 5.001u 1.8)
rpd pd_src pd 1k
xbias vdd 0 iref pd 0 0 0 0 vdd pdb nbias ncas tail1 tail2 tail3 bias
vtail1 tail1 0 0.45
vtail2 tail2 0 0.45
vtail3 tail3 0 0.45
vunit unit 0 0.5
xunit unit nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
set num_threads=1
tran 10n 10u
meas tran unit_awake avg i(vunit) from=3u to=5u
meas tran nbias_asleep avg v(nbias) from=8u to=10u
let unit_ua = -1e6*unit_awake
echo "unit_ua = $&unit_ua"
echo "nbias_asleep_v = $&nbias_asleep"
.endc
.end
"""


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    if len(found) != 1:
        raise SimulationError(f"no single line '{name} = value' in the log")
    return float(found[0])


def check():
    """Returns (unit_ua, nbias_asleep_v) and raises if a bound is missed."""
    folder = tempfile.mkdtemp(prefix="bias_check_")
    log = run(DECK.format(header=kit_header(), root=ROOT), folder, "bias_check")
    unit = figure(log, "unit_ua")
    asleep = figure(log, "nbias_asleep_v")
    if not UNIT_UA[0] <= unit <= UNIT_UA[1]:
        raise SimulationError(f"a bias unit carries {unit:.3f} uA awake, not 10 uA")
    if not abs(asleep) < SLEEP_NBIAS_V:
        raise SimulationError(f"nbias sits at {asleep:.3f} V asleep")
    return unit, asleep


if __name__ == "__main__":
    try:
        unit, asleep = check()
    except (SimulationError, ValueError) as failure:
        print(f"bias check failed: {failure}")
        sys.exit(1)
    print(f"bias check passed: unit {unit:.3f} uA awake, nbias {asleep * 1e3:.2f} mV asleep")
