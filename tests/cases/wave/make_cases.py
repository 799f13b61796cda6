"""Writes the wrdata cases of tests/test_wave.py; run from this folder: python3 make_cases.py

ramp.txt       v1 rises linearly from 0 V at 0 s to 1.2 V at 1 ns, then holds to 2 ns; v2 = 1.2 V - v1;
               0.1 ns steps.
time_back.txt  the third time is earlier than the second.
garbled.txt    a field that is not a number on line 2.
dips.txt       two dips from 0 V, each 0.2 ns down and 0.2 ns back up: v1 to -0.20 V at 0.4 ns and to
               -0.25 V at 1.6 ns; v2 the same in the other order; 0.1 ns steps from 0 to 2 ns.
"""


def dips(step: int, first: float, second: float) -> float:
    for centre, depth in ((4, first), (16, second)):
        if abs(step - centre) < 2:
            return depth * (2 - abs(step - centre)) / 2
    return 0.0


with open("ramp.txt", "w") as f:
    for i in range(21):
        t = i * 1e-10
        v = min(1.2, 1.2 * t / 1e-9)
        f.write(f" {t:.6e} {v:.6e} {t:.6e} {1.2 - v:.6e}\n")
with open("time_back.txt", "w") as f:
    f.write(" 0.0e0 0.0 0.0e0 0.0\n 2.0e-10 0.1 2.0e-10 0.1\n 1.0e-10 0.2 1.0e-10 0.2\n")
with open("garbled.txt", "w") as f:
    f.write(" 0.0e0 0.0 0.0e0 0.0\n 1.0e-10 abc 1.0e-10 0.1\n")
with open("dips.txt", "w") as f:
    for i in range(21):
        t = i * 1e-10
        f.write(f" {t:.6e} {dips(i, -0.20, -0.25):.6e} {t:.6e} {dips(i, -0.25, -0.20):.6e}\n")
