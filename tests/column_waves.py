"""Synthetic column waveforms with a known answer, in the form that the column bench writes."""

import numpy as np

from luzsum import directed, transfer

STEP = 0.05e-9
HIGH = 1.8


def write(path, vectors, unit, summing, offset=0.0, swap=False, frames=None, sum_scale=1.0, code_shift=None):
    """A waveform of every frame: phases, track, sum (ideal plus offset) and the ideal codes.

    sum_scale multiplies the summing capacitance that the node really has; swap exchanges phi1 and phi2.
    code_shift maps a frame to a change of its code.
    """
    frames = len(vectors) if frames is None else frames
    end = directed.frame_start_ns(frames) * 1e-9 + 12e-9
    time = np.arange(0.0, end, STEP)
    columns = {name: np.zeros_like(time) for name in ("sum", "track", "phi1", "phi2", "valid", *[f"code{bit}" for bit in range(6)])}
    columns["sum"][:] = transfer.VCM
    for frame, (_, weights, inputs) in enumerate(vectors[:frames]):
        start = directed.frame_start_ns(frame) * 1e-9

        def window(begin_ns, end_ns):
            return (time >= start + begin_ns * 1e-9) & (time < start + end_ns * 1e-9)

        first, second = (window(27, 50), window(2, 25)) if swap else (window(2, 25), window(27, 50))
        columns["phi1"][first] = HIGH
        columns["phi2"][second] = HIGH
        columns["track"][window(7.15, 57.15)] = HIGH
        volts = transfer.ideal_sum(weights, inputs, unit, summing * sum_scale) + offset
        columns["sum"][window(27, 100)] = volts
        code = int(np.floor(transfer.analog_code(transfer.ideal_sum(weights, inputs, unit, summing))))
        code += (code_shift or {}).get(frame, 0)
        loaded = time >= start + 100.9e-9
        for bit in range(6):
            columns[f"code{bit}"][loaded] = HIGH * ((code >> bit) & 1)
        columns["valid"][loaded] = HIGH
    columns["track"][time >= directed.frame_start_ns(frames) * 1e-9 + 7.15e-9] = HIGH
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table, fmt="%.6e")
    return path
