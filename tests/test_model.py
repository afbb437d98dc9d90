import json
import math

import numpy as np
import pytest

from lwmeas.waves import MeasureError, read_table
from lwmodel import ModelError, bench, decks, fit, records
from lwmodel.channel import Channel, decide, integrate, load, log10_crossing_rate, rises


def channel(**changes):
    values = dict(corner="tt", temperature_c=27.0, gain=100.0, fhp_hz={"listen": 12.0, "fast": 110.0},
                  flp_hz=10e3, cin_f=15e-12, noise_gain=1.2, ota_white=15e-9, ota_corner_hz=500.0,
                  source_ohm=400.0, offset_mean=0.3e-3, offset_sigma=1e-3, hysteresis=4e-3)
    values.update(changes)
    return Channel(**values)


def test_transfer_at_mid_band_and_corners():
    model = channel()
    assert abs(model.transfer(1e3)) == pytest.approx(100, rel=0.01)
    assert model.transfer(1e3).real < 0
    assert abs(model.transfer(12.0)) == pytest.approx(100 / math.sqrt(2), rel=0.01)
    assert abs(model.transfer(110.0, "fast")) == pytest.approx(100 / math.sqrt(2), rel=0.01)
    assert abs(model.transfer(10e3)) == pytest.approx(100 / math.sqrt(2), rel=0.01)


def test_white_source_noise_integrates_to_its_known_value():
    # 4kT * 400 ohm at 300 K over 19.9 kHz is 0.3626 uVrms
    model = channel(temperature_c=300 - 273.15, ota_white=1e-15, ota_corner_hz=0.0,
                    fhp_hz={"listen": 1e-9, "fast": 1e-9})
    assert model.input_noise_rms() == pytest.approx(0.3626e-6, rel=0.01)


def test_ota_noise_carries_the_noise_gain_squared():
    quiet = dict(source_ohm=1e-9, fhp_hz={"listen": 1e-12, "fast": 1e-12}, ota_corner_hz=0.0)
    once = channel(noise_gain=1.0, **quiet).input_noise_rms()
    twice = channel(noise_gain=2.0, **quiet).input_noise_rms()
    assert once == pytest.approx(15e-9 * math.sqrt(19.9e3), rel=0.01)
    assert twice / once == pytest.approx(2.0, rel=0.01)


def test_pseudo_resistor_term_follows_its_corner():
    terms = channel().noise_terms(np.array([100.0]))
    faster = channel(fhp_hz={"listen": 24.0, "fast": 110.0}).noise_terms(np.array([100.0]))
    assert faster["pseudo_resistors"][0] / terms["pseudo_resistors"][0] == pytest.approx(2.0, rel=1e-6)
    expected = 2 * 4 * 1.380649e-23 * 300.15 * 2 * math.pi * 12 * 0.15e-12 / (2 * math.pi * 100 * 15e-12) ** 2
    assert terms["pseudo_resistors"][0] == pytest.approx(expected, rel=1e-6)


def test_integral_of_a_known_density():
    frequencies = np.linspace(0, 10, 101)
    assert integrate(frequencies, 2 * frequencies) == pytest.approx(100, rel=1e-6)
    with pytest.raises(ModelError):
        integrate(frequencies[::-1], frequencies)


def test_comparator_trips_above_and_releases_below_the_band():
    # thresholds at 40 + 0.3 +- 2 mV above a rest of 1.1 V
    rest = 1.1
    levels = np.array([0, 41, 42.5, 41, 39, 38.5, 37, 41, 43]) * 1e-3 + rest
    det = decide(levels, rest, 0.040, 0.004, offset=0.3e-3)
    assert det.tolist() == [False, False, True, True, True, True, False, False, True]
    assert rises(det) == 2


def test_comparator_offset_of_either_sign():
    ramp = np.linspace(0, 0.05, 501)
    up = decide(ramp, 0.0, 0.040, 0.004, offset=+1e-3)
    down = decide(ramp, 0.0, 0.040, 0.004, offset=-1e-3)
    assert ramp[np.argmax(up)] == pytest.approx(0.043, abs=1e-4)
    assert ramp[np.argmax(down)] == pytest.approx(0.041, abs=1e-4)


def test_comparator_rejects_a_broken_waveform():
    with pytest.raises(ModelError):
        decide(np.array([0.0, math.nan]), 0.0, 0.04, 0.004)


def test_rice_rate_drops_with_the_level():
    low = log10_crossing_rate(1e-6, 1e8, 3e-3)
    high = log10_crossing_rate(1e-6, 1e8, 4e-3)
    assert low == pytest.approx(4 - 4.5 / math.log(10), rel=1e-9)
    assert high < low


def test_synthesised_noise_has_the_model_variance():
    model = channel()
    variance, _ = model.output_noise_moments(low=records.RATE / 2 ** 18, high=records.RATE / 2)
    record = records.output_noise(model, 2 ** 18, np.random.default_rng(1))
    assert np.var(record) == pytest.approx(variance, rel=0.15)


def test_fits_recover_known_parameters():
    frequencies = np.geomspace(0.5, 50e3, 200)
    s = 1j * frequencies
    response = -100 * (s / 12) / (1 + s / 12) / (1 + s / 9e3)
    gain, corner, pole, misfit = fit.band_pass(frequencies, response)
    assert (gain, corner, pole) == pytest.approx((100, 12, 9e3), rel=1e-3)
    density = 15e-9 * np.sqrt(1 + 800 / frequencies)
    white, flicker, misfit = fit.white_and_flicker(frequencies, density)
    assert (white, flicker) == pytest.approx((15e-9, 800), rel=1e-3)


def test_fit_refuses_a_flat_response():
    frequencies = np.geomspace(0.5, 50e3, 200)
    with pytest.raises(ModelError):
        fit.band_pass(frequencies, np.zeros(200))


def test_missing_and_garbled_parameters_fail(tmp_path):
    with pytest.raises(ModelError):
        load(tmp_path, "tt")
    (tmp_path / "tt.json").write_text("{\"channel\": {\"gain\": ")
    with pytest.raises(ModelError):
        load(tmp_path, "tt")
    data = channel().to_json()
    del data["noise_gain"]
    (tmp_path / "tt.json").write_text(json.dumps({"channel": data}))
    with pytest.raises(ModelError):
        load(tmp_path, "tt")
    data = channel().to_json() | {"gain": -100.0}
    (tmp_path / "tt.json").write_text(json.dumps({"channel": data}))
    with pytest.raises(ModelError):
        load(tmp_path, "tt")


def test_saved_parameters_read_back(tmp_path):
    (tmp_path / "tt.json").write_text(json.dumps({"channel": channel().to_json()}))
    assert load(tmp_path, "tt") == channel()


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "ota_noise.txt"
    path.write_text(" frequency inoise_spectrum\n 1.0 2e-8\n 2.0 garbage\n")
    with pytest.raises(MeasureError):
        read_table(str(path))


def test_a_deck_that_ngspice_rejects_fails(tmp_path):
    with pytest.raises(ModelError):
        decks.run("broken deck\nr1 a 0 1k\n.control\nnoise v(nowhere) vnone dec 1 1 10\n.endc\n.end\n",
                  "broken", str(tmp_path))


def test_mismatch_header_needs_every_section():
    header = "\n".join(f".lib /kit/corner{part}.lib {section}" for part, section in
                       (("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"),
                        ("HBT", "hbt_typ"))) + "\n.option seed=1 \n"
    text = decks.mismatch_header(header, 4)
    assert text.count("_mismatch") == 5 and ".option seed=4" in text
    with pytest.raises(ModelError):
        decks.mismatch_header(header.replace("cornerRES", "other"), 4)


def test_worst_corner_in_either_order():
    assert records.worst_corner({"tt": -300.0, "ss_hot": -120.0}) == "ss_hot"
    assert records.worst_corner({"ss_hot": -120.0, "tt": -300.0}) == "ss_hot"
    assert records.worst_corner({"tt": 58.0, "ff_hot": math.nan}) == "ff_hot"
    with pytest.raises(ModelError):
        records.worst_corner({})


def test_detection_level_interpolates_between_levels():
    shares = np.clip((records.LEVELS_DB_SPL - 60) / 10, 0, 1)
    assert records.level_at(shares, 0.5) == pytest.approx(65.0)
    assert math.isnan(records.level_at(np.zeros(records.LEVELS_DB_SPL.size), 0.5))


def test_burst_level_through_the_microphone():
    # 94 dB SPL is 1 Pa, so -38 dBV rms
    assert records.peak_volts(94) == pytest.approx(math.sqrt(2) * 10 ** (-38 / 20), rel=1e-9)
    assert records.peak_volts(100) / records.peak_volts(94) == pytest.approx(10 ** 0.3, rel=1e-9)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_comparator_trips_need_one_edge_each_way():
    times = [index * 1e-6 for index in range(9)]
    ramp = [0.0, 0.01, 0.02, 0.03, 0.04, 0.03, 0.02, 0.01, 0.0]
    clean = {"time": times, "comparator_input": ramp, "v(det)": [0, 0, 0, 1.2, 1.2, 1.2, 1.2, 0, 0]}
    rise, fall = bench.comparator_trips(clean, 1.2)
    assert rise == pytest.approx(0.025) and fall == pytest.approx(0.015)
    chatter = dict(clean, **{"v(det)": [0, 1.2, 0, 1.2, 1.2, 1.2, 0, 0, 0]})
    with pytest.raises(ModelError):
        bench.comparator_trips(chatter, 1.2)


def test_instances_follow_the_subcircuit_ports(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches" / "testbench.spice").write_text(
        ".subckt tb_bias_on irefp vbp vcm pd force vcore vdd vss\n+ vk fast=0\n.ends tb_bias_on\n")
    (tmp_path / "spice" / "lw_gainstage.spice").write_text(
        ".subckt lw_gainstage in out drive inn inp vcm vdd vss\n.ends lw_gainstage\n")
    circuit = decks.Circuit(str(tmp_path))
    assert circuit.settings == ("listen", "fast")
    assert "xbias irefp vbp vcm pd force vcore vdd 0 vk tb_bias_on fast={fastset}" in circuit.bias()
    assert ".nodeset v(xbias.en)" in circuit.bias(guess=True)
    assert circuit.stage("lw_gainstage") == "xgain in out out inn inp vcm vdd 0 lw_gainstage"
    (tmp_path / "benches" / "testbench.spice").write_text(".subckt tb_bias_on irefp vbp vdd vss\n.ends\n")
    assert decks.Circuit(str(tmp_path)).settings == ("listen",)
    (tmp_path / "spice" / "lw_gainstage.spice").write_text("* no stage here\n")
    with pytest.raises(ModelError):
        decks.Circuit(str(tmp_path))


def test_operating_point_is_guessed_only_when_missing(monkeypatch):
    tried = []

    def run(text, name, folder):
        tried.append(text)
        if text == "plain":
            raise decks.NoOperatingPoint("none")
        return "log"

    monkeypatch.setattr(decks, "run", run)
    assert decks.run_guessing(lambda guess: "guessed" if guess else "plain", "deck", ".") == "log"
    assert tried == ["plain", "guessed"]
    tried.clear()
    assert decks.run_guessing(lambda guess: "guessed" if guess else "fine", "deck", ".") == "log"
    assert tried == ["fine"]
