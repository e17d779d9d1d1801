import sys

import numpy as np

data = np.loadtxt(sys.argv[1])
time, out = data[:, 0], data[:, 1]
level = float(sys.argv[2])
period, crossing, slope = 150e-9, 118.06e-9, 6.2e6

# first falling crossing of the level after each ramp release
falls = np.flatnonzero((out[:-1] > level) & (out[1:] <= level))
times = time[falls] + (level - out[falls]) * (time[falls + 1] - time[falls]) / (out[falls + 1] - out[falls])
cycle = np.floor(times / period)
in_ramp = (times - cycle * period) > 110e-9
cycles, first = np.unique(cycle[in_ramp], return_index=True)
delay = times[in_ramp][first] - cycles * period - crossing
delay = delay[cycles > 0]

error_mv = 1e3 * slope * (delay - delay.mean())
print("searches %d" % delay.size)
print("window_ns %.3f" % (1e9 * delay.mean()))
print("rms_mv %.4f" % error_mv.std(ddof=1))
print("pair_3sigma_mv %.4f" % (3 * np.sqrt(2) * error_mv.std(ddof=1)))
