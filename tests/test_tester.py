import pytest

from topcsa import noise, spice, tester


def ladder(step=0.08):
    return lambda code: (0.74 + step * code) * 1e-6


def test_search_finds_the_nearest_code():
    assert tester.search(ladder(), 1.00e-6)[0] == 3
    assert tester.search(ladder(), 1.05e-6)[0] == 4
    assert tester.search(ladder(), 0.70e-6)[0] == 0
    assert tester.search(ladder(), 1.50e-6)[0] == 7


def test_search_measures_few_codes_and_starts_at_the_mid_code():
    asked = []

    def figure(code):
        asked.append(code)
        return 9.0 + 0.25 * code

    best, seen = tester.search(figure, 10.0)
    assert best == 4
    assert asked[0] == tester.MID_CODE
    assert len(asked) == len(set(asked)) <= 4


def test_search_refuses_a_figure_that_falls_with_the_code():
    with pytest.raises(tester.TestError, match="does not rise"):
        tester.search(lambda code: 2.0 - 0.1 * code, 1.65)


def test_tester_without_header_fails_clearly(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert tester.main(["--folder", str(tmp_path), "--vdd", "1.8", "--temp", "27", "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "error" in capsys.readouterr().err


def test_tester_with_missing_netlist_fails_clearly(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    assert tester.main(["--folder", str(tmp_path), "--vdd", "1.8", "--temp", "27", "--header", str(header),
                        "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_session_reports_an_ngspice_error(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\nr1 a 0 1k\nv1 a 0 1\n.end\n")
    with spice.Session(tmp_path / "run", deck) as session:
        assert "i(v1)" in session.run("op\nprint i(v1)")
        with pytest.raises(spice.SpiceError):
            session.run("frobnicate")


def test_noise_totals_are_read_and_garbage_refused():
    text = "onoise_total = 3.2e-04\nonoise_total_r1 = 1.0e-04\n"
    assert noise.integrated(text) == {"onoise_total": 3.2e-4, "onoise_total_r1": 1.0e-4}
    with pytest.raises(spice.SpiceError):
        noise.integrated("onoise_total = nothing\n")
    with pytest.raises(spice.SpiceError):
        noise.integrated("inoise_total = 1e-3\n")


def test_noise_blocks_by_instance_name():
    assert noise.block_of("r.xdut.xpz.xr1.r0") == "xpz"
    assert noise.block_of("rshot") == "detector"
    assert noise.block_of("inoise") == "bench"


def test_noise_elements_leave_out_their_parts():
    totals = {"onoise_total": 5.0, "onoise_total.m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8": 3.0,
              "onoise_total.m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8.id": 2.9, "onoise_total.m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8.1overf": 0.7,
              "onoise_total_r.xdut.xpz.xloop.xr1base.rbody": 2.0, "onoise_total_r.xdut.xpz.xloop.xr1base.rbody_thermal": 2.0,
              "onoise_total_rshot": 1.0, "onoise_total.d.xdpad.dsky130_fd_pr__diode_pw2nd_05v5": 0.4,
              "onoise_total.d.xdpad.dsky130_fd_pr__diode_pw2nd_05v5_id": 0.4, "onoise_total.d.xdpad.dsky130_fd_pr__diode_pw2nd_05v5_rs": 0.01}
    assert noise.elements(totals, 2.0) == {"m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8": 1.5, "r.xdut.xpz.xloop.xr1base.rbody": 1.0, "rshot": 0.5,
                                           "d.xdpad.dsky130_fd_pr__diode_pw2nd_05v5": 0.2}


def fake_channel(tmp_path):
    """A channel whose transients are written from a formula, counting each simulation."""
    import numpy as np

    channel = tester.Channel.__new__(tester.Channel)
    channel.folder, channel.count, channel.measured, runs = tmp_path, 0, {}, []

    def set_state(ptrim, gtrim, vdd, temp, detector=False, charge=tester.CHARGE):
        runs.append((ptrim, gtrim, vdd, temp, detector))

    def transient(name, command, vectors):
        ptrim, gtrim, vdd, temp, _ = runs[-1]
        time = np.linspace(0, tester.STOP, 1401)
        x = np.clip((time - tester.STEP_AT) / (0.5e-6 + 0.05e-6 * ptrim), 0, None)
        out = 0.3 + (0.5 + 0.01 * gtrim) * (x / 2) ** 2 * np.exp(2 - x)
        vtp = np.where(time < tester.STEP_AT, vdd, vdd - 0.5)
        path = tmp_path / name
        path.write_text("time v(out) v(vtp) v(mark)\n" + "\n".join(f"{t:.9e} {o:.9e} {v:.9e} {float(t >= tester.STEP_AT)}" for t, o, v in zip(time, out, vtp)))
        return path

    channel.set, channel.transient = set_state, transient
    return channel, runs


def test_a_state_already_measured_is_not_simulated_again(tmp_path):
    channel, runs = fake_channel(tmp_path)
    gain, peak_time = channel.measure(3, 2, 1.8, 27.0)
    assert gain == pytest.approx(1e3 * 0.52 / tester.CHARGE, rel=1e-3)
    assert peak_time == pytest.approx(2 * 0.65e-6, rel=2e-3)
    assert channel.measure(3, 2, 1.8, 27.0) == (gain, peak_time) and len(runs) == 1
    channel.measure(3, 2, 1.71, 27.0)
    channel.measure(3, 2, 1.8, 85.0)
    channel.measure(2, 3, 1.8, 27.0)
    assert len(runs) == 4


def test_trim_at_the_trim_conditions_measures_each_state_once(tmp_path):
    channel, runs = fake_channel(tmp_path)
    channel.return_shift = lambda *args: (1e-4, 1e3)
    channel.cascode_room = lambda *args: 0.15
    result = tester.trim(channel, tester.TRIM_VDD, tester.TRIM_TEMP)
    assert len(runs) == len(set(runs))
    assert result["gain"] == result["trim_gain"] and result["untrimmed_gain"] == channel.measured[(3, 3, 1.8, 27.0, False)][0]


def test_printed_values_are_read_by_name_and_garbage_refused():
    text = "v(xdut.vo) = 5.330000e-01\nv(xdut.xcsa.fold) = 4.250000e-01\n"
    values = tester.printed(text, (tester.CASCODE_DRAIN, tester.CASCODE_SOURCE))
    assert values[tester.CASCODE_DRAIN] - values[tester.CASCODE_SOURCE] == pytest.approx(0.108)
    swapped = "v(xdut.vo) = 4.250000e-01\nv(xdut.xcsa.fold) = 5.330000e-01\n"
    values = tester.printed(swapped, (tester.CASCODE_DRAIN, tester.CASCODE_SOURCE))
    assert values[tester.CASCODE_DRAIN] - values[tester.CASCODE_SOURCE] == pytest.approx(-0.108)
    with pytest.raises(tester.TestError, match="no v\\(xdut.xcsa.fold\\)"):
        tester.printed("v(xdut.vo) = 5.3e-01\n", (tester.CASCODE_DRAIN, tester.CASCODE_SOURCE))
    with pytest.raises(tester.TestError, match="not a number"):
        tester.printed("v(xdut.vo) = nan?\nv(xdut.xcsa.fold) = 0.4\n", (tester.CASCODE_DRAIN, tester.CASCODE_SOURCE))


def test_cascode_room_on_a_divider(tmp_path):
    """An operating point of known levels: vo at 0.6 V and fold at 0.4 V give 200 mV."""
    deck = tmp_path / "deck.sp"
    deck.write_text("* divider\nv1 top 0 1.0\nr1 top xdut.vo 2k\nr2 xdut.vo xdut.xcsa.fold 1k\nr3 xdut.xcsa.fold 0 2k\n.end\n")
    channel = tester.Channel.__new__(tester.Channel)
    channel.set = lambda *args: None
    with spice.Session(tmp_path / "run", deck) as channel.session:
        assert channel.cascode_room(1, 2, 1.71, 27.0) == pytest.approx(0.2, abs=1e-6)
