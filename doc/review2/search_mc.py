#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# search_mc.py: trim search residual with noisy sign decisions
# ---------------------------------------------------------------------------
# Units are sigma_n. The trim cancels S*m*step; during the search the
# half-step cell opposes it, so a trial code t is judged against (t - 0.5)*step.

import math
import sys

import numpy as np

MAG_BITS = 7
LIMIT    = 0.4
SEED     = 20240611


def phi(x):
    return 0.5 * (1.0 + np.vectorize(math.erf)(x / math.sqrt(2.0)))


def phi_scalar(x):
    return 0.5 * (1.0 + math.erf(x / math.sqrt(2.0)))


def majority_error(p, w):
    # P(at most floor(w/2) ones in w decisions of P1 = p)
    return sum(math.comb(w, k) * p**k * (1 - p) ** (w - k) for k in range(w // 2 + 1))


def majority(rng, excess, w):
    # True where a majority of w decisions read the residual as positive
    if w == 0:
        return excess > 0
    ones = rng.binomial(w, phi(excess))
    return ones > w // 2


def search(rng, v, step, w):
    sign = np.where(majority(rng, v, w), 1.0, -1.0)
    mag = np.zeros(v.shape, dtype=int)
    for bit in range(MAG_BITS - 1, -1, -1):
        trial = mag | (1 << bit)
        excess = v - sign * (trial - 0.5) * step
        keep = majority(rng, excess, w) == (sign > 0)
        mag = np.where(keep, trial, mag)
    return v - sign * mag * step


def offsets(rng, step, n, where):
    u = rng.random(n)
    if where == "spread":
        # one step, its place drawn across the magnitude range
        k = rng.integers(-100, 100, n)
        return (k + u) * step
    return (where + u) * step


def share_within(step, w, n=200000, where="spread", seed=SEED):
    rng = np.random.default_rng(seed)
    v = offsets(rng, step, n, where)
    r = search(rng, v, step, w)
    return float(np.mean(np.abs(r) <= LIMIT)), float(np.max(np.abs(r)))


def miss_exact(step, w, points=4001):
    # both neighbouring thresholds of the held code are tried once each
    h = step / 2
    r = np.linspace(-h, h, points)
    err_up = np.array([majority_error(phi_scalar(h - x), w) for x in r])
    err_down = np.array([majority_error(phi_scalar(h + x), w) for x in r])
    miss = np.where(np.abs(r - step) > LIMIT, err_up, 0.0)
    miss = miss + np.where(np.abs(r + step) > LIMIT, err_down, 0.0)
    return float(np.trapezoid(miss, r) / step)


def yield_38_of_40(p_within):
    return sum(math.comb(40, k) * p_within**k * (1 - p_within) ** (40 - k) for k in range(38, 41))


# ---------------------------------------------------------------------------
# Quoted case
# ---------------------------------------------------------------------------
p1 = phi_scalar(0.2)
print(f"P1 at 0.2 sigma_n          = {p1:.4f}")
print(f"majority error, W = 15     = {majority_error(p1, 15):.4f}")
print()

# ---------------------------------------------------------------------------
# Monte Carlo against W
# ---------------------------------------------------------------------------
print("step  W     within(MC)  max|r|  miss(MC)  miss(calc)  P(38 of 40)")
for step in (0.6, 0.5):
    print(f"{step}   silent {share_within(step, 0)[0]:.4f}")
    for w in (1, 5, 15, 31, 63, 127, 255):
        within, rmax = share_within(step, w)
        calc = miss_exact(step, w)
        print(f"{step}   {w:<5d} {within:.4f}      {rmax:.3f}   {1 - within:.4f}    {calc:.4f}      {yield_38_of_40(within):.3g}")
    print()

# ---------------------------------------------------------------------------
# Smallest odd W with a miss under 1 %
# ---------------------------------------------------------------------------
for step in (0.6, 0.5, 0.4):
    w = 1
    while miss_exact(step, w) >= 0.01:
        w += 2
    within, _ = share_within(step, w)
    print(f"step {step}: smallest W = {w}, miss(calc) = {miss_exact(step, w):.4f}, "
          f"miss(MC) = {1 - within:.4f}, search = {(MAG_BITS + 1) * w} decisions")

# ---------------------------------------------------------------------------
# Place of the step
# ---------------------------------------------------------------------------
print()
print("step 0.6, W = 15, one fixed step at code k:")
for k in (0, 1, 20, 63, 64, 100):
    print(f"  k = {k:3d}: within = {share_within(0.6, 15, n=100000, where=k)[0]:.4f}")
sys.exit(0)
