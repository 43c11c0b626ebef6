"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""
import pathlib

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, required=()):
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    with path.open() as handle:
        header = handle.readline().split()
        if not header:
            raise WaveError(f"{path}: empty waveform file")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveError(f"{path}: unreadable line ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: value that is not a number")
    waves = {name.lower(): data[:, k] for k, name in enumerate(header)}
    missing = [name for name in required if name.lower() not in waves]
    if missing:
        raise WaveError(f"{path}: missing vectors {', '.join(missing)}")
    return waves
