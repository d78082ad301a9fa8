"""Types out the model cases: rc_impedance.dat and garbled.dat, a parallel RC of 1 kOhm with its corner at 1 kHz as wrdata prints it, and resonance.dat, a supply gain with a pole pair at 37 MHz."""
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

# a supply gain of the fitted form, typed out from its own closed form: 10 (1 + s/wz) times a
# zero pair at 6 MHz (q 0.5) over a pole pair at 1.5 kHz (q 0.6) and the resonance at 37 MHz (q 2)
s = 2j * np.pi * np.logspace(1, 8, 71)
w1, wz, w2, wl = (2 * np.pi * x for x in (1.5e3, 200.0, 6e6, 37e6))
h = 10 * (1 + s / wz) * (s * s + s * w2 / 0.5 + w2 * w2) / w2 ** 2 * w1 ** 2 / (s * s + s * w1 / 0.6 + w1 * w1) \
    * wl ** 2 / (s * s + s * wl / 2.0 + wl * wl)
with open("resonance.dat", "w") as out:
    for fi, hi in zip(s.imag / (2 * np.pi), h):
        out.write(f" {fi:.10e}  {hi.real:.10e}  {hi.imag:.10e}\n")
