#!/usr/bin/env python3
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECKS = ["calib", "decide", "slice", "power", "powerup", "setup"]
TOLERANCE = 0.01e-9

# The pins are held by voltage sources at typical pin voltages, so the
# corrected sources must deliver the target exactly. Without the correction
# the error is V/R (13 and 21 nA); with a swapped sign it is twice that.
FIXTURE = """norton correction check
vprobe_fstart probe_fstart 0 400k
vprobe_iref probe_iref 0 {target}
vprobe_rnorton probe_rnorton 0 50meg
vdd vdd 0 1.8
iref_source 0 iref_norton {target}
rref iref_norton 0 50meg
vref_meter iref_norton iref 0
vpin_ref iref 0 0.65
iin_source iin_norton 0 {target}
rin iin_norton 0 50meg
vin_meter iin iin_norton 0
vpin_in iin 0 1.05
.control
{block}
op
let delivered_ref = i(vref_meter)
let delivered_in = i(vin_meter)
echo "delivered_ref = $&delivered_ref"
echo "delivered_in = $&delivered_in"
quit
.endc
.end
"""


def correction_block(deck_text):
    match = re.search(r"^\* NORTON CORRECTION\n(.*?)\n\n", deck_text, re.S | re.M)
    if not match:
        raise ValueError("no NORTON CORRECTION block")
    return match.group(1)


def delivered(block, target):
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder) / "check.sp"
        deck.write_text(FIXTURE.format(block=block, target=target))
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    values = dict(re.findall(r"^(delivered_\w+) = (\S+)$", run.stdout, re.M))
    if run.returncode != 0 or len(values) != 2:
        raise RuntimeError("ngspice gave no delivered currents:\n" + run.stdout[-2000:] + run.stderr[-2000:])
    return float(values["delivered_ref"]), float(values["delivered_in"])


def check(block, target):
    reference, detector = delivered(block, target)
    return abs(reference - target) < TOLERANCE and abs(detector - target) < TOLERANCE


def main():
    failures = 0

    # EVERY DECK
    for name in DECKS:
        block = correction_block((ROOT / "bench" / f"{name}.sp").read_text())
        for target in (0.6e-6, 1.6e-6):
            ok = check(block, target)
            print(("PASS" if ok else "FAIL"), name, target)
            failures += not ok

    # THE CHECK ITSELF
    block = correction_block((ROOT / "bench" / "power.sp").read_text())
    swapped = block.replace("v(probe_iref) + v(iref)", "v(probe_iref) - v(iref)")
    halved = block.replace("v(iin) / rnorton", "v(iin) / (2 * rnorton)")
    for label, broken in (("swapped sign", swapped), ("half correction", halved)):
        caught = broken != block and not check(broken, 1e-6)
        print(("PASS" if caught else "FAIL"), "catches", label)
        failures += not caught

    # MISSING BLOCK
    try:
        correction_block("deck without the block\n.end\n")
        print("FAIL missing block not reported")
        failures += 1
    except ValueError:
        print("PASS missing block reported")

    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
