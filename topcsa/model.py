"""The Verilog-A channel model: parameters from block runs at the corner, and its peak against the transistors' at 50 fC."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, noise, spice, tester

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "topcsa.osdi"
CHARGE = 50.0  # fC from the detector, the compared peak
BEND_CHARGES = (20.0, 40.0, 60.0, 80.0, 100.0)  # fC, the transistors' peaks that the nonlinearity is fitted to
CDETS = (0.0, 5e-12, 10e-12)  # F at the CSA block's input
CDET = 5e-12
STAND_IN_COPIES = 40e-9  # A, the copies' current that the shaper block's CSA stand-in puts into pz
ELECTRON = noise.ELECTRON
# The stage netlists include their nodesets by paths from the project's root.
SOURCEPATH = [f"setcs sourcepath = ( $sourcepath {ROOT} )"]

# BANDS OF THE FITS
# The reset is read well below its 5 kHz corner, Cf and the rise where the 1 us pulse has its weight.
RESET_BAND = (100, 300)
FEEDBACK_BAND = (5e4, 5e5)
RISE_BAND = (1e5, 1e6)
SHAPER_BAND = (1e3, 1e6)
NOISE_BAND = (10, 1e8)
NOISE_SWEEP = "dec 10 10 100meg"

# Peaking and gain codes as the model's code table has them
PEAK_BASE, PEAK_STEP = 0.64, 0.12
RA, RB, RG_STEP = 11.53e3, 17.83e3, 287.0

PARAMETERS = ("ptrim", "gtrim", "vin_rest", "cin", "cf", "rf", "gbw", "a0", "n_cap", "n_res", "r1", "c1", "tau_pz_excess",
              "gain_pair", "f_pair", "q_pair", "tau_pair_excess", "gain_out", "tau_out", "tau_out_excess", "baseline",
              "k2", "k3", "en_white", "en_flicker", "ileak", "ipar_other", "ipz_white", "ipz_flicker", "epair_white",
              "epair_flicker", "ebuffer_white", "ebuffer_flicker")

CSA_DECK = """* CSA block for the model, with pz held at half the supply
.include "{header}"
.include "{netlist}"
.param cdet=5p ileak=1n noisy=1 missing={missing} ncopies={copies}
.param shotscale=1 blocking=1

* SUPPLY AND BIAS
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vbias vbias 0 {{vdd}}
ibench vbias ib 10u
rbench vbias ib 10meg

* DETECTOR AND WIRE LOAD
cdet in vss {{cdet}}
ileak in vss {{ileak}}
iac in vss dc 0 ac 1
cwin in vss 200f  $ route from pad to CSA, estimated as in the channel
{shot}

* PZ NODE HELD, ITS CURRENT SENSED
* The held node stands for the PZ stage's virtual ground, so that the CSA's output current is read directly.
vpz pz 0 {{vdd/2}}
hpz pzsense 0 vpz 1

* TEST PINS AT REST
vvtp vtps 0 {{vdd}}
rvtp vtps vtp 50
ven ens 0 0
ren ens tp_en 1k

xcsa in in pz vo vtp tp_en ib vdd vss csa
.include "{root}/spice/nodesets/csa.spice"
.end
"""

SHAPER_DECK = """* Shaper block for the model: bias, PZ stage, biquad, buffer and output pole, with a CSA stand-in at pz
.include "{header}"
.include "{netlist}"
.include "{root}/spice/pzstage.spice"
.include "{root}/spice/biquad.spice"
.include "{root}/spice/outpole.spice"
.param ptrim={ptrim} gtrim={gtrim}

* SUPPLY AND BIAS
vvdd vdd 0 {{vdd}}
vvss vss 0 0
ibench vdd ibias 10u
rbench vdd ibias 10meg
xbias ibias ib_csa ib_ota1 ib_ota2 ib_buf vg1 vbl vdd vss bias
* The CSA's bias input, a diode of its own size
xmnb ib_csa ib_csa vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* TRIM PINS
vp0 p0s 0 {{vdd*(ptrim-2*floor(ptrim/2))}}
vp1 p1s 0 {{vdd*(floor(ptrim/2)-2*floor(ptrim/4))}}
vp2 p2s 0 {{vdd*floor(ptrim/4)}}
rp0 p0s ptrim0 1k
rp1 p1s ptrim1 1k
rp2 p2s ptrim2 1k
vg0 g0s 0 {{vdd*(gtrim-2*floor(gtrim/2))}}
vg1s g1s 0 {{vdd*(floor(gtrim/2)-2*floor(gtrim/4))}}
vg2 g2s 0 {{vdd*floor(gtrim/4)}}
rg0 g0s gtrim0 1k
rg1 g1s gtrim1 1k
rg2 g2s gtrim2 1k

* CSA STAND-IN
* Cpz's 419 units of about 50 fF return to a held node, and the copies' 40 nA enter pz as DC.
vcpz cpzref 0 {{vdd/2}}
cpz pz cpzref 21p
cwpz pz vss 300f  $ route from CSA to PZ stage, estimated as in the channel
icopies 0 pz {copies_current}
iq 0 pz dc 0 ac 1

* SHAPER AND OUTPUT
xpz pz v1 vg1 ptrim2 ptrim1 ptrim0 ib_ota1 vdd vss pzstage
xbq v1 v2 vg1 ptrim2 ptrim1 ptrim0 gtrim2 gtrim1 gtrim0 ib_ota2 vdd vss biquad
xbuf v2 vg1 vbl bufo ib_buf vdd vss bn2 bn2 bn1 bn1 buffer
xout bufo out ptrim2 ptrim1 ptrim0 vdd vss outpole
cload out vss 2p  $ sampling load

* NODESETS
.include "{root}/spice/nodesets/bias.spice"
.include "{root}/spice/nodesets/buffer.spice"
.end
"""

MODEL_DECK = """* topcsa model on the test bench
.include "{header}"
.include "{root}/benches/fixture.spice"

.param qtp=0 ttp={step_at} qdet=0 tdet={step_at}
.model channel_model topcsa_model
+ {card}
nmodel in out vdd vss channel_model

* NOISE INPUT
inoise in vss dc 0 ac 1
.end
"""


class ModelError(ValueError):
    """Block runs or parameters that can't make a model."""


# FITS

def _band(frequency, values, band):
    chosen = (frequency >= band[0]) & (frequency <= band[1])
    if chosen.sum() < 4:
        raise ModelError(f"fewer than four points between {band[0]:.3g} and {band[1]:.3g} Hz")
    return frequency[chosen], values[chosen]


def band_mean(frequency, values, band):
    """Mean of values over a band."""
    return float(np.mean(_band(frequency, values, band)[1]))


def fit_single_pole(frequency, transfer, band):
    """Gain and time constant of h = gain / (1 + j w tau), fitted to 1/h over the band."""
    constant, slope = fit_inverse_polynomial(frequency, transfer, band, 1)
    return 1 / constant, slope / constant


def fit_inverse_polynomial(frequency, transfer, band, order):
    """Real a_k of 1/h = sum a_k (j w)^k, by least squares on the relative error sum |h sum a_k (j w)^k - 1|^2."""
    frequency, transfer = _band(frequency, transfer, band)
    # Powers of s are taken over the band's top, so that the columns are of like size.
    top = 2 * math.pi * frequency.max()
    s = 2j * math.pi * frequency / top
    columns = np.column_stack([s ** power * transfer for power in range(order + 1)])
    design = np.vstack([columns.real, columns.imag])
    target = np.concatenate([np.ones_like(frequency), np.zeros_like(frequency)])
    coefficients, *_ = np.linalg.lstsq(design, target, rcond=None)
    if coefficients[0] == 0:
        raise ModelError("the fitted transfer has no gain")
    return coefficients / top ** np.arange(order + 1)


def fit_two_poles(frequency, transfer, band):
    """Gain and the slower and faster time constants of h = gain / ((1 + j w tau) (1 + j w tau_fast))."""
    constant, first, second = fit_inverse_polynomial(frequency, transfer, band, 2)
    total, product = first / constant, second / constant
    if total <= 0 or product < 0 or total ** 2 < 4 * product:
        raise ModelError(f"the transfer has no two real poles (1/h = {constant:.4g} + {first:.4g} s + {second:.4g} s^2)")
    root = math.sqrt(total ** 2 - 4 * product)
    return 1 / constant, (total + root) / 2, (total - root) / 2


def fit_pair(frequency, transfer, band):
    """Gain, frequency in Hz, Q and excess time constant of h = gain w0^2 / ((w0^2 - w^2 + j w w0 / Q)(1 + j w tau))."""
    coefficients = fit_inverse_polynomial(frequency, transfer, band, 3)
    top = 2 * math.pi * band[1]
    roots = np.roots((coefficients * top ** np.arange(4))[::-1]) * top
    if np.any(roots.real >= 0):
        raise ModelError(f"the pair's fit has a pole in the right half plane ({roots})")
    complex_roots = roots[np.abs(roots.imag) > 0]
    if len(complex_roots) == 2:
        pair = complex_roots
        excess = roots[np.abs(roots.imag) == 0]
    else:
        ordered = sorted(roots.real, key=abs)
        pair, excess = np.array(ordered[:2]), np.array(ordered[2:])
    if len(excess) != 1:
        raise ModelError(f"the pair's fit has no single real excess pole ({roots})")
    omega0 = math.sqrt(float(np.prod(np.abs(pair))))
    q = omega0 / float(-np.sum(pair.real))
    return 1 / coefficients[0], omega0 / (2 * math.pi), q, 1 / float(-excess[0].real)


def least_squares_positive(design, target):
    """Least squares with every coefficient at zero or above, by trying each set of free coefficients."""
    # Columns of unlike size are scaled to unit length, so that none is lost to the solver's cut-off.
    norms = np.linalg.norm(design, axis=0)
    norms[norms == 0] = 1
    design = design / norms
    count = design.shape[1]
    best = None
    for mask in range(1, 2 ** count):
        free = [index for index in range(count) if mask >> index & 1]
        solution, *_ = np.linalg.lstsq(design[:, free], target, rcond=None)
        if np.any(solution < 0):
            continue
        full = np.zeros(count)
        full[free] = solution
        residual = float(np.sum((design @ full - target) ** 2))
        if best is None or residual < best[0]:
            best = (residual, full)
    if best is None:
        raise ModelError("no fit with coefficients at zero or above")
    return best[1] / norms


def fit_csa_noise(frequency, spectra, weight=None):
    """Input capacitance c0 (F) besides the detector's, parallel white current (A^2/Hz), series white (V^2/Hz) and
    series 1/f (V^2) of the CSA's input-referred current noise S(f, C) = P + (2 pi f (C + c0))^2 (ew + kf / f), from
    spectra {cdet: density in A/rtHz} at three or more capacitances. Each point's relative error counts by weight (for
    example the shaper's |H|^2 df), times its own share of the spectrum's weighted sum, or equally where none is given."""
    if len(spectra) < 3:
        raise ModelError("the CSA's noise fit needs spectra at three or more detector capacitances")
    weighted = weight is not None
    weight = np.asarray(weight, float) if weighted else np.ones_like(frequency)
    if weight.shape != np.shape(frequency) or np.any(weight < 0) or not np.any(weight > 0):
        raise ModelError("the noise fit's weights do not match its frequencies")

    def solve(c0):
        rows, targets = [], []
        for cdet, density in spectra.items():
            chosen = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
            band, values = _band(frequency, density, NOISE_BAND)
            share = np.sqrt(weight[chosen] * values ** 2) if weighted else np.ones_like(band)
            share = share / np.sqrt(np.sum(share ** 2))
            omega_c = (2 * math.pi * band * (cdet + c0)) ** 2
            rows.append(np.column_stack([np.ones_like(band), omega_c, omega_c / band]) / values[:, None] ** 2 * share[:, None])
            targets.append(share)
        design, target = np.vstack(rows), np.concatenate(targets)
        coefficients = least_squares_positive(design, target)
        return float(np.sum((design @ coefficients - target) ** 2)), coefficients

    # Coarse grid, then a finer one around its best point
    grid = np.geomspace(0.1e-12, 100e-12, 61)
    best = min(grid, key=lambda c0: solve(c0)[0])
    fine = np.geomspace(best / 1.13, best * 1.13, 41)
    if best in (grid[0], grid[-1]):
        raise ModelError(f"the input capacitance fits at the edge of its range ({best:.4g} F)")
    c0 = float(min(fine, key=lambda value: solve(value)[0]))
    residual, (parallel, white, flicker) = solve(c0)
    return {"c0": c0, "parallel": float(parallel), "en_white": float(white), "en_flicker": float(flicker),
            "residual": residual}


def shaper_transfers(stage, frequency):
    """|out / source|^2 of the model's three shaper noise sources (a current at the PZ stage's summing node, a voltage
    at the biquad's input and one at the buffer's), from fitted stage values at the block's own codes."""
    s = 2j * math.pi * np.asarray(frequency, float)
    omega = 2 * math.pi * stage["f_pair"]
    output = stage["gain_out"] / ((1 + s * stage["tau_out"]) * (1 + s * stage["tau_out_excess"]))
    pair = stage["gain_pair"] * omega ** 2 / ((s ** 2 + s * omega / stage["q_pair"] + omega ** 2) * (1 + s * stage["tau_pair_excess"])) * output
    current = stage["r1"] / ((1 + s * stage["r1"] * stage["c1"]) * (1 + s * stage["tau_pz_excess"])) * pair
    return {"pz": np.abs(current) ** 2, "pair": np.abs(pair) ** 2, "buffer": np.abs(output) ** 2}


def fit_shaper_noise(frequency, density, transfers):
    """White and 1/f terms of the three shaper noise sources, fitted so that the model's output noise follows the
    block's density at out (V/rtHz), each point weighted by its own size."""
    band, values = _band(frequency, density, NOISE_BAND)
    chosen = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    columns, names = [], []
    for source, unit in (("pz", "ipz"), ("pair", "epair"), ("buffer", "ebuffer")):
        gain = transfers[source][chosen]
        columns += [gain, gain / band]
        names += [f"{unit}_white", f"{unit}_flicker"]
    design = np.column_stack(columns) / values[:, None] ** 2
    return dict(zip(names, (float(value) for value in least_squares_positive(design, np.ones_like(band)))))


def fit_bend(charges, peaks):
    """k2 (1/V) and k3 (1/V^2) of peak = y + k2 y^2 + k3 y^3 with y = a1 Q, from peaks in V against charges."""
    charges, peaks = np.asarray(charges, float), np.asarray(peaks, float)
    if charges.size < 3 or charges.size != peaks.size:
        raise ModelError("the nonlinearity needs three or more peaks, one for each charge")
    design = np.column_stack([charges, charges ** 2, charges ** 3])
    (slope, second, third), *_ = np.linalg.lstsq(design, peaks, rcond=None)
    if slope <= 0:
        raise ModelError("the peaks do not rise with the charge")
    return float(second / slope ** 2), float(third / slope ** 3)


# CODE TABLE

def code_scale(ptrim):
    """Time constants at a peaking code over those at code 3."""
    return (PEAK_BASE + PEAK_STEP * ptrim) / (PEAK_BASE + 3 * PEAK_STEP)


def gain_code(ptrim, gtrim):
    """The biquad's gain at these codes over that at codes 3 and 3. A set bit of the gain code shorts its segments."""
    scale = code_scale(ptrim)
    return (RB * scale / (RA * scale + RG_STEP * (7 - gtrim))) / (RB / (RA + 4 * RG_STEP))


# PARAMETERS

def parameters(csa, shaper, bend, ptrim, gtrim, missing):
    """The model's parameters, at codes 3 and 3 where the code table scales them, from the fitted blocks."""
    # The CSA's noise is fitted where the shaper gives it weight in the ENC.
    stage = {name: value for name, value in shaper.items() if name != "noise"}
    weight = shaper_transfers(stage, csa["frequency"])["pz"] * np.gradient(csa["frequency"])
    noise_terms = fit_csa_noise(csa["frequency"], csa["noise"], weight)
    c0, cf = noise_terms["c0"], csa["cf"]
    if not 0 < cf < c0:
        raise ModelError(f"Cf of {cf:.4g} F is not below the input's {c0:.4g} F")
    # The charge ratio falls with the input's capacitance as the CSA's finite gain a0 leaves charge on it:
    # 1 / n = 1 / n_cap + (C + c0) / (n_cap a0 cf).
    cdets = np.array(sorted(csa["charge_ratio"]))
    slope, intercept = np.polyfit(cdets, 1 / np.array([csa["charge_ratio"][cdet] for cdet in cdets]), 1)
    n_cap = 1 / (intercept - c0 * slope)
    if slope <= 0 or n_cap <= 0:
        raise ModelError(f"the charge ratio does not fall with the detector capacitance ({csa['charge_ratio']})")
    scale = code_scale(ptrim)
    ileak = 1e-9
    other = noise_terms["parallel"] / (2 * ELECTRON) - 2 * ileak
    dc_gain = shaper["gain_pair"] * shaper["gain_out"] * shaper["r1"]
    return {
        "ptrim": ptrim, "gtrim": gtrim, "vin_rest": csa["vin_rest"], "cin": c0 - cf, "cf": cf, "rf": csa["rf"],
        "gbw": (CDET + c0) / (2 * math.pi * cf * csa["rise"][CDET]), "a0": 1 / (n_cap * slope * cf),
        "n_cap": n_cap, "n_res": csa["n_res"],
        "r1": shaper["r1"] / scale, "c1": shaper["c1"], "tau_pz_excess": shaper["tau_pz_excess"],
        "gain_pair": shaper["gain_pair"] / gain_code(ptrim, gtrim), "f_pair": shaper["f_pair"] * scale, "q_pair": shaper["q_pair"],
        "tau_pair_excess": shaper["tau_pair_excess"],
        "gain_out": shaper["gain_out"], "tau_out": shaper["tau_out"] / scale, "tau_out_excess": shaper["tau_out_excess"],
        "baseline": shaper["out_rest"] + dc_gain * STAND_IN_COPIES, "k2": bend[0], "k3": bend[1],
        "en_white": noise_terms["en_white"], "en_flicker": noise_terms["en_flicker"], "ileak": ileak,
        "ipar_other": max(other, 0.0), **shaper["noise"], "missing_share": missing, "parallel_other_fit": other,
    }


def write_parameters(path, values):
    Path(path).write_text("".join(f"{name} = {values[name]:.8g}\n" for name in values))


def read_parameters(path):
    """The parameters of a file written by write_parameters, refused if one of the model's is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            if not equals:
                raise ValueError
            values[name.strip()] = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: not 'name = number': {line}") from None
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return values


def card(values):
    """The model's parameters as a .model card's continuation."""
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelError(f"no {', '.join(missing)} for the model")
    words = []
    for name in PARAMETERS:
        value = values[name]
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
        words.append(f"{name}={int(value)}" if name in ("ptrim", "gtrim") else f"{name}={value:.8g}")
    return "\n+ ".join(" ".join(words[index:index + 6]) for index in range(0, len(words), 6))


def peak_error_pct(model_peak, transistor_peak):
    """Magnitude of the model's relative peak error, in percent."""
    if not (math.isfinite(model_peak) and math.isfinite(transistor_peak)) or transistor_peak <= 0:
        raise ModelError(f"peaks of {model_peak:.4g} V (model) and {transistor_peak:.4g} V (transistors) can't be compared")
    return 100 * abs(model_peak - transistor_peak) / transistor_peak


# BLOCK RUNS

def _write(session, name, vectors):
    session.run("set wr_singlescale")
    session.run("set wr_vecnames")
    session.run(f"wrdata {name} {' '.join(vectors)}")
    return session.folder / name


def _complex(session, name, expressions):
    """Write complex expressions of the current AC plot as real and imaginary columns, and read them back."""
    vectors = []
    for index, expression in enumerate(expressions):
        session.run(f"let re{index} = real({expression})")
        session.run(f"let im{index} = imag({expression})")
        vectors += [f"re{index}", f"im{index}"]
    frequency, columns = measure.read_table(_write(session, name, vectors), vectors)
    return frequency, [columns[f"re{index}"] + 1j * columns[f"im{index}"] for index in range(len(expressions))]


def _value(text, name):
    for line in text.splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 2 and words[0] == name:
            try:
                return float(words[1])
            except ValueError:
                break
    raise spice.SpiceError(f"ngspice printed no value of {name}")


def csa_block(folder, header, netlist, missing, copies):
    """The CSA's rest input, Cf, reset resistance, PZ ratio, rise time at each detector capacitance and noise."""
    shot = "\n".join(line for line in noise.SHOT_NOISE.splitlines() if line.startswith(("rshot", "cshot", "rmfshot", "cmfshot", "rpzshot", "cpzshot")))
    Path(folder).mkdir(parents=True, exist_ok=True)
    deck = Path(folder, "csa_block.sp")
    deck.write_text(CSA_DECK.format(header=header, netlist=netlist, root=ROOT, missing=f"{missing:.6g}", copies=f"{copies:.6g}", shot=shot))
    result = {"rise": {}, "charge_ratio": {}, "noise": {}}
    with spice.Session(folder, deck, "csa_block.log", SOURCEPATH) as session:
        session.run("op")
        result["vin_rest"] = _value(session.run("print v(in)"), "v(in)")
        for cdet in CDETS:
            # alter keeps the circuit, so the deck is parsed once for the three capacitances.
            session.run(f"alter cdet = {cdet}")
            session.run("ac dec 10 100 30meg")
            frequency, (pz, feedback) = _complex(session, f"csa_ac_{cdet * 1e12:g}p.txt", ["i(vpz)", "1 / (v(vo) - v(in))"])
            n_cap, tau = fit_single_pole(frequency, pz, RISE_BAND)
            result["rise"][cdet] = tau
            result["charge_ratio"][cdet] = n_cap
            if cdet == CDET:
                conductance = band_mean(frequency, feedback.real, RESET_BAND)
                capacitance = band_mean(frequency, feedback.imag / (2 * math.pi * frequency), FEEDBACK_BAND)
                if conductance <= 0 or capacitance <= 0:
                    raise ModelError(f"the feedback admittance is {conductance:.4g} S + j w {capacitance:.4g} F")
                result.update(n_res=band_mean(frequency, pz.real, RESET_BAND), rf=1 / conductance, cf=capacitance)
            # Each noise run adds two plots, so the earlier ones go first and the spectra are always noise1.
            session.run("destroy all")
            session.run(f"noise v(pzsense) iac {NOISE_SWEEP}")
            session.run("setplot noise1")
            spectrum = _write(session, f"csa_noise_{cdet * 1e12:g}p.txt", ["inoise_spectrum"])
            frequency_noise, columns = measure.read_table(spectrum, ["inoise_spectrum"])
            result["noise"][cdet] = columns["inoise_spectrum"]
            result["frequency"] = frequency_noise
    return result


def shaper_block(folder, header, netlist, ptrim, gtrim):
    """The PZ stage's R1 and C1, the biquad's pair, the buffer's gain and output pole, the rest level and the noise
    referred to a current at pz, at these codes."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    deck = Path(folder, "shaper_block.sp")
    deck.write_text(SHAPER_DECK.format(header=header, netlist=netlist, root=ROOT, ptrim=ptrim, gtrim=gtrim,
                                       copies_current=f"{STAND_IN_COPIES:g}"))
    with spice.Session(folder, deck, "shaper_block.log", SOURCEPATH) as session:
        session.run("op")
        out_rest = _value(session.run("print v(out)"), "v(out)")
        session.run(f"ac {NOISE_SWEEP}")
        frequency, (z1, pair, output) = _complex(session, "shaper_ac.txt", ["-(v(v1) - v(vg1))", "(v(v2) - v(vg1)) / (v(v1) - v(vg1))",
                                                                             "v(out) / (v(v2) - v(vg1))"])
        session.run("destroy all")
        session.run(f"noise v(out) iq {NOISE_SWEEP}")
        session.run("setplot noise1")
        frequency_noise, columns = measure.read_table(_write(session, "shaper_noise.txt", ["onoise_spectrum"]), ["onoise_spectrum"])
    if len(frequency_noise) != len(frequency) or np.any(np.abs(frequency_noise / frequency - 1) > 1e-6):
        raise ModelError("the shaper's noise and AC sweeps do not share their frequencies")
    resistance, tau1, tau_pz_excess = fit_two_poles(frequency, z1, SHAPER_BAND)
    if resistance <= 0:
        raise ModelError(f"the PZ stage fits as {resistance:.4g} ohm")
    gain, f_pair, q_pair, tau_pair_excess = fit_pair(frequency, pair, SHAPER_BAND)
    gain_out, tau_out, tau_out_excess = fit_two_poles(frequency, output, SHAPER_BAND)
    stage = {"out_rest": out_rest, "r1": resistance, "c1": tau1 / resistance, "tau_pz_excess": tau_pz_excess,
             "gain_pair": gain, "f_pair": f_pair, "q_pair": q_pair, "tau_pair_excess": tau_pair_excess,
             "gain_out": gain_out, "tau_out": tau_out, "tau_out_excess": tau_out_excess}
    return stage | {"noise": fit_shaper_noise(frequency, columns["onoise_spectrum"], shaper_transfers(stage, frequency))}


# CHANNELS

class ModelChannel(tester.Channel):
    """The model on the test bench, driven as the tester drives the transistors."""

    def __init__(self, folder, header, values, name="model"):
        if not OSDI.is_file():
            raise ModelError(f"{OSDI.relative_to(ROOT)}: no such file; run make model")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / f"{name}.sp"
        deck.write_text(MODEL_DECK.format(header=header, root=ROOT, step_at=tester.STEP_AT, card=card(values)))
        self.session = spice.Session(self.folder, deck, f"{name}.log", [f"osdi {OSDI}"])
        self.count = 0


def peak_at(channel, ptrim, gtrim, vdd, temp, charge):
    """Peak in V over the baseline of one charge in fC from the detector."""
    channel.set(ptrim, gtrim, vdd, temp, detector=True, charge=charge)
    channel.count += 1
    table = channel.transient(f"peak_{channel.count}.txt", f"tran 10n {tester.STOP} 0 10n", ["v(out)", "v(mark)"])
    time, columns = measure.read_table(table, ["v(out)", "v(mark)"])
    start = measure.step_time(time, columns["v(mark)"], falling=False)
    shape = measure.pulse(time, columns["v(out)"], start)
    return shape["peak"], shape["peak_time"], shape["baseline"]


def compare(args):
    """Trim the transistors, fit the model from the blocks at the trimmed codes, and compare the two at 50 fC."""
    folder = Path(args.folder)
    header = spice.find_file(args.header, "SIGNOFF_HEADER")
    netlist = spice.find_file(args.netlist, "SIGNOFF_NETLIST")
    netlist_text = netlist.read_text()
    vdd, temp = float(args.vdd), float(args.temp)

    # TRANSISTORS
    channel = tester.Channel(folder, header, netlist, "transistors")
    try:
        ptrim, gtrim, _, _ = tester.trim_codes(channel)
        transistor_peak, transistor_time, transistor_base = peak_at(channel, ptrim, gtrim, vdd, temp, CHARGE)
        bend_peaks = [peak_at(channel, ptrim, gtrim, vdd, temp, charge)[0] for charge in BEND_CHARGES]
    finally:
        channel.close()

    # BLOCKS
    reset = noise.reset_device(folder / "reset_device", f'.include "{header}"', netlist_text)
    missing = 1 - reset["kit_ratio"]
    copies = noise.reset_copies(netlist_text)["ratio"]
    csa = csa_block(folder / "csa_block", header, netlist, missing, copies)
    shaper = shaper_block(folder / "shaper_block", header, netlist, ptrim, gtrim)
    values = parameters(csa, shaper, fit_bend(BEND_CHARGES, bend_peaks), ptrim, gtrim, missing)
    write_parameters(folder / "model.params", values)

    # MODEL
    model = ModelChannel(folder / "model", header, read_parameters(folder / "model.params"))
    try:
        model_peak, model_time, model_base = peak_at(model, ptrim, gtrim, vdd, temp, CHARGE)
    finally:
        model.close()
    return {
        "peak_error_pct": peak_error_pct(model_peak, transistor_peak),
        "model_peak_mv": 1e3 * model_peak, "transistor_peak_mv": 1e3 * transistor_peak,
        "model_peak_time_us": 1e6 * model_time, "transistor_peak_time_us": 1e6 * transistor_time,
        "model_baseline_mv": 1e3 * model_base, "transistor_baseline_mv": 1e3 * transistor_base,
        "ptrim_code": ptrim, "gtrim_code": gtrim,
        "n_cap": values["n_cap"], "n_res": values["n_res"], "cf_ff": 1e15 * values["cf"], "cin_pf": 1e12 * values["cin"], "gbw_mhz": 1e-6 * values["gbw"], "a0_db": 20 * math.log10(values["a0"]),
        "r1_kohm": 1e-3 * values["r1"], "c1_pf": 1e12 * values["c1"], "f_pair_khz": 1e-3 * values["f_pair"], "q_pair": values["q_pair"],
        "gain_pair": values["gain_pair"], "gain_out": values["gain_out"], "tau_out_ns": 1e9 * values["tau_out"],
        "en_white_nv": 1e9 * math.sqrt(values["en_white"]), "ipar_other_pa": 1e12 * values["parallel_other_fit"],
    }


def main(argv=None):
    parser = tester.run_arguments(argparse.ArgumentParser(prog="python3 -m topcsa.model", description="Fit the Verilog-A model from block runs and compare its peak at 50 fC with the transistors'."))
    args = parser.parse_args(argv)
    try:
        if args.folder is None or args.vdd is None or args.temp is None:
            raise tester.TestError("give --folder, --vdd and --temp, or run under signoff")
        figures = compare(args)
    except (ModelError, tester.TestError, spice.SpiceError, measure.MeasureError, noise.NetlistError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    return measure.print_figures("model", figures)


if __name__ == "__main__":
    sys.exit(main())
