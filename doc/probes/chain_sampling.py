"""Probe for case R-2: sampling error of 200 dies on a path of five independent log-normal stages.

Each stage has unit mean and the given sigma over mean; slew coupling between stages is left out.
Run from the project's root: .venv/bin/python doc/probes/chain_sampling.py (seed 1, 20,000 sets of 200 dies).
"""
import numpy as np


def main(stages=5, dies=200, sets=20000, seed=1):
    rng = np.random.default_rng(seed)
    for ratio in (0.9, 1.0):
        sigma_log = np.sqrt(np.log(1 + ratio ** 2))
        paths = rng.lognormal(-sigma_log ** 2 / 2, sigma_log, size=(sets, dies, stages)).sum(axis=2)
        truth_mean, truth_sigma = stages, np.sqrt(stages) * ratio
        means, sigmas = paths.mean(axis=1), paths.std(axis=1, ddof=1)
        printed = np.sqrt(np.log(1 + 1 / ratio))
        print(f"stage sigma/mean {ratio}: path sigma/mean {truth_sigma / truth_mean:.3f}, "
              f"standard error of the mean {100 * truth_sigma / truth_mean / np.sqrt(dies):.2f}%, "
              f"sets with the mean off by more than 5%: {100 * np.mean(abs(means / truth_mean - 1) > 0.05):.1f}%, "
              f"with sigma off by more than 15%: {100 * np.mean(abs(sigmas / truth_sigma - 1) > 0.15):.1f}%, "
              f"5 to 95% band of sigma {np.percentile(sigmas / truth_sigma, 5):.3f} to {np.percentile(sigmas / truth_sigma, 95):.3f}; "
              f"stage log-sigma {sigma_log:.3f}, with the printed ratio {printed:.3f}")


if __name__ == "__main__":
    main()
