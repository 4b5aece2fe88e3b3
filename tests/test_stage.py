"""Input-stage benches: the NF convention on stand-in stages, ngspice's noise parameters against Lane's fit, and
Yin at low frequency against a hand number."""

import cmath
import math
import time

import pytest

from kiemat import ngspice, noisefit, stage

CASES = ngspice.ROOT / "tests" / "cases"
CORNERS = ngspice.corners()

NX = 10
IC = 1.27e-3
VCE = 0.45
CEX = 0.3e-12
LE = 1.5e-9
F0 = 2.44e9
FIXED_IB = 1.28e-6


@pytest.fixture(autouse=True)
def run_folders(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "RUNS", tmp_path / "runs")


@pytest.fixture(scope="module")
def base_current(tmp_path_factory):
    """ib for Ic = 1.27 mA at a corner: Ic scaled by IC / Ic at each step, at most four runs."""
    found = {}

    def search(name):
        if name in found:
            return found[name]
        ib = FIXED_IB
        for step in range(4):
            folder = tmp_path_factory.mktemp(f"bias_{name}_{step}")
            stage.input_admittance(NX, ib, VCE, CEX, LE, CORNERS[name], [F0], folder)
            ic = printed(folder, "stage_ac")["q1_ic"][-1]
            if abs(ic / IC - 1) < 1e-3:
                break
            ib *= IC / ic
        else:
            pytest.fail(f"{name}: Ic is still {ic * 1e3:.4f} mA after four steps")
        print(f"{name}: ib {ib * 1e6:.4f} uA gives Ic {ic * 1e3:.4f} mA")
        found[name] = ib
        return ib

    return search


def printed(folder, stem):
    """Figure lines of the one run that a bench made under folder."""
    logs = list(folder.glob(f"{stem}-*/run.log"))
    assert len(logs) == 1, logs
    return ngspice.figures(logs[0].read_text())


def stand_in(monkeypatch, name, **replace):
    text = (CASES / name).read_text()
    for key, value in replace.items():
        text = text.replace(key, value)
    monkeypatch.setattr(stage, "_stage_lines", lambda nx, cex, le: text.split("\n"))


def kelvin(celsius):
    return celsius + 273.15


# the bench's NF convention

@pytest.mark.parametrize("name", ["typ_0", "typ_85"])
def test_noiseless_stage_reads_zero_db(monkeypatch, name):
    stand_in(monkeypatch, "stage_noiseless.spice")
    figures = stage.noise_figures(NX, FIXED_IB, VCE, CEX, LE, CORNERS[name], F0,
                                  [0.02, complex(0.01, -0.01), complex(0.03, 0.02)])
    print(f"{name}: noiseless stand-in reads {', '.join(f'{value:.6f}' for value in figures)} dB")
    assert all(abs(value) < 0.005 for value in figures)


@pytest.mark.parametrize("name", ["typ_0", "typ_85"])
def test_noisy_shunt_at_circuit_temperature(monkeypatch, name):
    # A noisy shunt G at the base behind Ys gives F = 1 + (T / 290) G / Gs whatever Bs is: at 0 C,
    # 2.8823 dB for Gs = 20 mS and 4.5996 dB for Gs = 10 mS with G = 20 mS.
    stand_in(monkeypatch, "stage_noisy_shunt.spice")
    corner = CORNERS[name]
    admittances = [0.02, complex(0.01, -0.01), complex(0.04, 0.03)]
    figures = stage.noise_figures(NX, FIXED_IB, VCE, CEX, LE, corner, F0, admittances)
    for ys, value in zip(admittances, figures):
        hand = 10 * math.log10(1 + kelvin(corner.temp) / 290 * 0.02 / complex(ys).real)
        assert value == pytest.approx(hand, abs=1e-3)


# ngspice's noise parameters against Lane's fit of the noise bench

@pytest.mark.parametrize("name", ["typ_0", "typ_85"])
def test_fit_against_donoise(base_current, tmp_path, name):
    corner = CORNERS[name]
    ib = base_current(name)
    start = time.monotonic()
    nfmin, yopt = stage.donoise(NX, ib, VCE, CEX, LE, corner, F0, tmp_path)
    port_nf_db = printed(tmp_path, "stage_donoise")["sp_nf_db"][-1]

    # six sources on two rings around Yopt, 0.4 and 0.8 Gopt, so no one line or circle holds them
    rings = [(0.4, 0), (0.4, 120), (0.4, 240), (0.8, 60), (0.8, 180), (0.8, 300)]
    admittances = [yopt + radius * yopt.real * cmath.exp(1j * math.radians(angle)) for radius, angle in rings]
    figures = stage.noise_figures(NX, ib, VCE, CEX, LE, corner, F0, [*admittances, 1 / 50], tmp_path)
    fitted = noisefit.fit(admittances, figures[:6])
    seconds = time.monotonic() - start

    print(f"{name}: donoise NFmin {nfmin:.4f} dB, Yopt {yopt.real * 1e3:.4f}{yopt.imag * 1e3:+.4f}j mS; "
          f"fit NFmin {fitted.fmin_db:.4f} dB, Yopt {fitted.yopt.real * 1e3:.4f}{fitted.yopt.imag * 1e3:+.4f}j mS, "
          f"Rn {fitted.rn:.2f} ohm; {seconds:.1f} s")
    assert fitted.fmin_db == pytest.approx(nfmin, abs=0.2)
    assert abs(fitted.yopt - yopt) <= 0.1 * abs(yopt)

    # ngspice's NF on its 50 ohm port refers to a source at the circuit temperature
    at_port = 1 + (10 ** (port_nf_db / 10) - 1) * kelvin(corner.temp) / 290
    print(f"{name}: NF at 50 ohm, donoise {10 * math.log10(at_port):.4f} dB, noise bench {figures[6]:.4f} dB")
    assert figures[6] == pytest.approx(10 * math.log10(at_port), abs=0.01)


# Yin at low frequency

def test_low_frequency_admittance(base_current):
    # Hand number from "LNA: design", Hand calculation (Q1 at 1.27 mA, typ_0): Cpi 35.8 + CBEO 1.95 fF and
    # Cmu 20.8 fF with CBCO, and the cascode holds Q1's collector gain near -1 (Miller factor 2).
    # omega (Cpi + Cex + 2 Cmu) = 2 pi 100 MHz (37.8 + 300 + 41.6) fF = 238.4 uS.
    hand = 2 * math.pi * 1e8 * (37.8e-15 + CEX + 2 * 20.8e-15)
    yin, = stage.input_admittance(NX, base_current("typ_0"), VCE, CEX, LE, CORNERS["typ_0"], [1e8])
    print(f"typ_0: Yin at 100 MHz {yin.real * 1e6:.2f}{yin.imag * 1e6:+.2f}j uS, hand Im {hand * 1e6:.1f} uS")
    assert 0 < yin.real < yin.imag / 2
    assert yin.imag == pytest.approx(hand, rel=0.05)


def test_admittance_at_each_frequency():
    freqs = [2.40e9, 1e8, 2.48e9]
    found = stage.input_admittance(NX, FIXED_IB, VCE, CEX, LE, CORNERS["typ_0"], freqs)
    alone = stage.input_admittance(NX, FIXED_IB, VCE, CEX, LE, CORNERS["typ_0"], [1e8])
    assert len(found) == 3 and found[1] == alone[0]
    assert found[0] != found[2]


# bias

@pytest.mark.parametrize("short, fails", [(0.8e-4, False), (1.2e-4, True)])
def test_vce_tolerance(monkeypatch, short, fails):
    stand_in(monkeypatch, "stage_clamped_vce.spice", VCE_LIMIT=f"{VCE - short:.6f}")
    if fails:
        with pytest.raises(stage.StageError, match="VCE"):
            stage.input_admittance(NX, FIXED_IB, VCE, CEX, LE, CORNERS["typ_0"], [F0])
    else:
        stage.input_admittance(NX, FIXED_IB, VCE, CEX, LE, CORNERS["typ_0"], [F0])


# failed, garbled and missing output

def test_simulator_error(monkeypatch):
    stand_in(monkeypatch, "stage_unknown_device.spice")
    with pytest.raises(stage.StageError, match="ngspice"):
        stage.input_admittance(NX, FIXED_IB, VCE, CEX, LE, CORNERS["typ_0"], [F0])


def test_infinite_admittance(monkeypatch):
    stand_in(monkeypatch, "stage_shorted_base.spice")
    with pytest.raises(stage.StageError, match="divide"):
        stage.input_admittance(NX, FIXED_IB, VCE, CEX, LE, CORNERS["typ_0"], [F0])


def dropping(monkeypatch, name, keep=0):
    """Runs whose log lost the printed lines of name after the first keep."""
    real = ngspice.execute

    def execute(text, folder, temp, wanted=()):
        result = real(text, folder, temp)
        result.every[name] = result.every.get(name, [])[:keep]
        if not result.every[name]:
            del result.every[name]
            result.figures.pop(name, None)
        return result

    monkeypatch.setattr(ngspice, "execute", execute)


@pytest.mark.parametrize("bench, name", [
    ("admittance", "yin_im"), ("admittance", "q1_vce"), ("noise", "vin_density"), ("noise", "vin_hz"),
    ("donoise", "sp_sopt_im"), ("donoise", "sp_nfmin_db"), ("donoise", "sp_rn"),
])
def test_missing_figure(monkeypatch, bench, name):
    dropping(monkeypatch, name)
    corner = CORNERS["typ_0"]
    with pytest.raises(stage.StageError, match=name):
        if bench == "admittance":
            stage.input_admittance(NX, FIXED_IB, VCE, CEX, LE, corner, [F0])
        elif bench == "noise":
            stage.noise_figures(NX, FIXED_IB, VCE, CEX, LE, corner, F0, [0.02])
        else:
            stage.donoise(NX, FIXED_IB, VCE, CEX, LE, corner, F0)


def test_one_frequency_missing(monkeypatch):
    dropping(monkeypatch, "yin_re", keep=1)
    with pytest.raises(stage.StageError, match="2 frequencies"):
        stage.input_admittance(NX, FIXED_IB, VCE, CEX, LE, CORNERS["typ_0"], [1e8, F0])


def test_sopt_read_the_other_way(monkeypatch):
    # -SOpt is the reflection of Y0^2 / Yopt, which breaks the tie between NFmin, Rn, SOpt and NF
    real = ngspice.execute

    def execute(text, folder, temp, wanted=()):
        result = real(text, folder, temp, wanted)
        for name in ("sp_sopt_re", "sp_sopt_im"):
            result.figures[name] = -result.figures[name]
        return result

    monkeypatch.setattr(ngspice, "execute", execute)
    with pytest.raises(stage.StageError, match="port 1"):
        stage.donoise(NX, FIXED_IB, VCE, CEX, LE, CORNERS["typ_0"], F0)


def test_noiseless_two_port_has_no_optimum(monkeypatch):
    stand_in(monkeypatch, "stage_noiseless.spice")
    with pytest.raises(stage.StageError, match="not a noisy two-port"):
        stage.donoise(NX, FIXED_IB, VCE, CEX, LE, CORNERS["typ_0"], F0)


def test_garbled_printed_line(monkeypatch):
    real = ngspice.execute

    def execute(text, folder, temp, wanted=()):
        return real(text.replace("print yin_hz yin_re yin_im", "echo yin_re = nan"), folder, temp, wanted)

    monkeypatch.setattr(ngspice, "execute", execute)
    with pytest.raises(stage.StageError, match="garbled"):
        stage.input_admittance(NX, FIXED_IB, VCE, CEX, LE, CORNERS["typ_0"], [F0])


# arguments

@pytest.mark.parametrize("change", [
    dict(nx=0), dict(nx=2.5), dict(nx=True), dict(ib=0.0), dict(ib=-1e-6), dict(ib=math.nan), dict(vce=0.0),
    dict(cex=-1e-15), dict(le=math.inf), dict(ib="1e-6"), dict(corner="typ_0"),
])
def test_bad_arguments(change):
    arguments = dict(nx=NX, ib=FIXED_IB, vce=VCE, cex=CEX, le=LE, corner=CORNERS["typ_0"]) | change
    with pytest.raises(stage.StageError):
        stage.input_admittance(**arguments, freqs=[F0])


@pytest.mark.parametrize("freqs", [[], [0.0], [-1e8], [math.nan], ["2.44e9"], 2.44e9])
def test_bad_frequencies(freqs):
    with pytest.raises(stage.StageError):
        stage.input_admittance(NX, FIXED_IB, VCE, CEX, LE, CORNERS["typ_0"], freqs)


@pytest.mark.parametrize("admittances", [[], [0.0], [complex(-0.01, 0.01)], [complex(math.nan, 0)], ["0.02"], 0.02])
def test_bad_admittances(admittances):
    with pytest.raises(stage.StageError):
        stage.noise_figures(NX, FIXED_IB, VCE, CEX, LE, CORNERS["typ_0"], F0, admittances)


def test_run_folders(tmp_path):
    # every call makes its own run folder under the one it is given
    (tmp_path / "old.log").write_text("")
    for _ in range(2):
        stage.input_admittance(NX, FIXED_IB, VCE, CEX, LE, CORNERS["typ_0"], [F0], tmp_path)
    stage.noise_figures(NX, FIXED_IB, VCE, CEX, LE, CORNERS["typ_0"], F0, [0.02, 0.01], tmp_path)
    assert len(list(tmp_path.glob("stage_ac-typ_0-*/run.log"))) == 2
    assert len(list(tmp_path.glob("stage_noise-typ_0-*/source*/run.log"))) == 2


def test_folder_that_is_a_file(tmp_path):
    (tmp_path / "taken").write_text("")
    with pytest.raises(stage.StageError, match="no run folder"):
        stage.donoise(NX, FIXED_IB, VCE, CEX, LE, CORNERS["typ_0"], F0, tmp_path / "taken")


def test_zero_cex_and_le():
    corner = CORNERS["typ_0"]
    without = stage.input_admittance(NX, FIXED_IB, VCE, 0.0, 0.0, corner, [1e8])[0]
    with_cex = stage.input_admittance(NX, FIXED_IB, VCE, CEX, 0.0, corner, [1e8])[0]
    # Cex adds omega Cex = 188.5 uS at 100 MHz
    assert with_cex.imag - without.imag == pytest.approx(2 * math.pi * 1e8 * CEX, rel=0.02)
