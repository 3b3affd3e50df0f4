#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ring_codes.py: oscillator frequency at fixed codes
# ------------------------------------------------------------------------------

import argparse
import glob
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "bench", "model"))

from blocks import therm_nodes  # noqa: E402
from spice import Corner, deck_text, run_deck, write_spiceinit  # noqa: E402

CORNERS = {"tt": ("TT", 0.70, 25, 1.0),
           "ss": ("SS", 0.665, 125, 1.2),
           "ff": ("FF", 0.735, -40, 0.8)}

# Thermometer bits in binary groups (1, 2, 4, 8 and 16 legs), since only the
# count of legs on matters
GROUPS = [(0, 1), (1, 3), (3, 7), (7, 15), (15, 31)]
RUN_NS = 12
MEASURE_FROM_NS = 6
PERIODS = 16


def header_text(name):
    process, vdd, temp, passives = CORNERS[name]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return "\n".join([f"* {name}: {process}, {vdd} V, {temp} C, rfac = cfac = {passives}",
                      f".include {pdk}/asap7/models/ngspice/7nm_{process}.pm",
                      ".option method=trap",
                      f".temp {temp}",
                      f".param vdd={vdd}",
                      f".param rfac={passives}",
                      f".param cfac={passives}",
                      ".param cwire=0.15f", ""])


def level_lines(band, legs, vctrl, vdd):
    lines = []
    for bit, name in zip((3, 2, 1, 0), ("vb3", "vb2", "vb1", "vb0")):
        lines.append(f"alter @{name}[dc] = {vdd * ((band >> bit) & 1):.4f}")
    for index in range(len(GROUPS)):
        lines.append(f"alter @vg{index}[dc] = {vdd * ((legs >> index) & 1):.4f}")
    lines.append(f"alter @vctl[dc] = {vctrl:.5f}")
    return lines


def deck(corner, levels, shunt):
    vdd = corner.vdd
    control = []
    for number, (band, legs, vctrl) in enumerate(levels):
        control += level_lines(band, legs, vctrl, vdd)
        control += [f"tran 2p {RUN_NS}n 0 2p",
                    f"meas tran ta when v(xvco.tapi)={0.5 * vdd:.4f} rise=1 td={MEASURE_FROM_NS}n",
                    f"meas tran tb when v(xvco.tapi)={0.5 * vdd:.4f} rise={PERIODS + 1} "
                    f"td={MEASURE_FROM_NS}n",
                    f"let f_ghz = {PERIODS}/(tb - ta)/1e9",
                    f"echo \"level {number} band {band} legs {legs} vctrl {vctrl:.5f} "
                    f"f_ghz $&f_ghz\"",
                    "destroy all"]
    body = f"""
* Oscillator with bias_cgm and the ring bench's loads at fixed codes
.options rshunt={shunt:g}
vdd     vdd     0 {{vdd}}
vbias   benable 0 {{vdd}}
xbias   vdd 0 benable nbias pbias bias_cgm
cnb     nbias   0 {{cwire*cfac}}
ven     en      0 pwl(0 0 20p {{vdd}})
voen    oen     0 {{vdd}}
vrst    rst     0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.35n 0)
vramp   ramp    0 0
vb3     b3      0 0
vb2     b2      0 0
vb1     b1      0 0
vb0     b0      0 0
{chr(10).join(f"vg{index}     g{index}      0 0" for index in range(len(GROUPS)))}
vctl    vset    0 0
rctl    vset    vctrl 2k
cctl    vctrl   0 50f
iprop   iprop   0 0
xvco    vdd 0 en oen b3 b2 b1 b0 {therm_nodes(GROUPS, 'g')}
+       ramp 0 benable vctrl iprop pbias rst clki clkq clkdiv2 vco
xloadi  clki    vdd 0 ring_load
xloadq  clkq    vdd 0 ring_load
xloadd  clkdiv2 vdd 0 ring_load

.subckt ring_load in vdd vss
nlp out in vdd vdd pmos_lvt l=20n nfin=2
nln out in vss vss nmos_lvt l=20n nfin=2
cw  out vss {{cwire*cfac}}
.ends ring_load

.control
set noaskquit
{chr(10).join(control)}
.endc
"""
    return deck_text(corner, "oscillator at fixed codes", body, vco=True)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--out", required=True)
    parser.add_argument("--shunt", type=float, default=1e10,
                        help="rshunt on every node, as in the ring bench")
    parser.add_argument("--level", action="append", required=True,
                        help="band,legs,vctrl as a fraction of vdd or vhigh+15m")
    args = parser.parse_args(argv)

    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "header.sp"), "w") as handle:
        handle.write(header_text(args.corner))
    with open(os.path.join(args.out, "cells.spice"), "w") as handle:
        for path in sorted(glob.glob(os.path.join(ROOT, "build", "cells", "*.spice"))):
            with open(path) as cell:
                handle.write(cell.read())
    _, vdd, temp, passives = CORNERS[args.corner]
    corner = Corner(os.path.abspath(args.out), os.path.abspath(os.path.join(args.out, "header.sp")),
                    os.path.abspath(os.path.join(args.out, "cells.spice")), ROOT,
                    args.corner, vdd, temp, passives, passives)
    write_spiceinit(corner)

    levels = []
    for text in args.level:
        band, legs, vctrl = text.split(",")
        value = 0.70 * vdd + 0.015 if vctrl == "vhigh+15m" else float(vctrl) * vdd
        levels.append((int(band), int(legs), value))
    output = run_deck(corner, "codes", deck(corner, levels, args.shunt))
    for line in output.splitlines():
        if line.startswith("level "):
            print(line)
    print(f"cpu_s {corner.cpu_seconds:.0f}")


if __name__ == "__main__":
    main()
