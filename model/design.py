"""Capacitor ratios of the biquad, rounded to whole cap_mim_m3_1 units."""

import argparse
import cmath
import math
import sys

CORNER_RATIO = 0.1
UNIT_FF = 102.2
TOTAL_UNITS = 80
F3DB_TOLERANCE = 0.003


def denominator(d1, d2, w):
    z = cmath.exp(-1j * w)
    return 1 + d1 * z + d2 * z * z


def flat_d1(d2):
    return -4 * d2 / (1 + d2)


def bisect(function, low, high, steps=200):
    f_low = function(low)
    if f_low * function(high) > 0:
        raise ValueError("no sign change in the interval")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if (function(middle) > 0) == (f_low > 0):
            low, f_low = middle, function(middle)
        else:
            high = middle
    return 0.5 * (low + high)


def solve_denominator(ratio=CORNER_RATIO):
    """d1, d2 of a maximally flat D(z) whose magnitude falls 3 dB at ratio * fs."""
    w = 2 * math.pi * ratio

    def excess(d2):
        d1 = flat_d1(d2)
        return abs(denominator(d1, d2, w)) ** 2 - 2 * abs(denominator(d1, d2, 0)) ** 2

    d2 = bisect(excess, 0.05, 0.95)
    return flat_d1(d2), d2


def gain(a, b, c, e, w):
    """H(z) = a c z^-1/2 / ((1 + e) + (b c - 2 - e) z^-1 + z^-2)."""
    z = cmath.exp(-1j * w)
    return a * c * cmath.sqrt(z) / ((1 + e) + (b * c - 2 - e) * z + z * z)


def f3db_ratio(a, b, c, e):
    """-3 dB frequency over fs, from the DC gain."""
    reference = abs(gain(a, b, c, e, 0))
    return bisect(lambda w: abs(gain(a, b, c, e, w)) - reference / math.sqrt(2), 1e-4, math.pi * 0.999) / (2 * math.pi)


def v1_peak(c, e, d1, d2, points=4000):
    """Peak of |v1 / vout_dc| over frequency, with vout's gain normalised to 1 at DC."""
    peak = 0.0
    for k in range(points + 1):
        w = math.pi * k / points
        z = cmath.exp(-1j * w)
        vout = abs(denominator(d1, d2, 0)) / abs(denominator(d1, d2, w))
        peak = max(peak, abs((1 + e) - z) * vout / c)
    return peak


def exact_ratios(ratio=CORNER_RATIO):
    d1, d2 = solve_denominator(ratio)
    e = 1 / d2 - 1
    bc = d1 * (1 + e) + 2 + e
    c = v1_peak(1.0, e, d1, d2)
    a = b = bc / c
    return {"a": a, "b": b, "c": c, "e": e, "d1": d1, "d2": d2}


def rounded(ratios, ca_units, cb_units):
    units = {"CA": ca_units, "CB": cb_units}
    units["C1"] = units["C3"] = max(1, round(ratios["a"] * ca_units))
    units["C2"] = max(1, round(ratios["c"] * cb_units))
    units["C4"] = max(1, round(ratios["e"] * cb_units))
    return units


def ratios_of(units):
    return {"a": units["C1"] / units["CA"], "b": units["C3"] / units["CA"],
            "c": units["C2"] / units["CB"], "e": units["C4"] / units["CB"]}


def choose(ratios, total=TOTAL_UNITS, ratio=CORNER_RATIO):
    """The unit counts closest to the total whose -3 dB frequency lies within tolerance; ties go to the smaller error."""
    best = None
    for ca_units in range(4, total):
        for cb_units in range(4, total):
            units = rounded(ratios, ca_units, cb_units)
            if sum(units.values()) > total * 1.1:
                continue
            error = f3db_ratio(**ratios_of(units)) / ratio - 1
            if abs(error) > F3DB_TOLERANCE:
                continue
            key = (abs(sum(units.values()) - total), abs(error))
            if best is None or key < best[0]:
                best = (key, units, error)
    if best is None:
        raise ValueError("no rounding meets the tolerance")
    return best[1], best[2]


def noise_bandwidth(response, points=20000):
    """(1/pi) times the integral of |response|^2 over 0 to pi: the output variance of unit white sampled noise."""
    return sum(abs(response(math.pi * (k + 0.5) / points)) ** 2 for k in range(points)) / points


def noise_gains(units):
    """Gains from each capacitor's kT/C, two samples a cycle, to vout's rms noise."""
    r = ratios_of(units)
    a, b, c, e = r["a"], r["b"], r["c"], r["e"]

    def damped(w):
        z = cmath.exp(-1j * w)
        return (1 - z) / ((1 + e) + (b * c - 2 - e) * z + z * z)

    through_int1 = math.sqrt(2 * noise_bandwidth(lambda w: gain(a, b, c, e, w)))
    through_int2 = math.sqrt(2 * noise_bandwidth(damped))
    return {
        "C1": through_int1,
        "C3": through_int1 * units["C3"] / units["C1"],
        "C2": through_int2 * units["C2"] / units["CB"],
        "C4": through_int2 * units["C4"] / units["CB"],
    }


def ota_noise_gains(units):
    """Gains from each OTA's held-phase output noise, as .noise gives it, to vout's rms noise.

    The recurrences below come from charge conservation at each virtual ground at the end of each
    phase, with the OTA's input noise n standing on its virtual ground:
        v1(k)  = v1(k-1) + b vout(k-1) - a vin + (1 + a + b) n1(k) - n1(k-1)      int1 in p2
        v1 seen by C2 at the end of p1 = v1(k) + h1(k) - n1(k)                     int1 holding
        (1 + e) vout(k) = vout(k-1) - c v1 + (1 + c + e) n2(k) - n2(k-1)          int2 in p1
    so vout D(z) = -c (a + b) n1 - c (1 - z^-1) h1 + (1 - z^-1)(1 + c + e - z^-1) n2. Each sample is
    taken as uncorrelated, and each gain is divided by the direct gain that the .noise run sees.
    """
    r = ratios_of(units)
    a, b, c, e = r["a"], r["b"], r["c"], r["e"]

    def rms(numerator):
        def response(w):
            z = cmath.exp(-1j * w)
            return numerator(z) / ((1 + e) + (b * c - 2 - e) * z + z * z)
        return math.sqrt(noise_bandwidth(response))

    return {
        "ota2_p1": rms(lambda z: (1 - z) * (1 + c + e - z)) / ((1 + c + e) / (1 + e)),
        "ota1_p2": rms(lambda z: c * (a + b)) / (1 + a + b),
        "ota1_p1": rms(lambda z: c * (1 - z)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--total", type=int, default=TOTAL_UNITS, help="target number of units")
    parser.add_argument("--fclk", type=float, default=10e6)
    args = parser.parse_args(argv)

    ratios = exact_ratios()
    units, error = choose(ratios, args.total)
    for name in ("a", "b", "c", "e", "d1", "d2"):
        print(f"{name:3s} = {ratios[name]:.5f}")
    print()
    print("cap  units  pF")
    for name in ("CA", "CB", "C1", "C2", "C3", "C4"):
        print(f"{name:3s}  {units[name]:5d}  {units[name] * UNIT_FF / 1000:.3f}")
    print(f"total {sum(units.values())} units, {sum(units.values()) * UNIT_FF / 1000:.2f} pF")
    f3db = f3db_ratio(**ratios_of(units)) * args.fclk
    print(f"f3db = {f3db / 1e6:.4f} MHz ({error * 100:+.3f} %)")
    print()
    print("noise gains to vout")
    for name, value in noise_gains(units).items():
        print(f"{name:3s}  {value:.4f}")
    print()
    print("gains of each ota's .noise run to vout")
    for name, value in ota_noise_gains(units).items():
        print(f"{name}  {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
