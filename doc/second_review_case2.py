import numpy as np
from scipy import integrate, stats

# the second review's case 2: read margin 170 mV with sigma 14 mV, one trap whose loss is exponential with mean 2 mV
mu, sigma, mean_loss = 170.0, 14.0, 2.0


def density(loss):
    return stats.expon.pdf(loss, scale=mean_loss) * stats.norm.sf((mu - loss) / sigma)


exact, _ = integrate.quad(density, 0, 400, points=[mu - sigma**2 / mean_loss], limit=500)
rng = np.random.default_rng(11)
sampled = [stats.norm.isf(np.mean(stats.norm.sf((mu - rng.exponential(mean_loss, 100_000)) / sigma))) for _ in range(20)]
print(f"M without traps {mu / sigma:.2f}")
print(f"M by integration {stats.norm.isf(exact):.2f}")
print(f"M from 20 sets of 1e5 draws (numpy seed 11): median {np.median(sampled):.2f}, {min(sampled):.2f} to {max(sampled):.2f}")
