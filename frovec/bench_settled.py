"""Command bench: AC response at 2.45 GHz of the wake-up bench's two states, to hold its settled reference against."""

import numpy as np

from .macro import CENTRE_HZ, QTRIM_MID, MacroAC, signoff_corner
from .ngspice import Session

# the states of the wake-up deck, in its order
STATES = {"state0": {"phase": 0, "trim": 0}, "state3_trim_m8": {"phase": 3, "trim": -8}}


def main():
    corner = signoff_corner("settled bench")
    macro = MacroAC(Session(corner.folder / "ngspice"), corner.header, corner.netlist, corner.vdd)
    for name, codes in STATES.items():
        macro.set(qtrim=QTRIM_MID, **codes)
        response = complex(macro.response([CENTRE_HZ])[0])
        print(f"ac_gain_{name}_db = {20 * np.log10(abs(response)):.2f}")
        print(f"ac_phase_{name}_deg = {np.degrees(np.angle(response)):.2f}")
    macro.session.close()


if __name__ == "__main__":
    main()
