#!/usr/bin/env python3
import os
import sys

ohms = 50.0
kelvin = 290.0


def fail(message):
    print(f"skrf_stability: {message}", file=sys.stderr)
    sys.exit(1)


# skrf is imported before the file is looked at, so that a missing scikit-rf is never mistaken for a bad file
try:
    import numpy as np
    import skrf
    import skrf.network
except ImportError as error:
    fail(f"scikit-rf cannot be imported: {error}")


def read(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    try:
        network = skrf.Network(path)
    except Exception as error:
        fail(f"scikit-rf cannot read {path}: {type(error).__name__}: {error}")
    if network.nports != 2:
        fail(f"{path} holds {network.nports} ports, not 2")
    if not network.noisy:
        fail(f"{path} has no noise block")
    if not np.allclose(network.z0, ohms):
        fail(f"{path} is not referred to {ohms:g} ohm")

    # skrf interpolates the noise block onto the S frequencies, and fills the gaps with nan
    noise = network.noise_freq.f
    if noise.shape != network.f.shape or not np.allclose(noise, network.f, rtol=1e-9, atol=0.0):
        fail(f"the noise block of {path} does not hold exactly the frequencies of its S block")
    return network


def main(arguments):
    if len(arguments) != 1:
        print("usage: skrf_stability.py FILE.s2p", file=sys.stderr)
        sys.exit(2)
    path = arguments[0]
    network = read(path)

    # skrf gets NFmin and Rn back from the file whatever its T0 is, but its noise figures are defined at T0
    if skrf.network.T0 != kelvin:
        fail(f"scikit-rf refers its noise figures to {skrf.network.T0:g} K, not {kelvin:g} K as the file does")

    # scikit-rf's own routines
    k = network.stability
    factor = network.nf(ohms)

    # from Network.s, because scikit-rf has no routine for these
    s = network.s
    s11, s21, s12, s22 = s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    mu = (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + loop)
    mu_prime = (1.0 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + loop)

    for frequency, value in zip(network.f, s22):
        if abs(value) >= 1.0:
            fail(f"|S22| is {abs(value):g} at {frequency:g} Hz, so the available gain from {ohms:g} ohm is not defined")
    available = np.abs(s21) ** 2 / (1.0 - np.abs(s22) ** 2)
    with np.errstate(divide="ignore"):
        gain_db = 10.0 * np.log10(available)

    columns = {"k": k, "delta": np.abs(delta), "mu": mu, "mu_prime": mu_prime, "ga_db": gain_db, "nf": factor}
    for name, values in columns.items():
        bad = ~np.isfinite(values)
        if bad.any():
            fail(f"{name} is not finite at {network.f[bad][0]:g} Hz")
    if (factor < 1.0).any():
        fail(f"the noise factor is below 1 at {network.f[factor < 1.0][0]:g} Hz")

    print(f"# scikit-rf {skrf.__version__} on {os.path.basename(path)}, noise referred to {skrf.network.T0:g} K")
    print("# from scikit-rf: k (Network.stability), nf_db (Network.nf at 50 ohm from nfmin, y_opt and rn)")
    print("# from Network.s: delta, mu, mu_prime, ga_db (available gain from 50 ohm)")
    print("# from nf and ga: nm_db, 10 log10(1 + M) with M = (F - 1) / (1 - 1/Ga), '-' where Ga <= 1")
    print(f"{'frequency_hz':<20} {'k':<20} {'delta':<20} {'mu':<20} {'mu_prime':<20} {'ga_db':<20} {'nf_db':<20} nm_db")
    for index, frequency in enumerate(network.f):
        gain = available[index]
        measure = "-"
        if gain > 1.0:
            measure = f"{10.0 * np.log10(1.0 + (factor[index] - 1.0) / (1.0 - 1.0 / gain)):.12e}"
        values = [frequency, k[index], abs(delta[index]), mu[index], mu_prime[index],
                  gain_db[index], 10.0 * np.log10(factor[index])]
        print(" ".join(f"{value:<20.12e}" for value in values), measure)


if __name__ == "__main__":
    main(sys.argv[1:])
