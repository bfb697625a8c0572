"""Command bench for sign-off: the production trim at one corner and sample, figures printed as name = value."""

from . import production
from .macro import MacroAC, signoff_corner
from .ngspice import Session


def main():
    corner = signoff_corner("trim bench")
    session = Session(corner.folder / "ngspice")
    macro = MacroAC(session, corner.header, corner.netlist, corner.vdd)
    # 45 runs in CI, so the codes are found by search rather than by the full scan of make trim
    production.run(macro, corner.vdd, corner.temp, scan=False)
    session.close()


if __name__ == "__main__":
    main()
