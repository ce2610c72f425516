"""ctypes access to the model library"""

import ctypes
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "model" / "libjerphi_ami.so"


class ModelError(Exception):
    pass


def load(path=LIBRARY):
    """Load the library, or fail with the command that builds it."""
    if not Path(path).is_file():
        raise ModelError(f"{path}: no such library, run make build")
    lib = ctypes.CDLL(str(path))
    double_p = ctypes.POINTER(ctypes.c_double)
    lib.AMI_Init.restype = ctypes.c_long
    lib.AMI_Init.argtypes = [double_p, ctypes.c_long, ctypes.c_long, ctypes.c_double, ctypes.c_double,
                             ctypes.c_char_p, ctypes.POINTER(ctypes.c_char_p), ctypes.POINTER(ctypes.c_void_p),
                             ctypes.POINTER(ctypes.c_char_p)]
    lib.AMI_GetWave.restype = ctypes.c_long
    lib.AMI_GetWave.argtypes = [double_p, ctypes.c_long, double_p, ctypes.POINTER(ctypes.c_char_p),
                                ctypes.c_void_p]
    lib.AMI_Close.restype = ctypes.c_long
    lib.AMI_Close.argtypes = [ctypes.c_void_p]
    lib.jfe_open.restype = ctypes.c_void_p
    lib.jfe_open.argtypes = [ctypes.c_char_p, ctypes.c_char_p]
    lib.jfe_last_error.restype = ctypes.c_char_p
    lib.jfe_run_loop.restype = ctypes.c_int
    lib.jfe_run_loop.argtypes = [ctypes.c_void_p, ctypes.c_long, double_p, double_p]
    for name in ("jfe_eye_centre_ps", "jfe_eye_height_v", "jfe_phase_error_ui"):
        getattr(lib, name).restype = ctypes.c_double
        getattr(lib, name).argtypes = [ctypes.c_void_p]
    for name in ("jfe_bits_sent", "jfe_bit_errors"):
        getattr(lib, name).restype = ctypes.c_long
        getattr(lib, name).argtypes = [ctypes.c_void_p]
    lib.jfe_close.restype = None
    lib.jfe_close.argtypes = [ctypes.c_void_p]
    return lib


def ami_string(params_path, seed=1, noise=True):
    return f'(jerphi (params_file "{params_path}") (seed {seed}) (noise {1 if noise else 0}))'


class AmiModel:
    """AMI_Init on an impulse response, then AMI_GetWave on waves of any length."""

    def __init__(self, lib, params_path, impulse, dt, bit_time=500e-12, seed=1, noise=True):
        self.lib = lib
        self.dt = dt
        self.bit_time = bit_time
        data = (ctypes.c_double * len(impulse))(*impulse)
        out = ctypes.c_char_p()
        handle = ctypes.c_void_p()
        message = ctypes.c_char_p()
        status = lib.AMI_Init(data, len(impulse), 0, dt, bit_time,
                              ami_string(params_path, seed, noise).encode(), ctypes.byref(out),
                              ctypes.byref(handle), ctypes.byref(message))
        text = message.value.decode() if message.value else ""
        if status != 1 or not handle.value:
            raise ModelError(text or "AMI_Init failed")
        self.handle = handle
        self.message = text
        self.impulse = np.array(data[:])

    def get_wave(self, wave, chunk=20000):
        """Equalised wave and the clock times, in chunks as a simulator would call."""
        wave = np.asarray(wave, dtype=float)
        result = np.empty_like(wave)
        clocks = []
        out = ctypes.c_char_p()
        double_p = ctypes.POINTER(ctypes.c_double)
        for start in range(0, wave.size, chunk):
            piece = np.ascontiguousarray(wave[start:start + chunk])
            room = int(piece.size * self.dt / self.bit_time) + 16
            times = np.full(room, -1.0)
            if self.lib.AMI_GetWave(piece.ctypes.data_as(double_p), piece.size, times.ctypes.data_as(double_p),
                                    ctypes.byref(out), self.handle) != 1:
                raise ModelError("AMI_GetWave failed")
            result[start:start + piece.size] = piece
            ends = np.flatnonzero(times < 0)
            clocks.append(times[:ends[0]] if ends.size else times)
        return result, np.concatenate(clocks) if clocks else np.array([])

    def close(self):
        if self.handle:
            self.lib.AMI_Close(self.handle)
            self.handle = None


class Link:
    """The front end with the loop closed inside the model."""

    def __init__(self, lib, params_path, options):
        self.lib = lib
        self.handle = lib.jfe_open(str(params_path).encode(), options.encode())
        if not self.handle:
            raise ModelError(lib.jfe_last_error().decode())

    def run_loop(self, cycles):
        even = (ctypes.c_double * cycles)()
        odd = (ctypes.c_double * cycles)()
        if self.lib.jfe_run_loop(self.handle, cycles, even, odd) != 0:
            raise ModelError(self.lib.jfe_last_error().decode())
        return np.array(even[:]), np.array(odd[:])

    def eye_centre_ps(self):
        return self.lib.jfe_eye_centre_ps(self.handle)

    def bits(self):
        return self.lib.jfe_bits_sent(self.handle), self.lib.jfe_bit_errors(self.handle)

    def close(self):
        if self.handle:
            self.lib.jfe_close(self.handle)
            self.handle = None
