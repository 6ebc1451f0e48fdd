import numpy as np

# BENCH NUMBERS
fs = 500e3                   # one output per 2 us period
n_out = 256
f_read = 10e3
f_corner = 2e3               # 1/f part equals white part here
n_seed = 2000
over = 8                     # record length multiple, see below
limit = 50.0

# NOISE RECORDS
# Each 256-sample window is cut from a longer shaped record, so 1/f power
# below the first bin leaks in as it would on the bench.
white = 2.0 / fs             # one-sided density of unit-variance samples
f_long = np.fft.rfftfreq(n_out * over, 1 / fs)
shape = np.sqrt(1 + f_corner / np.maximum(f_long, f_long[1]))
shape[0] = 0.0
records = []
for seed in range(n_seed):
    spectrum = np.fft.rfft(np.random.default_rng(seed).standard_normal(n_out * over))
    records.append(np.fft.irfft(spectrum * shape, n_out * over)[:n_out])
records = np.array(records)

# PERIODOGRAM
# DC and Nyquist are dropped, leaving 127 bins.
freq = np.fft.rfftfreq(n_out, 1 / fs)[1:-1]
power = 2 * np.abs(np.fft.rfft(records, axis=1)[:, 1:-1]) ** 2 / (fs * n_out)
basis = np.stack([np.ones_like(freq), 1 / freq], axis=1)
read = np.array([1.0, 1 / f_read])
truth = white * (1 + f_corner / f_read)


def solve_weighted(weight, target):
    normal = np.einsum('sk,ki,kj->sij', weight, basis, basis)
    right = np.einsum('sk,ki,sk->si', weight, basis, target)
    return np.linalg.solve(normal, right[..., None])[..., 0]


def model(theta):
    return np.maximum(theta @ basis.T, 1e-3 * white)


# FITS OF A + B/F
fits = {}
theta_ols = solve_weighted(np.ones_like(power), power)
fits['least squares on power'] = theta_ols

# Gauss-Newton on log power, with E[log P] = log S - Euler gamma.
theta = np.maximum(theta_ols, [0.1 * white, 0.0])
target = np.log(power) + np.euler_gamma
for _ in range(40):
    fitted = model(theta)
    theta = theta + solve_weighted(1 / fitted**2, fitted * (target - np.log(fitted)))
fits['least squares on log power'] = theta

# Whittle score equations, solved by reweighting with 1/S^2.
theta = np.maximum(theta_ols, [0.1 * white, 0.0])
for _ in range(40):
    theta = solve_weighted(1 / model(theta) ** 2, power)
fits['Whittle likelihood'] = theta

# CRAMER-RAO BOUND
fisher = basis.T @ (basis / (white * (1 + f_corner / freq))[:, None] ** 2)
bound = np.sqrt(read @ np.linalg.solve(fisher, read)) / truth

# RESULTS
print(f'{n_seed} seeds, {freq.size} bins, 1/f corner {f_corner / 1e3:g} kHz, read at {f_read / 1e3:g} kHz')
print(f'Cramer-Rao bound on power at {f_read / 1e3:g} kHz: {100 * bound:.1f} %')
print()
print(f'{"fit":28s} {"mean":>6s} {"power sd":>9s} {"dens sd":>8s} {"54 < 50":>8s} {"48 > 50":>8s}')
for name, theta in fits.items():
    ratio = np.maximum(theta @ read, 0.0) / truth
    density = np.sqrt(ratio)
    low = np.mean(54 * density < limit)
    high = np.mean(48 * density > limit)
    print(f'{name:28s} {density.mean():6.3f} {100 * ratio.std():8.1f}% {100 * density.std():7.1f}% '
          f'{low:8.3f} {high:8.3f}')
