"""npn13G2 small-signal figures, held against hand numbers from the card and against an .ac of the same device."""

import math
import os
import re

import pytest

from kiemat import devices, ngspice

CASES = ngspice.ROOT / "tests" / "cases"
CORNERS = ["typ_0", "typ_85", "slow_0", "slow_85", "fast_0", "fast_85"]
NX, IC, VCE = 10, 1.27e-3, 0.45

BOLTZMANN, CHARGE = 1.380649e-23, 1.602176634e-19


@pytest.fixture(autouse=True)
def run_folders(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "RUNS", tmp_path / "runs")


@pytest.fixture(scope="module")
def every(tmp_path_factory):
    return devices.characterise_all(NX, IC, VCE, folder=tmp_path_factory.mktemp("every"))


@pytest.fixture(scope="module")
def typical(every):
    return every["typ_0"]


@pytest.fixture(scope="module")
def ac(typical, tmp_path_factory):
    """The typ_0 device again, its base driven through 1 F for the .ac, its collector held at VCE."""
    corner = ngspice.corners()["typ_0"]
    control = devices.operating_point() + [
        "let gx = @q.x1.qnpn13g2[gx]", "print gx",
        "ac lin 1 1e8 1e8", "let ac_cin = imag(-i(vs)) / (2 * pi * 1e8)", "print ac_cin",
        "ac lin 1 1e9 1e9", "let ac_gm = real(-i(vc))", "print ac_gm",
    ]
    text = devices.deck(NX, typical.ib, VCE, corner, control, ["Vs s 0 dc 0 ac 1", "Cs s b 1"])
    return ngspice.execute(text, tmp_path_factory.mktemp("ac"), corner.temp, ("ac_cin", "ac_gm", "cbe", "gx")).figures


# card values from the npn13G2 subckt of the kit's HBT model library, with Nx = 10 (Nx/4 = 2.5)

def device_kelvin(device):
    # self-heating: rth = 3260 (4/Nx)^0.9 = 1429 K/W; at typ_0 P = 0.572 mW, so 0.82 K
    rth = 3260 * (4 / device.nx) ** 0.9
    return 273.15 + device.temp + rth * (device.ic * device.vce + device.ib * device.vbe)


def hand_gm(device):
    # q Ic / (nf k T), nf = 1.018 (1 + 1.5e-4 (T - 300.15 K)); typ_0: 1.270 mA / (1.0140 x 23.609 mV) = 53.05 mS.
    # High injection from ikf = 0.009 x 2.5 = 22.5 mA: q2 = Ic qb / ikf = 0.0596, qb = (1 + s) / 2 with
    # s = sqrt(1 + 4 q2), and gm is lower by 2 q2 / (s (1 + s)) = 5.1%, so 50.36 mS (typ_85: 37.95 mS)
    kelvin = device_kelvin(device)
    nf = 1.018 * (1 + 1.5e-4 * (kelvin - 300.15))
    ideal = CHARGE * device.ic / (nf * BOLTZMANN * kelvin)
    ikf = 0.009 * device.nx / 4
    qb = 1.0
    for _ in range(20):
        q2 = device.ic * qb / ikf
        root = math.sqrt(1 + 4 * q2)
        qb = (1 + root) / 2
    return ideal * (1 - 2 * q2 / (root * (1 + root)))


def hand_resistances(device, rbx_factor=1.0, re_factor=1.0):
    # rbx + rbi = (6.93 (T/300.15 K)^0.9 + 22.0) (4/Nx)^0.95 and re = 7.13 (4/Nx) (T/300.15 K)^-0.42, with
    # rbi left at 300.15 K as ngspice does (test_resistances_follow_ngspice); typ_0 at 273.97 K:
    # (6.93 x 0.92114 + 22.0) x 0.41875 = 11.89 ohm and 2.852 x 1.0391 = 2.963 ohm
    ratio = device_kelvin(device) / 300.15
    base = (6.93 * ratio ** 0.9 + 22.0) * (4 / device.nx) ** 0.95 * rbx_factor
    emitter = 7.13 * (4 / device.nx) * re_factor * ratio ** -0.42
    return base, emitter


def potential(built_in, gap, kelvin):
    # a junction's built-in potential away from tnom, p rT - 3 Vt ln rT - EA (rT - 1), as SPICE maps it;
    # its zero-bias capacitance goes as (p / p(T))^m
    ratio = kelvin / 300.15
    return built_in * ratio - 3 * BOLTZMANN * kelvin / CHARGE * math.log(ratio) - gap * (ratio - 1)


def hand_cpi(device):
    # Cje (1 - VBE/pe)^-me + gm tau_F + CBEO at the internal VBE = 0.8233 - Ie re - IB rb = 0.8195 V.
    # pe 0.92 (EA 1.056) is 0.9383 V at 273.97 K, so cje 8.418 fF x 2.5^0.975 x (0.92/0.9383)^0.12 = 20.52 fF
    # and x 1.2814 (me 0.12) = 26.29 fF; 50.48 mS x 0.1947 ps (tf 0.208 ps x (273/300)^0.7) = 9.83 fF;
    # CBEO 0.80 fF x 2.5^0.975 = 1.95 fF; 38.08 fF
    base, emitter = hand_resistances(device)
    internal = device.vbe - (device.ic + device.ib) * emitter - device.ib * base
    built_in = potential(0.92, 1.056, device_kelvin(device))
    scale = (device.nx / 4) ** 0.975
    tau = 2.08e-13 * ((device.temp + 273) / 300) ** 0.7
    depletion = 8.418e-15 * scale * (0.92 / built_in) ** 0.12 * (1 - internal / built_in) ** -0.12
    return depletion + device.gm * tau + 8.0e-16 * scale


def hand_cmu(device):
    # cjc (1 - VBCi/pc)^-mc + cjep (1 - VBEP/pc)^-mc + CBCO, mc 0.12, pc 0.558 (EA 1.12) is 0.6135 V at
    # 273.97 K. The internal collector sits Ic (rcx + rci) = 1.27 mA x (5.09 + 5.16) ohm below the pin
    # (13 ohm x 4/Nx x (T/300.15 K)^0.245 and 12.9 ohm x 4/Nx, as ngspice takes the card's xrc for rcx only,
    # checked like xrb): VBCi = 0.3862 V, VBEP = 0.3797 V, so 3.825 fF x 0.9887 x 1.1266
    # + 8.9 fF x 0.9887 x 1.1227 + 5.9 fF = 4.26 + 9.88 + 5.9 = 20.04 fF
    base, _ = hand_resistances(device)
    kelvin = device_kelvin(device)
    rcx = 13 * (4 / device.nx) * (kelvin / 300.15) ** 0.245
    rci = 12.9 * (4 / device.nx)
    junction = device.vbe - device.ib * base - device.vce + device.ic * (rcx + rci)
    extrinsic = device.vbe - device.vce + device.ic * rcx
    built_in = potential(0.558, 1.12, kelvin)
    scale = device.nx / 4 * (0.558 / built_in) ** 0.12
    intrinsic = 1.53e-15 * scale * (1 - junction / built_in) ** -0.12
    outer = 3.56e-15 * scale * (1 - extrinsic / built_in) ** -0.12
    return intrinsic + outer + 2.36e-15 * device.nx / 4


# every corner

def test_every_corner(every):
    assert list(every) == CORNERS
    temps = {name: corner.temp for name, corner in ngspice.corners().items()}
    for name, device in every.items():
        assert device.corner == name and device.nx == NX and device.temp == temps[name]
        assert abs(device.ic / IC - 1) <= 1e-3
        assert device.vce == pytest.approx(VCE, abs=1e-9)
        assert device.beta == pytest.approx(device.gm / device.gpi, rel=1e-12)
        for value in (device.ib, device.vbe, device.gm, device.gpi, device.cpi, device.cmu, device.rb, device.re):
            assert value > 0


def test_corners_move_the_right_way(every):
    # the slow card has more capacitance and resistance than the typical one, the fast card less
    for temp in (0, 85):
        slow, typical, fast = (every[f"{name}_{temp}"] for name in ("slow", "typ", "fast"))
        for field in ("cpi", "cmu", "rb", "re"):
            assert getattr(fast, field) < getattr(typical, field) < getattr(slow, field), field
        assert fast.ft > typical.ft > slow.ft


# hand numbers

@pytest.mark.parametrize("name", CORNERS)
def test_gm_against_hand(every, name):
    device = every[name]
    assert device.gm == pytest.approx(hand_gm(device), rel=0.01)


@pytest.mark.parametrize("name", CORNERS)
def test_beta_against_hand(every, name):
    # gpi = IB / (nei Vt), nei 1.066, so beta = gm nei Vt / IB; typ_0: 50.36 mS x 1.066 x 23.609 mV / 1.2792 uA = 991
    device = every[name]
    thermal = BOLTZMANN * device_kelvin(device) / CHARGE
    assert device.beta == pytest.approx(hand_gm(device) * 1.066 * thermal / device.ib, rel=0.01)


def test_degenerated_gm_against_ac(typical, ac):
    # the terminal transconductance at 1 GHz, where the thermal node no longer follows, is gm / (1 + gm re):
    # 50.48 mS / (1 + 50.48 mS x 2.963 ohm) = 43.91 mS
    assert ac["ac_gm"] == pytest.approx(typical.gm / (1 + typical.gm * typical.re), rel=0.01)


@pytest.mark.parametrize("name", ["typ_0", "typ_85"])
def test_cpi_against_hand(every, name):
    # The hand number is 0.8% high at typ_0, where VBE is above fc pe = 0.75 V and the card (aje < 0)
    # rounds the depletion charge off.
    assert every[name].cpi == pytest.approx(hand_cpi(every[name]), rel=0.015)


@pytest.mark.parametrize("name", ["typ_0", "typ_85"])
def test_cmu_against_hand(every, name):
    assert every[name].cmu == pytest.approx(hand_cmu(every[name]), rel=0.005)


@pytest.mark.parametrize("name", ["typ_0", "typ_85"])
def test_ft_against_hand(every, name):
    # gm / (2 pi (Cpi + Cmu)) from the hand numbers: 50.36 mS / (2 pi (38.08 + 20.04) fF) = 137.9 GHz at typ_0
    device = every[name]
    hand = hand_gm(device) / (2 * math.pi * (hand_cpi(device) + hand_cmu(device)))
    assert device.ft == pytest.approx(hand, rel=0.015)
    assert device.ft == device.gm / (2 * math.pi * (device.cpi + device.cmu))


@pytest.mark.parametrize("name, rbx_factor, re_factor", [
    ("typ_0", 1.0, 1.0), ("typ_85", 1.0, 1.0), ("slow_85", 1.12, 1.27), ("fast_0", 0.88, 0.73),
])
def test_resistances_against_hand(every, name, rbx_factor, re_factor):
    # vbic_rbx and vbic_re of the kit's slow (hbt_wcs) and fast (hbt_bcs) HBT corners
    device = every[name]
    base, emitter = hand_resistances(device, rbx_factor, re_factor)
    assert device.rb == pytest.approx(base, rel=1e-3)
    assert device.re == pytest.approx(emitter, rel=1e-3)


def variant(edits, temp, folder):
    """The kit's npn13G2 card copied into the deck under another name with edits, one .op at temp (C)."""
    text = (ngspice.MODELS / devices.CARD).read_text(encoding="latin-1")
    card = re.search(r"(?ims)^\.subckt\s+npn13G2\s+.*?^\.ends\s+npn13G2\b", text)[0]
    card = card.replace(".subckt npn13G2 ", ".subckt changed ").replace(".ends npn13G2", ".ends changed")
    for old, new in edits:
        assert old in card, old
        card = card.replace(old, new)
    corner = ngspice.corners()["typ_85"]
    corner = ngspice.Corner("variant", corner.process, temp, corner.vdd)
    control = ["op", "let vbei = @q.x1.qnpn13g2[vbe]", "let ie = -@q.x1.qnpn13g2[ie]", "let gx = @q.x1.qnpn13g2[gx]",
               "let vb = v(b)", "let rise = v(x1.t)", "print vbei ie gx vb rise"]
    lines = ["npn13G2 card variant", *corner.libraries(), f".temp {temp}", card, "X1 c b 0 0 changed Nx=10",
             f"Vc c 0 {VCE}", "Ib 0 b 2e-6", ".control", *control, "quit", ".endc", ".end", ""]
    folder = folder / f"run{len(list(folder.iterdir())):02d}"
    folder.mkdir()
    return ngspice.execute("\n".join(lines), folder, temp, ("vbei", "ie", "gx", "vb", "rise")).figures


def test_resistances_follow_ngspice(tmp_path):
    # At 85 C with 2 uA of base current. A card rbx of 1000 ohm adds IB (1000 - 2.90) (T/300.15 K)^0.9 to
    # VBE outside the junction, a card re of 100 ohm adds IE (100 - 2.852) (T/300.15 K)^-0.42, and the card's
    # own xrb leaves rbi alone, so an explicit xrbi = 0 changes nothing and xrbi = 0.9 lowers gx.
    plain = variant([], 85, tmp_path)
    ratio = (358.15 + plain["rise"]) / 300.15
    outside = plain["vb"] - plain["vbei"]

    extrinsic = variant([("rbx = '6.93E+00*(4/Nx)**0.95*vbic_rbx'", "rbx = 1000")], 85, tmp_path)
    assert (extrinsic["vb"] - extrinsic["vbei"] - outside) / 2e-6 == pytest.approx(
        (1000 - 6.93 * 0.4 ** 0.95) * ratio ** 0.9, rel=2e-3)

    emitter = variant([("re = '7.13E+00*(4/Nx)**1*vbic_re'", "re = 100")], 85, tmp_path)
    assert (emitter["vb"] - emitter["vbei"] - outside) / emitter["ie"] == pytest.approx(
        (100 - 7.13 * 0.4) * ratio ** -0.42, rel=2e-3)

    unscaled = variant([("+ xrb = 0.90", "+ xrb = 0.90\n+ xrbi = 0")], 85, tmp_path)
    scaled = variant([("+ xrb = 0.90", "+ xrb = 0.90\n+ xrbi = 0.90")], 85, tmp_path)
    assert unscaled["gx"] == pytest.approx(plain["gx"], rel=1e-6)
    assert scaled["gx"] == pytest.approx(plain["gx"] / ratio ** 0.9, rel=1e-3)


# the same device in an .ac

def test_capacitance_against_ac(typical, ac):
    # Im(Y) / omega at the base at 100 MHz, collector held: 57.87 fF against Cpi + Cmu = 57.81 fF
    assert ac["ac_cin"] == pytest.approx(typical.cpi + typical.cmu, rel=0.03)


def test_ac_capacitance_parts(typical, ac):
    # The close match above is two effects of about 4.7 fF that cancel. re degenerates cbe to
    # cbe / (1 + gm re), and the collector resistances lift cbc by gm (rcx + rci) and cbep by gm rcx:
    # 35.82 / 1.1496 + 1.95 + 4.26 x 1.512 + 9.88 x 1.257 + 5.9 = 57.86 fF
    _, emitter = hand_resistances(typical)
    rcx, rci = 13 * 0.4 * (device_kelvin(typical) / 300.15) ** 0.245, 12.9 * 0.4
    gm = typical.gm
    parts = (ac["cbe"] / (1 + gm * emitter) + 8.0e-16 * 2.5 ** 0.975 + ac["cbc"] * (1 + gm * (rcx + rci))
             + ac["cbep"] * (1 + gm * rcx) + 2.36e-15 * 2.5)
    assert ac["ac_cin"] == pytest.approx(parts, rel=0.01)
    lost = ac["cbe"] * gm * emitter / (1 + gm * emitter)
    gained = ac["cbc"] * gm * (rcx + rci) + ac["cbep"] * gm * rcx
    assert lost > 0.05 * ac["ac_cin"] and gained > 0.05 * ac["ac_cin"]


@pytest.mark.xfail(strict=True, reason="rb is the card's rbx + rbi; in the run VBIC divides rbi by the base charge "
                   "qb (about 1.2 here), so the run's base resistance rbx + 1/gx is 10.18 ohm against 11.89 ohm")
def test_rb_against_run(typical, ac):
    rbx = 6.93 * 0.4 ** 0.95 * (device_kelvin(typical) / 300.15) ** 0.9
    assert typical.rb == pytest.approx(rbx + 1 / ac["gx"], rel=0.03)


# card

def test_card_scaling():
    typical = ngspice.corners()["typ_0"]
    one, four, ten = (devices.card(nx, typical) for nx in (1, 4, 10))
    assert ten["cbco"] == pytest.approx(2.36e-15 * 10 / 4, rel=1e-12)
    assert one["cbco"] == pytest.approx(2.36e-15 / 4, rel=1e-12)
    assert ten["cbeo"] == pytest.approx(8.0e-16 * 2.5 ** 0.975, rel=1e-12)
    for name in ("rbx", "rbi"):
        assert one[name] / four[name] == pytest.approx(4 ** 0.95, rel=1e-12)
        assert four[name] / ten[name] == pytest.approx(2.5 ** 0.95, rel=1e-12)
    assert one["re"] / ten["re"] == pytest.approx(10, rel=1e-12)
    assert "tf" not in ten


def test_card_corner_factors():
    corners = ngspice.corners()
    typical, slow, fast = (devices.card(10, corners[name]) for name in ("typ_0", "slow_0", "fast_0"))
    assert slow["rbx"] / typical["rbx"] == pytest.approx(1.12)
    assert fast["re"] / typical["re"] == pytest.approx(0.73)
    assert slow["cje"] / typical["cje"] == pytest.approx(1.17)


@pytest.mark.parametrize("text, value", [
    ("'7.13E+00*(4/Nx)**1*vbic_re'", 7.13 * 0.4 * 1.27), ("'.00E-04*(Nx*0.25)'", 0.0), ("-0.42", -0.42),
])
def test_card_expression(text, value):
    assert devices.evaluate(text, {"nx": 10.0, "vbic_re": 1.27}) == pytest.approx(value)


@pytest.mark.parametrize("text", ["'2.08E-13*((temper+273)/300)**0.7'", "'exp(Nx)'", "'Nx*'", "'1/(Nx-10)'"])
def test_card_expression_refused(text):
    with pytest.raises(devices.DeviceError):
        devices.evaluate(text, {"nx": 10.0})


def test_card_missing_resistance():
    with pytest.raises(devices.DeviceError, match="rbi"):
        devices.resistances({"tnom": 27.0, "rbx": 2.9, "re": 2.85}, 0.0)


# bias search

@pytest.mark.parametrize("nx, ic", [(10, 0.4e-3), (2, 3e-3)])
def test_search_reaches_current(nx, ic, tmp_path):
    device = devices.characterise(nx, ic, VCE, "typ_85", tmp_path)
    assert abs(device.ic / ic - 1) <= 1e-3
    (root,) = tmp_path.iterdir()
    assert 3 <= len(list(root.iterdir())) <= devices.SEARCH_STEPS + 3


@pytest.mark.parametrize("reached, ok", [(1.0009e-3, True), (0.9991e-3, True), (1.0011e-3, False), (0.9989e-3, False)])
def test_tolerance_edges(reached, ok):
    assert devices.within(reached, 1e-3) is ok


def test_unreachable_current():
    # Nx = 1 peaks near 5 mA at VCE = 0.45 V
    with pytest.raises(devices.DeviceError, match="out of reach"):
        devices.characterise(1, 6e-3, VCE, "typ_0")


def test_current_below_bracket():
    # 10 fA is below what IB = 10 fA / 1e5 already gives, the base leakage included
    with pytest.raises(devices.DeviceError, match="already above"):
        devices.characterise(1, 1e-14, VCE, "typ_0")


def test_search_out_of_steps(monkeypatch):
    monkeypatch.setattr(devices, "SEARCH_STEPS", 2)
    with pytest.raises(devices.DeviceError, match="2 steps"):
        devices.characterise(NX, IC, VCE, "typ_0")


@pytest.mark.parametrize("nx, ic, vce", [
    (0, IC, VCE), (11, IC, VCE), (2.5, IC, VCE), (True, IC, VCE), (NX, 0.0, VCE), (NX, math.inf, VCE), (NX, IC, -0.1),
])
def test_bad_arguments(nx, ic, vce):
    with pytest.raises(devices.DeviceError):
        devices.characterise(nx, ic, vce, "typ_0")


# failed runs and corners

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints a stored log."""
    def install(log):
        folder = tmp_path / "bin"
        folder.mkdir()
        program = folder / "ngspice"
        program.write_text(f"#!/bin/sh\ncat '{CASES / log}'\n")
        program.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return install


@pytest.mark.parametrize("log, message", [
    ("devices_garbled.out", "garbled"),
    ("devices_no_gm.out", "no line 'gm"),
    ("devices_zero_gm.out", "gm not above zero"),
])
def test_bad_log(fake_ngspice, log, message):
    fake_ngspice(log)
    with pytest.raises(devices.DeviceError, match=message):
        devices.characterise(NX, IC, VCE, "typ_0")


def test_unknown_corner():
    with pytest.raises(devices.DeviceError, match="typ_27"):
        devices.characterise(NX, IC, VCE, "typ_27")


@pytest.mark.parametrize("names", [["typ_0", "nokit_0"], ["nokit_0", "typ_0"], []])
def test_characterise_all_missing_corner(names, tmp_path):
    with pytest.raises(devices.DeviceError):
        devices.characterise_all(NX, IC, VCE, names, tmp_path)
    assert not any(tmp_path.iterdir())


# command line

def test_main(tmp_path, capsys):
    output = tmp_path / "npn13G2.csv"
    assert devices.main(["--nx", "10", "--ic", "1.27e-3", "--vce", "0.45", "--corner", "typ_0", "-o", str(output)]) == 0
    lines = output.read_text().splitlines()
    assert lines[0].startswith("# generated by python -m kiemat.devices --nx 10 --ic 0.00127 --vce 0.45")
    assert lines[1].split(",")[:3] == ["corner", "temp_c", "ic_a"]
    assert len(lines) == 3 and lines[2].startswith("typ_0,0,")
    assert "fT GHz" in capsys.readouterr().out


def test_main_failure(tmp_path, capsys):
    output = tmp_path / "npn13G2.csv"
    assert devices.main(["--nx", "10", "--ic", "1.27e-3", "--vce", "0.45", "--corner", "hot", "-o", str(output)]) == 1
    assert "hot" in capsys.readouterr().err
    assert not output.exists()
