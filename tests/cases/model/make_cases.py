"""Types out rc_impedance.dat and garbled.dat: a parallel RC of 1 kOhm with its corner at 1 kHz, as wrdata prints it."""
import numpy as np

f = np.logspace(1, 8, 36)
z = 1e3 / (1 + 1j * f / 1e3)
with open("rc_impedance.dat", "w") as out:
    for fi, zi in zip(f, z):
        out.write(f" {fi:.10e}  {zi.real:.10e}  {zi.imag:.10e}\n")

# the same with one row cut short and a non-number in it
with open("garbled.dat", "w") as out:
    for k, (fi, zi) in enumerate(zip(f, z)):
        if k == 17:
            out.write(" 1.0e+05  nan(ind)  --\n")
        else:
            out.write(f" {fi:.10e}  {zi.real:.10e}  {zi.imag:.10e}\n")
