"""Device area of the cells that are not drawn, from their netlists under build/xschem (run after make netlists)."""

import re
import sys
from pathlib import Path

DRAWN = {"budlin_gm", "budlin_aux", "budlin_quad", "budlin_auxquad"}

# Source and drain diffusion beside each finger, contacted, in um
DIFFUSION = 0.29

DEVICE = re.compile(r"^X\S+\s.*?(sky130_fd_pr__\w+)\s+(.*)$")
PARAMETER = re.compile(r"\b(W|L|nf|m|mult|MF)=([0-9.eE+-]+)")


def devices(netlist):
    """(model, parameters) of every kit device in one netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            yield match[1], {name: float(value) for name, value in PARAMETER.findall(match[2])}


def footprint(model, parameters):
    """Drawn area of the device body in um2: gates with their diffusion, resistor bodies and capacitor plates."""
    width, length = parameters["W"], parameters["L"]
    copies = parameters.get("m", 1) * parameters.get("mult", 1) * parameters.get("MF", 1)
    if "fet" in model:
        fingers = parameters.get("nf", 1)
        return copies * width * (length + DIFFUSION * (fingers + 1) / fingers)
    if "res" in model or "cap" in model:
        return copies * width * length
    raise ValueError(f"no area rule for {model}")


def main(folder="build/xschem"):
    netlists = sorted(Path(folder).glob("budlin_*.spice"))
    if not netlists:
        print(f"no netlists in {folder}; run make netlists first", file=sys.stderr)
        return 1
    total = 0.0
    print("cell,devices,device_area_um2")
    for netlist in netlists:
        cell = netlist.stem
        if cell in DRAWN:
            continue
        found = list(devices(netlist))
        if not found:
            print(f"{netlist}: no kit device read", file=sys.stderr)
            return 1
        area = sum(footprint(model, parameters) for model, parameters in found)
        total += area
        print(f"{cell},{len(found)},{area:.1f}")
    print(f"undrawn total,,{total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
