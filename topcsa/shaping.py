import argparse
import math
import sys

import numpy as np

# Poles closer than this, relative to their size, are merged into one
# repeated pole, because their separate residues would be ill-conditioned.
MERGE_TOLERANCE = 1e-6


class ShapeError(ValueError):
    """A pole or zero set that has no finite, real weighting function."""


def parse_roots(text, what="poles"):
    roots = []
    for word in text.replace(";", ",").split(","):
        word = word.strip().replace(" ", "")
        if not word:
            continue
        try:
            roots.append(complex(word))
        except ValueError:
            raise ShapeError(f"{what}: '{word}' is not a number") from None
    return roots


def _check_conjugates(roots, what):
    unmatched = [complex(r) for r in roots if abs(complex(r).imag) > 0]
    scale = max((abs(r) for r in roots), default=1.0)
    while unmatched:
        root = unmatched.pop()
        distances = [abs(other - root.conjugate()) for other in unmatched]
        if not distances or min(distances) > MERGE_TOLERANCE * scale:
            raise ShapeError(f"{what}: complex value {root} has no conjugate partner")
        unmatched.pop(int(np.argmin(distances)))


def _validate(poles, zeros):
    poles = [complex(p) for p in poles]
    zeros = [complex(z) for z in zeros]
    if not poles:
        raise ShapeError("poles: at least two poles are needed")
    for pole in poles:
        if not (math.isfinite(pole.real) and math.isfinite(pole.imag)):
            raise ShapeError(f"poles: {pole} is not finite")
        if pole.real >= 0:
            raise ShapeError(f"poles: {pole} is not in the left half plane")
    for zero in zeros:
        if not (math.isfinite(zero.real) and math.isfinite(zero.imag)):
            raise ShapeError(f"zeros: {zero} is not finite")
    if len(zeros) > len(poles):
        raise ShapeError(f"{len(zeros)} zeros against {len(poles)} poles: W(s) is not proper")
    if len(zeros) > len(poles) - 2:
        # A step at t = 0 gives an infinite white-series factor.
        raise ShapeError("W(s) must have at least two more poles than zeros")
    _check_conjugates(poles, "poles")
    _check_conjugates(zeros, "zeros")
    return poles, zeros


def _group_poles(poles):
    scale = max(abs(p) for p in poles)
    groups = []
    for pole in sorted(poles, key=lambda p: (p.real, p.imag)):
        for group in groups:
            if abs(group[0] - pole) <= MERGE_TOLERANCE * scale:
                group.append(pole)
                break
        else:
            groups.append([pole])
    return [(complex(np.mean(group)), len(group)) for group in groups]


def _shifted_coefficients(roots, centre, order):
    """Taylor coefficients in h of prod(centre + h - r), lowest first."""
    coefficients = np.zeros(order, dtype=complex)
    coefficients[0] = 1.0
    for root in roots:
        shifted = np.zeros(order, dtype=complex)
        shifted[0] = (centre - root) * coefficients[0]
        shifted[1:] = (centre - root) * coefficients[1:] + coefficients[:-1]
        coefficients = shifted
    return coefficients


def _series_divide(numerator, denominator):
    quotient = np.zeros(len(numerator), dtype=complex)
    for k in range(len(numerator)):
        quotient[k] = (numerator[k] - np.dot(quotient[:k], denominator[k:0:-1])) / denominator[0]
    return quotient


def impulse_terms(poles, zeros=()):
    """Terms (c, n, p) of w(t) = sum c t^n / n! exp(p t)."""
    poles, zeros = _validate(poles, zeros)
    groups = _group_poles(poles)
    terms = []
    for index, (pole, multiplicity) in enumerate(groups):
        others = []
        for other, count in groups[:index] + groups[index + 1:]:
            others += [other] * count
        numerator = _shifted_coefficients(zeros, pole, multiplicity)
        denominator = _shifted_coefficients(others, pole, multiplicity)
        series = _series_divide(numerator, denominator)
        for power in range(multiplicity):
            terms.append((series[multiplicity - 1 - power], power, pole))
    return terms


def _derivative_terms(terms):
    derived = []
    for coefficient, power, pole in terms:
        derived.append((coefficient * pole, power, pole))
        if power > 0:
            derived.append((coefficient, power - 1, pole))
    return derived


def _evaluate(terms, time):
    time = np.asarray(time, dtype=float)
    total = np.zeros(time.shape, dtype=complex)
    for coefficient, power, pole in terms:
        total += coefficient * time**power / math.factorial(power) * np.exp(pole * time)
    return total.real


def _square_integral(terms):
    """Exact integral over t >= 0 of the square of sum c t^n / n! exp(p t)."""
    total = 0.0 + 0.0j
    for c1, n1, p1 in terms:
        for c2, n2, p2 in terms:
            order = n1 + n2
            total += c1 * c2 * math.comb(order, n1) / (-(p1 + p2)) ** (order + 1)
    return total.real


def _peak(terms):
    slowest = min(-pole.real for _, _, pole in terms)
    fastest = max(abs(pole) for _, _, pole in terms)
    end = 40.0 / slowest
    count = int(min(200000, max(20001, 40 * end * fastest)))
    time = np.linspace(0.0, end, count)
    values = _evaluate(terms, time)
    index = int(np.argmax(np.abs(values)))
    if index == 0 or index == count - 1:
        raise ShapeError("the weighting function has no interior peak")

    # refine on the sign change of w' around the grid maximum
    slope = _derivative_terms(terms)
    low, high = time[index - 1], time[index + 1]
    sign_low = np.sign(_evaluate(slope, low))
    for _ in range(100):
        middle = 0.5 * (low + high)
        if np.sign(_evaluate(slope, middle)) == sign_low:
            low = middle
        else:
            high = middle
    peak_time = 0.5 * (low + high)
    return peak_time, float(_evaluate(terms, peak_time))


def _flicker_integral(poles, zeros, scale):
    """(1 / 2 pi) integral_0^inf omega |W(j omega)|^2 d omega, on a log grid."""
    reference = max(abs(p) for p in poles)
    omega = reference * np.logspace(-9, 9, 36001)
    s = 1j * omega
    response = np.ones_like(s)
    for zero in zeros:
        response *= s - zero
    for pole in poles:
        response /= s - pole
    integrand = omega**2 * np.abs(response / scale) ** 2
    step = math.log(omega[1] / omega[0])
    return float(np.sum(0.5 * (integrand[1:] + integrand[:-1])) * step) / (2 * math.pi)


def factors(poles, zeros=()):
    """Peaking time (s) and shape factors of W(s) = prod(s - z) / prod(s - p).

    With the pulse normalised to a peak of 1, the factors enter
    ENC^2 = a_w e_n^2 C^2 / tau_p + 2 pi a_f A_f C^2 + a_p i_n^2 tau_p
    with one-sided densities. The time integrals are exact sums over the
    partial fractions, and only a_f is taken on a frequency grid.
    """
    terms = impulse_terms(poles, zeros)
    peak_time, peak_value = _peak(terms)
    normalised = [(c / peak_value, n, p) for c, n, p in terms]
    white = 0.5 * peak_time * _square_integral(_derivative_terms(normalised))
    parallel = _square_integral(normalised) / (2 * peak_time)
    flicker = _flicker_integral(poles, zeros, peak_value)
    return {"peaking_time": float(peak_time), "a_w": float(white), "a_p": float(parallel), "a_f": flicker}


def impulse_response(poles, zeros, time):
    """w(t) normalised to a peak of 1."""
    terms = impulse_terms(poles, zeros)
    _, peak_value = _peak(terms)
    return _evaluate(terms, time) / peak_value


def joined_values(argv, options=("--poles", "--zeros")):
    """Arguments with each root list joined to its option, because argparse reads "-1e6,-1e6" as an option."""
    joined, words = [], list(argv)
    while words:
        word = words.pop(0)
        if word in options and words:
            word = f"{word}={words.pop(0)}"
        joined.append(word)
    return joined


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m topcsa.shaping",
        description="Shape factors of W(s) = prod(s - z) / prod(s - p), roots in rad/s",
    )
    parser.add_argument("--poles", required=True, help='comma-separated, e.g. "-1e6, -0.8e6+0.5e6j, -0.8e6-0.5e6j"')
    parser.add_argument("--zeros", default="", help="comma-separated zeros")
    arguments = parser.parse_args(joined_values(sys.argv[1:] if argv is None else argv))
    try:
        result = factors(parse_roots(arguments.poles, "poles"), parse_roots(arguments.zeros, "zeros"))
    except ShapeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"peaking_time = {result['peaking_time']:.6g} s")
    for name in ("a_w", "a_f", "a_p"):
        print(f"{name} = {result[name]:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
