import re
import sys
from pathlib import Path

import decks
from decks import environment

sys.path.insert(0, str(decks.ROOT))
from watfold import rawfile, startup  # noqa: E402

RAMP_END = 100e-9
WINDOW = 80e-9 / 3                  # one loop cycle
# Record of 24 windows after the ramp. The last CONFIRM of them must hold the design values, so a
# start later than 16 windows (0.43 us) prints 999 and fails the row.
RECORD_WINDOWS = 24
RECORD_END = RAMP_END + RECORD_WINDOWS * WINDOW + 1e-9


def design_values(deck):
    text = deck.with_suffix(".log").read_text()
    values = {}
    for name in ("design_unit_ua", "design_vcmi_v", "design_vcmo_v"):
        match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if not match:
            sys.exit(f"startup: no {name} in {deck.with_suffix('.log')}")
        values[name] = float(match.group(1))
    return values


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    operating = decks.assemble("benches/bias_op.sp", folder / "design", {})
    ramp = decks.assemble("benches/startup.sp", folder / "ramp", {"tstop": f"{RECORD_END * 1e9:.3f}n"})
    decks.run([operating, ramp])
    design = design_values(operating)

    vectors = rawfile.read(ramp.parent / "startup.raw")
    time = vectors["time"]
    # a run that stopped short fails
    if time[-1] < RECORD_END - 1e-12:
        print(f"startup: run ended at {time[-1] * 1e6:.4f} us, before {RECORD_END * 1e6:.4f} us", file=sys.stderr)
        print("settle_us = 999.0000")
        return
    traces = {
        "unit_ua": -vectors["i(vprobe)"] * 1e6,
        "out1_cm_v": (vectors["v(xdut.y1p)"] + vectors["v(xdut.y1n)"]) / 2,
        "out2_cm_v": (vectors["v(xdut.y2p)"] + vectors["v(xdut.y2n)"]) / 2,
        "sum1_cm_v": (vectors["v(xdut.sump)"] + vectors["v(xdut.sumn)"]) / 2,
    }
    targets = {"unit_ua": (design["design_unit_ua"], 0.05 * design["design_unit_ua"]),
               "out1_cm_v": (design["design_vcmo_v"], 0.020),
               "out2_cm_v": (design["design_vcmo_v"], 0.020),
               "sum1_cm_v": (design["design_vcmi_v"], 0.030)}
    for name, value in design.items():
        print(f"{name} = {value:.5g}")

    starts, averages = startup.window_averages(time, traces, RAMP_END, WINDOW)
    for name, values in averages.items():
        print(f"final_{name} = {values[-1]:.5g}")
    settled = startup.settle_time(starts, averages, targets)
    # a circuit that never settles prints a figure that fails the row
    print(f"settle_us = {999.0 if settled is None else (settled - RAMP_END) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    finally:
        decks.print_cpu()
