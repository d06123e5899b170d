import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import settle_fit  # noqa: E402


def exponential(tau, start=100e-9, stop=1200e-9, step=0.1e-9, level=0.8):
    time = [index * step for index in range(int(stop / step) + 1)]
    values = [0.0 if t < start else level * (1 - math.exp(-(t - start) / tau)) for t in time]
    return time, values


@pytest.mark.parametrize("tau", [12e-9, 57e-9, 150e-9])
def test_exponential_tau(tau):
    time, values = exponential(tau)
    assert settle_fit.exponential_tau(time, values, 100e-9) == pytest.approx(tau, rel=0.01)


def test_falling_step():
    time, values = exponential(40e-9)
    falling = [0.8 - value for value in values]
    assert settle_fit.exponential_tau(time, falling, 100e-9) == pytest.approx(40e-9, rel=0.01)


def test_follower_tau():
    time, source = exponential(20e-9)
    follower, state = [], 0.0
    for index, t in enumerate(time):
        if index:
            state = source[index] + (state - source[index]) * math.exp(-(t - time[index - 1]) / 90e-9)
        follower.append(state)
    assert settle_fit.follower_tau(time, source, follower, 100e-9, 600e-9) == pytest.approx(90e-9, rel=0.01)


def test_flat_waveform_fails():
    time, values = exponential(50e-9, level=0.0)
    with pytest.raises(settle_fit.FitError):
        settle_fit.exponential_tau(time, values, 100e-9)


def waveform_file(path, rows):
    header = "time " + " ".join(settle_fit.COLUMNS)
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def test_missing_file(tmp_path):
    with pytest.raises(settle_fit.FitError):
        settle_fit.read_waveforms(tmp_path / "absent.txt")


def test_garbled_number(tmp_path):
    width = len(settle_fit.COLUMNS)
    rows = [f"{index}e-9 " + " ".join(["0.5"] * width) for index in range(200)]
    rows[50] = "50e-9 " + " ".join(["0.5"] * (width - 1) + ["nan"])
    with pytest.raises(settle_fit.FitError):
        settle_fit.read_waveforms(waveform_file(tmp_path / "nan.txt", rows))
    rows[50] = "50e-9 " + " ".join(["0.5"] * (width - 1) + ["0.5x"])
    with pytest.raises(settle_fit.FitError):
        settle_fit.read_waveforms(waveform_file(tmp_path / "text.txt", rows))


def test_short_row(tmp_path):
    width = len(settle_fit.COLUMNS)
    rows = [f"{index}e-9 " + " ".join(["0.5"] * width) for index in range(200)]
    rows[120] = "120e-9 0.5 0.5"
    with pytest.raises(settle_fit.FitError):
        settle_fit.read_waveforms(waveform_file(tmp_path / "short.txt", rows))


def test_truncated_file(tmp_path):
    width = len(settle_fit.COLUMNS)
    rows = [f"{index}e-9 " + " ".join(["0.5"] * width) for index in range(20)]
    with pytest.raises(settle_fit.FitError):
        settle_fit.read_waveforms(waveform_file(tmp_path / "truncated.txt", rows))


def test_command_fails_on_missing_waves(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["settle_fit.py", "--out", str(tmp_path / "fit.txt"),
                                      "--waves", str(tmp_path / "absent.txt")])
    assert settle_fit.main() == 1
    assert not (tmp_path / "fit.txt").exists()


# known-answer bias_settle waveform
# Edges and constants are close to the tt run, and so are the features that make
# the edges matter. vb_aux overshoots its end-of-charge value in mid-charge, and
# the charge switch pulls it down by 1 % during the falling edge, so a kick read
# at the peak or in the edge is wrong. The cascode step kicks the bias nodes up,
# so a fit that runs past cas_on is wrong. The charged copy's vb_raw steps up
# by 0.6 % as charge falls and then creeps on. tau_cas is 1.5 ns rather than
# the 0.3 ns of the tt run, so that the 0.1 ns samples resolve it.
VDD = 1.2
BIAS_AT, CHARGE_END, CAS_AT = 100e-9, 350e-9, 381.25e-9
EDGE = 1e-9
KNOWN = {"tau_raw_ns": 30.0, "tau_main_ns": 95.0, "tau_charge_ns": 9.5, "tau_cas_ns": 1.5,
         "tau_aux_ns": 62.0, "settled_offset": 0.043, "aux_kick": 0.02, "aux_cas_kick": 0.025}
RAW, AUX, CAS = 0.79, 0.408, 1.07
KICK_PEAK = 0.935  # peak of the kick shape below, 4.4 ns after the cascode edge


def ramp(t, at, high=VDD):
    return high * min(max((t - at) / EDGE, 0.0), 1.0)


def lag(time, source, taus):
    state, values = 0.0, []
    for index, t in enumerate(time):
        if index:
            decay = math.exp(-(t - time[index - 1]) / taus[index])
            state = source[index] + (state - source[index]) * decay
        values.append(state)
    return values


def known_waves(**changes):
    known = dict(KNOWN, **changes)
    ns = {name: value * 1e-9 for name, value in known.items() if name.endswith("_ns")}
    time = [index * 0.1e-9 for index in range(12001)]
    bias_on = [ramp(t, BIAS_AT) for t in time]
    charge = [ramp(t, BIAS_AT) - ramp(t, CHARGE_END) for t in time]
    cas_on = [ramp(t, CAS_AT) for t in time]
    cas_mid = CAS_AT + EDGE / 2
    charge_mid = CHARGE_END + EDGE / 2

    def rise(t, at, tau, final):
        return final * (1 - math.exp(-(t - at) / tau)) if t > at else 0.0

    def kick(t, size):
        return size * math.exp(-(t - cas_mid) / 80e-9) * (1 - math.exp(-(t - cas_mid) / 1e-9)) if t > cas_mid else 0.0

    raw_slow = [rise(t, BIAS_AT, ns["tau_raw_ns"], RAW) + kick(t, 0.003 * RAW) for t in time]
    main_slow = [value + kick(t, 0.015 * RAW) for t, value in
                 zip(time, lag(time, raw_slow, [ns["tau_main_ns"]] * len(time)))]
    raw = [rise(t, BIAS_AT, 30e-9, 0.9 * RAW) + rise(t, BIAS_AT, 150e-9, 0.1 * RAW)
           + 0.006 * RAW * (1 - level / VDD) * (t > CHARGE_END) for t, level in zip(time, charge)]
    main = lag(time, raw, [ns["tau_charge_ns"] if level >= VDD / 2 else ns["tau_main_ns"] for level in charge])
    main = [value + kick(t, 0.01 * RAW) for t, value in zip(time, main)]
    cas = [rise(t, cas_mid, ns["tau_cas_ns"], CAS) for t in time]
    aux_slow = [rise(t, BIAS_AT, ns["tau_aux_ns"], AUX) + kick(t, 0.025 * AUX) for t in time]

    aux = []
    for t, level in zip(time, charge):
        if t <= BIAS_AT:
            value = 0.0
        elif t <= CHARGE_END:
            x = (t - BIAS_AT) / (CHARGE_END - BIAS_AT)
            value = AUX * ((1 + known["aux_kick"]) * (1 - math.exp(-(t - BIAS_AT) / 20e-9))
                           + 0.04 * math.sin(math.pi * x) ** 2)
        else:
            value = AUX * (1 + known["aux_kick"] * math.exp(-(t - CHARGE_END) / ns["tau_aux_ns"]))
            dip = 1 - level / VDD if t <= CHARGE_END + EDGE else math.exp(-(t - CHARGE_END - EDGE) / 2e-9)
            value += kick(t, known["aux_cas_kick"] / KICK_PEAK * AUX) - 0.01 * AUX * dip
        aux.append(value)

    # The comparator also reads high for a while early in the wake, as the real
    # one does, so the fit must take its last rise.
    trip = known["settled_offset"] * RAW
    settled_slow, tripped = [], False
    for t, r, m in zip(time, raw_slow, main_slow):
        tripped = tripped or (t > CAS_AT and r - m <= trip)
        settled_slow.append(VDD if tripped or 103e-9 < t < 150e-9 else 0.0)

    return {"time": time, "bias_on": bias_on, "charge": charge, "cas_on": cas_on,
            "vb_raw": raw, "vb_main": main, "cas": cas, "vb_aux": aux,
            "settled": [VDD if level > 0 else 0.0 for level in bias_on],
            "vb_raw_slow": raw_slow, "vb_main_slow": main_slow, "cas_slow": cas,
            "vb_aux_slow": aux_slow, "settled_slow": settled_slow,
            "idd_slow": [-2e-3 * level / VDD for level in bias_on]}


def test_fit_known_answer():
    values = settle_fit.fit(known_waves())
    assert set(values) == set(KNOWN)
    for name, known in KNOWN.items():
        if name == "aux_kick":
            assert values[name] == pytest.approx(known, abs=0.001), name
        elif name == "aux_cas_kick":
            # the charge kick's own decay takes about 0.002 off the rise
            assert values[name] == pytest.approx(known, abs=0.003), name
        else:
            assert values[name] == pytest.approx(known, rel=0.02), name


def test_fit_follows_a_larger_kick():
    assert settle_fit.fit(known_waves(aux_kick=0.05))["aux_kick"] == pytest.approx(0.05, abs=0.001)
    assert settle_fit.fit(known_waves(aux_cas_kick=0.05))["aux_cas_kick"] == pytest.approx(0.05, abs=0.003)


def test_fit_through_the_waveform_file(tmp_path):
    waves = known_waves()
    rows = [" ".join(f"{waves[name][index]:.9e}" for name in ["time"] + settle_fit.COLUMNS)
            for index in range(0, len(waves["time"]))]
    path = waveform_file(tmp_path / "known.txt", rows)
    values = settle_fit.fit(settle_fit.read_waveforms(path))
    assert values["aux_kick"] == pytest.approx(KNOWN["aux_kick"], abs=0.001)
    assert values["settled_offset"] == pytest.approx(KNOWN["settled_offset"], rel=0.02)


def test_fit_fails_without_vb_aux():
    waves = known_waves()
    waves["vb_aux"] = [0.0] * len(waves["time"])
    with pytest.raises(settle_fit.FitError):
        settle_fit.fit(waves)


def test_fit_fails_when_charge_never_falls():
    waves = known_waves()
    waves["charge"] = list(waves["bias_on"])
    with pytest.raises(settle_fit.FitError):
        settle_fit.fit(waves)
