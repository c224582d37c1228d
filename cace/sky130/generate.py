#!/usr/bin/env python3
"""CACE datasheet and testbenches of the SKY130 channel."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kisaro import characterise  # noqa: E402

HERE = Path(__file__).resolve().parent
CONFIG = "signoff/csa_shaper_sky130.toml"
CORNERS = "build/cace/sky130/corners"

PINS = {
    "in": {"description": "detector input, charge-sensitive", "type": "signal",
           "direction": "input"},
    "out": {"description": "shaped output, buffered, for 0.2 pF to 2 pF", "type": "signal",
            "direction": "output"},
    "vdd": {"description": "supply", "type": "power", "direction": "inout",
            "Vmin": 1.08, "Vmax": 1.32},
    "vss": {"description": "ground", "type": "ground", "direction": "inout"},
}

PATHS = {
    "root": "../..",
    "schematic": "design/sky130",
    "layout": "build/sky130/layout",
    "netlist": "build/cace/sky130/netlist",
    "templates": "cace/sky130/templates",
    "documentation": "build/cace/sky130/documentation",
    "spiceinit": "build/cace/sky130/spiceinit",
}

# Figures that the datasheet shows beside those that rows hold
EXTRA_FIGURES = {
    "pulse": ["amp20_mv"],
    "mc": ["enc_e", "gain_mv_fc"],
    "leakage": ["gain_m1na", "gain_0na", "gain_p1na"],
    "rate": ["first_mv", "last_mv", "tenth_pct"],
}

# Sweeps for a user of a detector front end
DETECTOR_CAPACITANCES = ["0.5p", "1p", "2p", "3p", "5p", "7p", "10p"]
TRAIN_PERIODS = ["1e-4"]


def extras(config):
    return [
        characterise.Group(name="noise_cdet", bench="noise", rows=[], corners=["tt"],
                           conditions={"cdet": DETECTOR_CAPACITANCES}, figures=["enc_e"],
                           about="ENC against the detector capacitance at tt"),
        characterise.Group(name="rate_period", bench="rate", rows=[],
                           corners=list(config.corners), conditions={"period": TRAIN_PERIODS},
                           figures=list(EXTRA_FIGURES["rate"]),
                           about="ten 20 fC charges at 10 kHz"),
        characterise.Group(name="supply", bench="supply", rows=[],
                           corners=list(config.corners), conditions={},
                           figures=["toward_mv", "away_mv", "shift_mv", "supply_e_per_mv"],
                           about="output after a 1 mV step of the supply"),
    ]


# Write beside this script, or into the folder given
def main(argv):
    folder = Path(argv[0]) if argv else HERE
    config = characterise.load_config(ROOT / CONFIG)
    config.path = Path(CONFIG)
    groups = characterise.group_rows(config, EXTRA_FIGURES)
    characterise.write_cace_files(config, groups, extras(config), PINS, PATHS, "sky130A",
                                  folder / "csa_shaper.yaml", folder / "templates", CORNERS,
                                  "cace/sky130/generate.py")
    print(f"generate.py: wrote {folder / 'csa_shaper.yaml'} and "
          f"{len(groups) + len(extras(config))} testbenches")


if __name__ == "__main__":
    main(sys.argv[1:])
