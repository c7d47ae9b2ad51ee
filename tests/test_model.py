import math
import subprocess

import numpy as np
import pytest

from topcsa import measure, model

FREQUENCY = np.geomspace(100, 30e6, 75)
S = 2j * math.pi * FREQUENCY
ELECTRON = 1.602176634e-19

# A parameter set near the channel's at tt, codes 3 and 3
VALUES = {
    "ptrim": 3, "gtrim": 3, "vin_rest": 0.96, "cin": 3.1e-12, "cf": 0.54e-12, "rf": 57e6, "gbw": 72e6, "a0": 2700,
    "n_cap": 39.1, "n_res": 40.2, "r1": 102.7e3, "c1": 6.5e-12, "tau_pz_excess": 29e-9, "gain_pair": -1.25,
    "f_pair": 830e3, "q_pair": 0.63, "tau_pair_excess": 27e-9, "gain_out": 2.49, "tau_out": 264e-9,
    "tau_out_excess": 72e-9, "baseline": 0.3, "k2": 0.0, "k3": 0.0, "en_white": 0.0, "en_flicker": 0.0,
    "ileak": 0.0, "ipar_other": 0.0, "ipz_white": 0.0, "ipz_flicker": 0.0, "epair_white": 0.0, "epair_flicker": 0.0,
    "ebuffer_white": 0.0, "ebuffer_flicker": 0.0,
}


# FITS

def test_single_pole_fit_recovers_gain_and_time_constant():
    gain, tau = model.fit_single_pole(FREQUENCY, 38.8 / (1 + S * 35e-9), (1e5, 1e6))
    assert gain == pytest.approx(38.8, rel=1e-6)
    assert tau == pytest.approx(35e-9, rel=1e-6)
    gain, _ = model.fit_single_pole(FREQUENCY, -38.8 / (1 + S * 35e-9), (1e5, 1e6))
    assert gain == pytest.approx(-38.8, rel=1e-6)


def test_two_pole_fit_gives_the_slower_pole_first():
    transfer = 2.5 / ((1 + S * 70e-9) * (1 + S * 270e-9))
    gain, slow, fast = model.fit_two_poles(FREQUENCY, transfer, (1e3, 1e6))
    assert gain == pytest.approx(2.5, rel=1e-6)
    assert slow == pytest.approx(270e-9, rel=1e-5)
    assert fast == pytest.approx(70e-9, rel=1e-5)


def test_two_pole_fit_refuses_a_complex_pair():
    omega = 2 * math.pi * 1e6
    with pytest.raises(model.ModelError, match="no two real poles"):
        model.fit_two_poles(FREQUENCY, omega ** 2 / (S ** 2 + S * omega / 2.0 + omega ** 2), (1e3, 1e6))


def test_pair_fit_recovers_frequency_q_and_excess_pole():
    omega = 2 * math.pi * 830e3
    transfer = -1.37 * omega ** 2 / ((S ** 2 + S * omega / 0.63 + omega ** 2) * (1 + S * 27e-9))
    gain, frequency, q, excess = model.fit_pair(FREQUENCY, transfer, (1e3, 1e6))
    assert gain == pytest.approx(-1.37, rel=1e-5)
    assert frequency == pytest.approx(830e3, rel=1e-5)
    assert q == pytest.approx(0.63, rel=1e-5)
    assert excess == pytest.approx(27e-9, rel=1e-4)


def test_fit_band_must_hold_points():
    with pytest.raises(model.ModelError, match="fewer than four points"):
        model.fit_single_pole(FREQUENCY, 1 / (1 + S * 1e-7), (1.0, 50.0))


def csa_spectra(parallel, white, flicker, c0):
    return {cdet: np.sqrt(parallel + (2 * math.pi * FREQUENCY * (cdet + c0)) ** 2 * (white + flicker / FREQUENCY))
            for cdet in model.CDETS}


def test_csa_noise_fit_recovers_its_terms_and_the_input_capacitance():
    fitted = model.fit_csa_noise(FREQUENCY, csa_spectra(2 * ELECTRON * 2.2e-9, (1.7e-9) ** 2, 1e-15, 3.6e-12))
    assert fitted["c0"] == pytest.approx(3.6e-12, rel=0.01)
    assert fitted["parallel"] == pytest.approx(2 * ELECTRON * 2.2e-9, rel=0.02)
    assert fitted["en_white"] == pytest.approx((1.7e-9) ** 2, rel=0.02)
    assert fitted["en_flicker"] == pytest.approx(1e-15, rel=0.05)


def test_csa_noise_fit_refuses_an_input_capacitance_at_the_edge():
    with pytest.raises(model.ModelError, match="edge of its range"):
        model.fit_csa_noise(FREQUENCY, csa_spectra(1e-27, 1e-18, 0, 500e-12))


def test_csa_noise_fit_needs_three_capacitances():
    spectra = csa_spectra(1e-27, 1e-18, 0, 3e-12)
    spectra.pop(0.0)
    with pytest.raises(model.ModelError, match="three or more"):
        model.fit_csa_noise(FREQUENCY, spectra)


STAGE = {"r1": 102.7e3, "c1": 6.5e-12, "tau_pz_excess": 29e-9, "gain_pair": -1.25, "f_pair": 830e3, "q_pair": 0.63,
         "tau_pair_excess": 27e-9, "gain_out": 2.49, "tau_out": 264e-9, "tau_out_excess": 72e-9}


def test_shaper_transfers_follow_the_stages():
    transfers = model.shaper_transfers(STAGE, np.array([10.0]))
    assert transfers["buffer"][0] == pytest.approx(2.49 ** 2, rel=1e-6)
    assert transfers["pair"][0] == pytest.approx((1.25 * 2.49) ** 2, rel=1e-6)
    assert transfers["pz"][0] == pytest.approx((102.7e3 * 1.25 * 2.49) ** 2, rel=1e-4)


def test_shaper_noise_fit_recovers_its_sources():
    transfers = model.shaper_transfers(STAGE, FREQUENCY)
    terms = {"ipz_white": 1.3e-25, "ipz_flicker": 1e-21, "epair_white": 1.5e-15, "epair_flicker": 0.0,
             "ebuffer_white": 2e-15, "ebuffer_flicker": 3e-12}
    power = sum(terms[f"{unit}_white"] * transfers[source] + terms[f"{unit}_flicker"] * transfers[source] / FREQUENCY
                for source, unit in (("pz", "ipz"), ("pair", "epair"), ("buffer", "ebuffer")))
    fitted = model.fit_shaper_noise(FREQUENCY, np.sqrt(power), transfers)
    for name, value in terms.items():
        assert fitted[name] == pytest.approx(value, rel=1e-3, abs=1e-30)


def test_weighted_csa_noise_fit_and_its_weights():
    spectra = csa_spectra(2 * ELECTRON * 2.2e-9, (1.7e-9) ** 2, 1e-15, 3.6e-12)
    weight = model.shaper_transfers(STAGE, FREQUENCY)["pz"] * np.gradient(FREQUENCY)
    fitted = model.fit_csa_noise(FREQUENCY, spectra, weight)
    assert fitted["c0"] == pytest.approx(3.6e-12, rel=0.01)
    assert fitted["en_white"] == pytest.approx((1.7e-9) ** 2, rel=0.02)
    with pytest.raises(model.ModelError, match="weights"):
        model.fit_csa_noise(FREQUENCY, spectra, weight[:-1])
    with pytest.raises(model.ModelError, match="weights"):
        model.fit_csa_noise(FREQUENCY, spectra, -weight)


def test_bend_fit_recovers_its_coefficients():
    charges = np.array(model.BEND_CHARGES)
    linear = 9.8e-3 * charges
    k2, k3 = model.fit_bend(charges, linear - 0.01 * linear ** 2 + 0.003 * linear ** 3)
    assert k2 == pytest.approx(-0.01, rel=1e-6)
    assert k3 == pytest.approx(0.003, rel=1e-5)


def test_bend_fit_refuses_falling_or_too_few_peaks():
    with pytest.raises(model.ModelError, match="do not rise"):
        model.fit_bend([20, 40, 60], [-0.2, -0.4, -0.6])
    with pytest.raises(model.ModelError, match="three or more"):
        model.fit_bend([20, 40], [0.2, 0.4])


# CODE TABLE

def test_code_table():
    assert model.code_scale(3) == pytest.approx(1.0)
    assert model.code_scale(0) == pytest.approx(0.64)
    assert model.code_scale(7) == pytest.approx(1.48)
    assert model.gain_code(3, 3) == pytest.approx(1.0)
    assert model.gain_code(3, 7) > 1 > model.gain_code(3, 0)
    # One more set bit shorts one 287 ohm segment of Ra's 11.53 k at code 3
    assert model.gain_code(3, 4) == pytest.approx((11530 + 4 * 287) / (11530 + 3 * 287), rel=1e-9)
    assert model.gain_code(0, 3) < 1


# PEAK ERROR

def test_peak_error_is_a_magnitude_in_both_directions():
    assert model.peak_error_pct(0.97 * 0.5, 0.5) == pytest.approx(3.0)
    assert model.peak_error_pct(1.03 * 0.5, 0.5) == pytest.approx(3.0)
    assert model.peak_error_pct(0.5, 0.5) == 0.0


def test_peak_error_refuses_a_missing_or_falling_peak():
    with pytest.raises(model.ModelError):
        model.peak_error_pct(0.5, 0.0)
    with pytest.raises(model.ModelError):
        model.peak_error_pct(float("nan"), 0.5)
    with pytest.raises(model.ModelError):
        model.peak_error_pct(0.5, -0.5)


# PARAMETER FILES

def test_parameters_round_trip(tmp_path):
    model.write_parameters(tmp_path / "model.params", VALUES)
    assert model.read_parameters(tmp_path / "model.params") == pytest.approx(VALUES)


def test_missing_parameter_fails(tmp_path):
    values = dict(VALUES)
    values.pop("n_cap")
    model.write_parameters(tmp_path / "model.params", values)
    with pytest.raises(model.ModelError, match="no n_cap"):
        model.read_parameters(tmp_path / "model.params")
    with pytest.raises(model.ModelError, match="no n_cap"):
        model.card(values)
    with pytest.raises(model.ModelError, match="no n_cap"):
        model.ModelChannel(tmp_path / "run", tmp_path / "header.spice", values)


def test_garbled_or_absent_parameter_file_fails(tmp_path):
    (tmp_path / "model.params").write_text("cin = 3p\n")
    with pytest.raises(model.ModelError, match="not 'name = number'"):
        model.read_parameters(tmp_path / "model.params")
    with pytest.raises(model.ModelError, match="no such parameter file"):
        model.read_parameters(tmp_path / "absent.params")
    with pytest.raises(model.ModelError, match="is nan"):
        model.card(VALUES | {"cin": float("nan")})


# THE COMPILED MODEL

def expected_transfer(values, cext, s=S):
    """out / i for a current i leaving in, from the model's own equations."""
    scale = model.code_scale(values["ptrim"])
    amplifier = values["a0"] / (1 + s * values["a0"] / (2 * math.pi * values["gbw"]))
    feedback = s * values["cf"] + 1 / values["rf"]
    total = values["cin"] + cext
    vo = 1 / (feedback * (1 + 1 / amplifier) + total * s / amplifier)
    current = vo * (values["n_cap"] * s * values["cf"] + values["n_res"] / values["rf"])
    v1 = -current / (1 / (values["r1"] * scale) + s * values["c1"]) / (1 + s * values["tau_pz_excess"])
    omega = 2 * math.pi * values["f_pair"] / scale
    gain = values["gain_pair"] * model.gain_code(values["ptrim"], values["gtrim"])
    v2 = gain * omega ** 2 / (s ** 2 + s * omega / values["q_pair"] + omega ** 2) * v1 / (1 + s * values["tau_pair_excess"])
    return values["gain_out"] * v2 / (1 + s * values["tau_out"] * scale) / (1 + s * values["tau_out_excess"])


def run_model(tmp_path, values, analysis, vectors):
    deck = tmp_path / "model_check.sp"
    deck.write_text(f"""* model check
.model channel_model topcsa_model
+ {model.card(values)}
vvdd vdd 0 1.8
cdet in 0 5p
iac in 0 dc 0 ac 1
nmodel in out vdd 0 channel_model
.control
pre_osdi {model.OSDI}
{analysis}
set wr_singlescale
set wr_vecnames
wrdata {tmp_path / 'table.txt'} {' '.join(vectors)}
.endc
.end
""")
    assert model.OSDI.is_file(), "build the model first (make model)"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return measure.read_table(tmp_path / "table.txt", vectors)


@pytest.mark.parametrize("ptrim, gtrim", [(3, 3), (0, 7), (6, 1)])
def test_compiled_model_follows_its_equations(tmp_path, ptrim, gtrim):
    values = VALUES | {"ptrim": ptrim, "gtrim": gtrim}
    frequency, columns = run_model(tmp_path, values, "ac dec 10 1k 10meg\nlet hr = real(v(out))\nlet hi = imag(v(out))", ["hr", "hi"])
    simulated = columns["hr"] + 1j * columns["hi"]
    expected = expected_transfer(values, 5e-12, 2j * math.pi * frequency)
    chosen = (frequency >= 1e4) & (frequency <= 3e6)
    assert np.max(np.abs(simulated[chosen] / expected[chosen] - 1)) < 1e-3
    # Near 10 mV/fC of output for charge leaving in
    if (ptrim, gtrim) == (3, 3):
        assert 6e6 < abs(expected_transfer(values, 5e-12, 2j * math.pi * 2e5)) < 2e7


def test_compiled_model_noise_follows_its_sources(tmp_path):
    white = (1.7e-9) ** 2
    values = VALUES | {"en_white": white}
    frequency, columns = run_model(tmp_path, values, "noise v(out) iac dec 10 1k 10meg\nsetplot noise1", ["inoise_spectrum"])
    expected = math.sqrt(white) * np.abs(1 / VALUES["rf"] + 2j * math.pi * frequency * (VALUES["cf"] + VALUES["cin"] + 5e-12))
    chosen = (frequency >= 1e4) & (frequency <= 1e6)
    assert np.max(np.abs(columns["inoise_spectrum"][chosen] / expected[chosen] - 1)) < 0.01

    values = VALUES | {"ebuffer_white": 2e-15}
    frequency, columns = run_model(tmp_path, values, "noise v(out) iac dec 10 1k 10meg\nsetplot noise1", ["onoise_spectrum"])
    s = 2j * math.pi * frequency
    expected = math.sqrt(2e-15) * np.abs(VALUES["gain_out"] / ((1 + s * VALUES["tau_out"]) * (1 + s * VALUES["tau_out_excess"])))
    assert np.max(np.abs(columns["onoise_spectrum"] / expected - 1)) < 0.01

    values = VALUES | {"ileak": 1e-9}
    frequency, columns = run_model(tmp_path, values, "noise v(out) iac dec 10 1k 10meg\nsetplot noise1", ["inoise_spectrum"])
    assert columns["inoise_spectrum"][chosen] == pytest.approx(math.sqrt(4 * ELECTRON * 1e-9), rel=0.01)
