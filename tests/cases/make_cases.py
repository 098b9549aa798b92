"""Writes the waveform cases of tests/test_waveform.py and the model cases of tests/test_model.py: python3 tests/cases/make_cases.py"""
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent


def square(period, duty, cycles, delay=0.0, edge=100e-9, high=1.2, step=50e-9):
    time = np.arange(0.0, delay + cycles * period, step)
    phase = np.mod(time - delay, period)
    value = np.where(phase < duty * period, high, 0.0)
    value[time < delay] = 0.0
    # straight edges of finite length
    ramp = np.clip(phase / edge, 0, 1) * high
    value = np.where((phase < edge) & (time >= delay), ramp, value)
    fall = phase - duty * period
    value = np.where((fall >= 0) & (fall < edge) & (time >= delay), high * (1 - fall / edge), value)
    return time, value


def write(name, time, value):
    lines = ["time v(osc)"] + [f"{t:.9e} {v:.6e}" for t, v in zip(time, value)]
    (HERE / name).write_text("\n".join(lines) + "\n")


def model_parameters(codes=128):
    # I = (95 + code) nA into 4 pF, so the slopes of codes 0, 64 and 127 are 23750, 39750 and 55500 V/s
    lines = ["# known answer for tests/test_model.py", "corner tt", "vref 0.4", "capacitance 4e-12", "wake 3e-05",
             "delay 0 23750 1e-06", "delay 1 39750 8e-07", "delay 2 55500 6e-07"]
    lines += [f"current {code} {(95 + code) * 1e-9:.6e}" for code in range(codes)]
    return lines


def main():
    write("square_30us_50pct.txt", *square(30.52e-6, 0.5, 4, delay=3e-6))
    write("square_10us_30pct.txt", *square(10e-6, 0.3, 5, delay=1.5e-6))
    write("square_short.txt", *square(10e-6, 0.5, 1.6, delay=1e-6))
    time, value = square(10e-6, 0.3, 5, delay=1.5e-6)
    write("square_inverted_30pct.txt", time, 1.2 - value)
    text = (HERE / "square_10us_30pct.txt").read_text()
    (HERE / "truncated.txt").write_text(text[: len(text) // 2 + 7])
    lines = text.splitlines()
    lines[len(lines) // 3] = "1.234e-06 0.6#0e+00"
    (HERE / "garbled.txt").write_text("\n".join(lines) + "\n")

    (HERE / "model_known.txt").write_text("\n".join(model_parameters()) + "\n")
    (HERE / "model_short.txt").write_text("\n".join(model_parameters(100)) + "\n")
    garbled = model_parameters()
    garbled[20] = "current 12 1.07e-O7"
    (HERE / "model_garbled.txt").write_text("\n".join(garbled) + "\n")


if __name__ == "__main__":
    main()
