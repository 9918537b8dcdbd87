"""Writes tone_10mhz.txt: 200 ns of a 0.25 V cosine at 10 MHz, sampled at 1 GHz, in wrdata form."""

import numpy as np

rate, count = 1e9, 200
time = np.arange(count) / rate
value = 0.25 * np.cos(2 * np.pi * 10e6 * time)
with open(__file__.replace("make_tone_case.py", "tone_10mhz.txt"), "w") as stream:
    stream.write("# written by tests/cases/make_tone_case.py\n")
    for moment, level in zip(time, value):
        stream.write(f" {moment:.9e}  {level:.9e}\n")
