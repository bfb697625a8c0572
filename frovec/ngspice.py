"""One ngspice session in this process, through the shared library, so the kit's models load once."""

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

from . import rawfile

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|singular matrix|Gmin stepping failed|source stepping failed")


SETTINGS = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]


class SimulationError(RuntimeError):
    pass


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """Loads a deck once; analyses and alters then run in the same circuit, mismatch draws included."""

    def __init__(self, folder, log=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log = open(log or self.folder / "ngspice.log", "w")
        self.lines = []
        self.exited = None
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self.library = ctypes.CDLL(name)
        # keep the callbacks alive as long as the session
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit), _BACKGROUND(lambda *_: 0))
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, self._callbacks[3], None)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]

    def _print(self, text, _ident, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        self.log.write(line + "\n")
        self.log.flush()
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = status
        return 0

    def command(self, text):
        """Run one ngspice command and return what it printed; any error line fails."""
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        status = self.library.ngSpice_Command(text.encode())
        printed = self.lines[start:]
        bad = [line for line in printed if ERROR.search(line)]
        if status != 0 or bad or self.exited is not None:
            raise SimulationError(f"ngspice '{text[:60]}': {bad[0] if bad else f'status {status}, exit {self.exited}'}")
        return printed

    def load(self, deck_text):
        deck = self.folder / "session.sp"
        deck.write_text(deck_text)
        # the kit's models need these whether or not a start-up file was read
        for setting in SETTINGS:
            self.command(setting)
        self.command(f"source {deck}")

    def raw(self, name, vectors=()):
        """Write the current plot's vectors (every saved one if none are named) to a raw file in the run folder and read it back."""
        path = self.folder / f"{name}.raw"
        path.unlink(missing_ok=True)
        self.command(" ".join(["write", str(path), *vectors]))
        plots = rawfile.read(path)
        if len(plots) != 1:
            raise SimulationError(f"{path}: expected one plot, found {len(plots)}")
        return plots[0]

    def close(self):
        self.command("destroy all")
        self.log.close()


def spiceinit_folder(folder):
    """A start-up file for runs outside sign-off, with the settings the kit's models need."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SETTINGS) + "\n")
    os.environ.setdefault("SPICE_USERINIT_DIR", str(folder))
