"""Datasheet plots of the 16 states over the band."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import phase  # noqa: E402


def states(frequencies, response, path, title):
    gains = phase.gain_db(response)
    errors = phase.phase_error(response)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    ghz = np.asarray(frequencies) / 1e9
    for state in range(phase.STATES):
        top.plot(ghz, gains[state], lw=1)
        bottom.plot(ghz, errors[state], lw=1, label=str(state))
    top.set_ylabel("gain (dB)")
    bottom.set_ylabel("phase error (deg)")
    bottom.set_xlabel("frequency (GHz)")
    top.set_title(title, fontsize=9)
    top.grid(alpha=0.3)
    bottom.grid(alpha=0.3)
    bottom.legend(ncol=8, fontsize=6, title="state", title_fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def wideband(frequencies, gain_db, s11_db, path, title):
    """Gain over the RF_IN pin voltage and S11 against a 50 ohm source, log frequency axis."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    ghz = np.asarray(frequencies) / 1e9
    top.semilogx(ghz, gain_db, lw=1.2)
    bottom.semilogx(ghz, s11_db, lw=1.2, color="tab:red")
    for axis in (top, bottom):
        axis.axvspan(2.40, 2.50, color="0.85")
        axis.grid(alpha=0.3, which="both")
    top.set_ylabel("gain (dB)")
    bottom.set_ylabel("S11 (dB)")
    bottom.set_xlabel("frequency (GHz)")
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
