"""Decks for the whole filter, built around the bench fixture."""
import os
import re

FIXTURE = "benches/fixture.inc"
TARGET_HZ = 1.6e6


class Corner:
    """What signoff hands a command bench: the model header, the cells and the corner."""

    def __init__(self, environ=os.environ):
        try:
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = environ["SIGNOFF_DIR"]
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vcm = float(environ.get("SIGNOFF_VCM", "1.0"))
            self.name = environ.get("SIGNOFF_CORNER", "")
        except KeyError as missing:
            raise SystemExit(f"signoff variable {missing} is not set") from None
        for path in (self.header, self.netlist):
            if not os.path.exists(path):
                raise SystemExit(f"{path} does not exist")


def code_params(r1_code, gm1_code):
    if not 0 <= r1_code < 16 or not 0 <= gm1_code < 32:
        raise ValueError(f"codes out of range: r1 {r1_code}, gm1 {gm1_code}")
    r1 = " ".join(f"r1b{i}={(r1_code >> i) & 1}" for i in range(4))
    gm = " ".join(f"gmb{i}={(gm1_code >> i) & 1}" for i in range(5))
    return f".param {r1}\n.param {gm}\n"


def fixture(netlist):
    """The pin fixture, which brings the top-level schematic unless the cells hold the drawn macro."""
    with open(netlist) as handle:
        drawn = re.search(r"^\.subckt\s+gable_biquad\b", handle.read(), re.M | re.I)
    if not drawn:
        return f".include {FIXTURE}\n"
    with open(FIXTURE) as handle:
        lines = handle.readlines()
    schematic = [line for line in lines if line.split()[:2] == [".include", "spice/gable_biquad.spice"]]
    if len(schematic) != 1:
        raise SystemExit(f"{FIXTURE}: no single include of the top-level schematic")
    return "".join(line for line in lines if line not in schematic)


def filter_deck(corner, title, temp, r1_code, gm1_code, sources, control):
    """A whole-filter deck at one temperature, with the given input and pd sources."""
    return (f"{title}\n"
            f".include {corner.header}\n"
            f".temp {temp}\n"
            f".include {corner.netlist}\n"
            + code_params(r1_code, gm1_code)
            + fixture(corner.netlist)
            + sources.strip() + "\n"
            + ".control\n" + control.strip() + "\n.endc\n.end\n")


AC_SOURCES = """
Vvdd vdd 0 {vdd}
Vin in_src 0 dc {vcm} ac 1
Vpd pd_src 0 0
"""


def ac_control(sweep):
    return f"""
ac {sweep}
let h = v(bp)/v(in)
set wr_singlescale
set wr_vecnames
wrdata ac.txt real(h) imag(h)
"""
