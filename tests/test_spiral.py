"""Spiral pi model: hand figures, the ngspice copy, and the kit's LVS deck."""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

import numpy as np
from scipy import special

from kiemat import coupling, partial
from kiemat.spiral import Spiral, deck_d, elliptic, min_d, pcell_d, ring_mutual, turn_field

LIBRARY = Path(__file__).resolve().parents[1] / "models" / "inductor2.lib"
F0 = 2.44e9

# The kit's LVS deck (run_lvs.py --net_only on the lone PCell, KLayout 0.30.8) reported these d
# values, and the cell boxes are those of the drawn PCell. (w, s, d, nr_r) in um.
DECK = [
    ((8.0, 2.1, 140.0, 3), 140.040, (256.46, 257.46)),
    ((12.0, 2.1, 200.0, 2), 200.026, (312.24, 313.24)),
    ((6.0, 2.1, 200.0, 4), 200.102, (320.68, 321.68)),
]


def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.cir").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "run.cir"], cwd=folder, capture_output=True, text=True, timeout=120,
        env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def printed(output, name):
    match = re.search(rf"^{re.escape(name)} = ([-+0-9.eE]+)", output, re.MULTILINE)
    assert match, output
    return float(match.group(1))


def instance(spiral, shunt):
    params = spiral.spice_params()
    return (f"X1 p 0 0 inductor2 w={params['w']} s={params['s']} d={params['d']} "
            f"nr_r={params['nr_r']} shunt={shunt}")


def spice_impedance(folder, spiral, temp_c, shunt=1):
    output = ngspice(folder, f"""* inductor2 one-port at {F0:g} Hz
.include {LIBRARY}
V1 p 0 dc 0 ac 1
{instance(spiral, shunt)}
.options temp={temp_c}
.control
set numdgt=10
ac lin 1 {F0:g} {F0:g}
let z = -v(p)/i(v1)
print real(z) imag(z)
.endc
.end
""")
    return complex(printed(output, "real(z)"), printed(output, "imag(z)"))


def spice_resistance(folder, spiral, temp_c):
    # 1 A into p with m grounded and no shunt: V(p) is the series resistance
    output = ngspice(folder, f"""* inductor2 series resistance
.include {LIBRARY}
I1 0 p dc 1
{instance(spiral, 0)}
.options temp={temp_c}
.control
set numdgt=10
op
print v(p)
.endc
.end
""")
    return printed(output, "v(p)")


def spice_noise(folder, spiral, temp_c):
    # 1 A ac into p with m and sub grounded and no shunt: the noise at p is the spiral's own
    output = ngspice(folder, f"""* inductor2 output noise
.include {LIBRARY}
I1 0 p dc 0 ac 1
{instance(spiral, 0)}
.options temp={temp_c}
.control
set num_threads=1
set numdgt=10
noise v(p) I1 lin 1 {F0:g} {F0:g}
print onoise_spectrum
.endc
.end
""")
    # tc1 counts from TNOM, which the model takes as 27 C
    assert f"TEMP = {temp_c:.6f} and TNOM = 27.000000" in output, output
    return printed(output, "onoise_spectrum")


def test_elliptic_polynomials_against_scipy():
    for m1 in (1e-6, 0.003, 0.05, 0.3, 0.7, 1.0):
        first, second = elliptic(m1)
        assert first == pytest.approx(special.ellipk(1 - m1), abs=3e-8)
        assert second == pytest.approx(special.ellipe(1 - m1), abs=3e-8)
    for m1 in (0.0, -0.1, 1.1):
        with pytest.raises(ValueError):
            elliptic(m1)


def test_ring_mutual_is_symmetric_and_falls_with_distance():
    assert ring_mutual(80e-6, 100e-6) == pytest.approx(ring_mutual(100e-6, 80e-6), rel=1e-12, abs=0)
    assert ring_mutual(80e-6, 90e-6) > ring_mutual(80e-6, 100e-6) > 0
    with pytest.raises(ValueError):
        ring_mutual(80e-6, 80e-6)


def test_inductance_against_hand_calculation():
    # w 8, s 2.1, d 160, 3 turns: centre lines 168, 188.22 and 208.44 um across the flats; the circles of the
    # same area have 0.51351 times that, radii 86.27, 96.65 and 107.04 um. Rings with the GMD 0.2235 (8 + 3) um:
    # 0.3943, 0.4556 and 0.5183 nH; Maxwell's formula with scipy's K and E: 0.2597 (1-2), 0.1980 (1-3) and
    # 0.3028 nH (2-3). L = 1.3682 + 2 x 0.7606 = 2.8893 nH
    mu0 = 4e-7 * math.pi
    radii = [math.sqrt(2 * math.tan(math.pi / 8) / math.pi) * diameter * 1e-6 for diameter in (168, 188.22, 208.44)]
    rings = sum(mu0 * a * (math.log(8 * a / (0.2235 * 11e-6)) - 2) for a in radii)

    def maxwell(a, b):
        m = 4 * a * b / (a + b) ** 2
        k = math.sqrt(m)
        return mu0 * math.sqrt(a * b) * ((2 / k - k) * special.ellipk(m) - 2 / k * special.ellipe(m))

    pairs = maxwell(radii[0], radii[1]) + maxwell(radii[0], radii[2]) + maxwell(radii[1], radii[2])
    hand = rings + 2 * pairs
    assert hand == pytest.approx(2.8893e-9, rel=1e-4, abs=0)
    assert Spiral(8, 2.1, 160, 3).inductance() == pytest.approx(hand, rel=1e-6, abs=0)


def test_inductance_against_filament_turns():
    # Second method: the octagons' centre lines as straight filaments, each side's self term by Ruehli's bar and
    # every other side by the Neumann integral (kiemat.partial and kiemat.coupling)
    for geometry in [(6, 2.1, 100, 3), (8, 2.1, 170, 4), (4, 2.1, 80, 2), (12, 2.1, 180, 3)]:
        spiral = Spiral(*geometry)
        sides = []
        for loop in coupling.turn_loops(spiral):
            sides += [(loop[k], loop[(k + 1) % len(loop)]) for k in range(len(loop))]
        starts = np.array([a for a, _ in sides]) * 1e-6
        ends = np.array([b for _, b in sides]) * 1e-6
        total = 0.0
        for index in range(len(sides)):
            length = np.linalg.norm(ends[index] - starts[index]) * 1e6
            total += partial.self_partial(length, spiral.w, 3.0)
            others = [other for other in range(len(sides)) if other != index]
            total += coupling._neumann(starts[index:index + 1], ends[index:index + 1], starts[others], ends[others],
                                       64, 16)[0]
        assert spiral.inductance() == pytest.approx(total, rel=0.03, abs=0), geometry


@pytest.mark.xfail(strict=True, reason="modified Wheeler, like the current sheet, reads 5 to 12% over the filament "
                   "sum and the field solve for the PCell's symmetric octagons (design document, Spiral model)")
def test_inductance_against_modified_wheeler():
    # Mohan et al., modified Wheeler, octagon: K1 = 2.25, K2 = 3.55
    for geometry in [(6, 2.1, 100, 3), (8, 2.1, 170, 4), (4, 2.1, 80, 2)]:
        spiral = Spiral(*geometry)
        d_avg = (spiral.d + spiral.d_out) / 2 * 1e-6
        fill = (spiral.d_out - spiral.d) / (spiral.d_out + spiral.d)
        wheeler = 2.25 * 4e-7 * math.pi * spiral.nr_r ** 2 * d_avg / (1 + 3.55 * fill)
        assert spiral.inductance() == pytest.approx(wheeler, rel=0.03, abs=0), geometry


def test_turn_field_by_hand():
    # one turn feels nothing; two: 1 each; three: 1.5 and 0 and 1.5 squared over three
    assert [turn_field(turns) for turns in (1, 2, 3)] == pytest.approx([0.0, 1.0, 1.5], abs=1e-12)
    # four: (1 + 1/2 + 1/3) and (1/2) twice each, squared over four
    assert turn_field(4) == pytest.approx((2 * (11 / 6) ** 2 + 2 * 0.25) / 4, rel=1e-12, abs=0)


def test_resistance_and_q_at_band_centre_by_hand():
    # w 8, s 2.1, d 160, 3 turns at 2.44 GHz and 27 C
    # TopMetal2: 1816.4 um over 8 um at 11 mohm/sq, 2.4975 ohm; Dowell at t / (2 delta) = 3 / (2 x 1.8502) = 0.8107,
    # 1.0377; f_crit 0.6816 GHz, x = 3.580, crowding 0.0314 x 1.5 x 12.816 / (1 + 0.1697 x 6.774) = 0.2808
    top = 2.4975 * (1.0377 + 0.2808)
    # TopMetal1 163.15 um over 8 um at 18 mohm/sq, 0.3671 ohm, Dowell 1.0063; six landings of 16 vias at 1.1 ohm
    under = 0.3671 * 1.0063 + 6 * 1.1 / 16
    hand = top + under
    assert hand == pytest.approx(4.0750, abs=5e-4)
    spiral = Spiral(8, 2.1, 160, 3)
    assert spiral.resistance(F0) == pytest.approx(hand, rel=0.01, abs=0)
    # metal Q = 2 pi 2.44 GHz x 2.8893 nH / 4.0750 ohm = 10.87
    assert 2 * math.pi * F0 * spiral.inductance() / spiral.resistance(F0) == pytest.approx(10.87, rel=0.01, abs=0)


def test_dc_resistance_against_hand_calculation():
    # TopMetal2: centre lines of the three octagons, 8 tan(22.5 deg) (d_k + w), less the two crossings' gaps
    tm2 = 8 * math.tan(math.pi / 8) * ((160 + 8) + (180.22 + 8) + (200.44 + 8)) - 2 * (2 * math.sqrt(2) * 8 + 2.243 * 2.1 + 0.04)
    # TopMetal1: two leads of 30 + 2 (w + s) + w/2, two bridges of 2 sqrt2 w + 2.243 s + 0.04
    tm1 = 2 * (30 + 2 * 10.1 + 4) + 2 * (2 * math.sqrt(2) * 8 + 2.243 * 2.1 + 0.04)
    # TopVia2: six landings of 4 x 4 vias at 1.1 ohm
    hand = 0.011 * tm2 / 8 + 0.018 * tm1 / 8 + 6 * 1.1 / 16
    assert hand == pytest.approx(3.277, abs=2e-3)
    assert Spiral(8, 2.1, 160, 3).resistance(0.0, 27.0) == pytest.approx(hand, rel=1e-4, abs=0)


@pytest.mark.parametrize("temp_c", [27.0, 85.0])
def test_noise_against_hand_calculation(tmp_path, temp_c):
    # w 8, s 2.1, d 160, 3 turns: lengths in um as in the DC test
    # TopMetal2: centre lines of the three octagons, 8 tan(22.5 deg) (d_k + w), less the two crossings' gaps
    tm2 = 8 * math.tan(math.pi / 8) * ((160 + 8) + (180.22 + 8) + (200.44 + 8)) - 2 * (2 * math.sqrt(2) * 8 + 2.243 * 2.1 + 0.04)
    tm1 = 2 * (30 + 2 * 10.1 + 4) + 2 * (2 * math.sqrt(2) * 8 + 2.243 * 2.1 + 0.04)
    mu0 = 4e-7 * math.pi

    # TopMetal2, 3 um at 11 mohm/sq: the skin from both faces and the crowding of the other two turns
    depth_tm2 = math.sqrt(0.011 * 3e-6 / (math.pi * mu0 * F0))
    half = 3e-6 / (2 * depth_tm2)
    skin_tm2 = half * (math.sinh(2 * half) + math.sin(2 * half)) / (math.cosh(2 * half) - math.cos(2 * half))
    f_crit = 3.1 / (2 * math.pi * mu0) * (8e-6 + 2.1e-6) / 8e-6 ** 2 * 0.011
    x = F0 / f_crit
    crowding = 0.0314 * 1.5 * x * x / (1 + 0.1697 * x ** 1.5)
    assert (skin_tm2, crowding) == (pytest.approx(1.0377, abs=2e-4), pytest.approx(0.2808, abs=2e-4))

    # TopMetal1, 2 um at 18 mohm/sq: skin effect
    depth_tm1 = math.sqrt(0.018 * 2e-6 / (math.pi * mu0 * F0))
    half = 2e-6 / (2 * depth_tm1)
    skin_tm1 = half * (math.sinh(2 * half) + math.sin(2 * half)) / (math.cosh(2 * half) - math.cos(2 * half))
    assert skin_tm1 == pytest.approx(1.0063, abs=2e-4)

    # series R, TC1 3800 ppm/K on TopMetal2, 3700 ppm/K on TopMetal1 and its TopVia2 landings
    def resistance(temp):
        rise = temp - 27
        top = 0.011 * tm2 / 8 * (skin_tm2 + crowding) * (1 + 3.8e-3 * rise)
        under = (0.018 * tm1 / 8 * skin_tm1 + 6 * 1.1 / 16) * (1 + 3.7e-3 * rise)
        return top + under

    assert resistance(27) == pytest.approx(4.0750, abs=2e-3)
    spiral = Spiral(8, 2.1, 160, 3)
    assert spiral.resistance(F0, temp_c) == pytest.approx(resistance(temp_c), rel=1e-6, abs=0)

    # Cp of six 8 x 8 um crossings at 13 aF/um2 across R and the 2.889 nH: Re Z gains 0.7%
    omega = 2 * math.pi * F0
    cp = 6 * 8 * 8 * 13e-18

    def real_z(temp):
        return (1 / (1 / (resistance(temp) + 1j * omega * 2.8893e-9) + 1j * omega * cp)).real

    assert real_z(temp_c) / resistance(temp_c) - 1 == pytest.approx(0.0068, abs=3e-4)

    def hand(noise_temp, resistor_temp):
        return 4 * 1.380649e-23 * (noise_temp + 273.15) * real_z(resistor_temp)

    # Compared as ratios: pytest.approx's default abs of 1e-12 would pass any V2/Hz, even 0.
    noise = spice_noise(tmp_path, spiral, temp_c)
    assert noise > 0
    assert abs(noise ** 2 / hand(temp_c, temp_c) - 1) < 0.02

    # a factor 2 or the other temperature in kT, in R or in both would show
    other = 85.0 if temp_c == 27.0 else 27.0
    for wrong in (2 * hand(temp_c, temp_c), hand(temp_c, temp_c) / 2, hand(other, other),
                  hand(other, temp_c), hand(temp_c, other)):
        assert abs(noise ** 2 / wrong - 1) > 0.02


@pytest.mark.parametrize("geometry", [(8.0, 2.1, 100.0, 2), (10.0, 2.1, 160.0, 4),
                                      (12.0, 2.1, 200.0, 3)])
def test_python_matches_ngspice(tmp_path, geometry):
    spiral = Spiral(*geometry)
    omega = 2 * math.pi * F0
    for temp_c in (27.0, 85.0):
        z = spice_impedance(tmp_path / f"ac{temp_c:g}", spiral, temp_c)
        assert z.imag / omega == pytest.approx(spiral.effective_inductance(F0, temp_c), rel=0.02, abs=0)
        assert z.imag / z.real == pytest.approx(spiral.quality(F0, temp_c), rel=0.02, abs=0)


def test_shunt_branch_matches_ngspice(tmp_path):
    # the 2% on L and Q hardly sees the oxide and substrate branch, so compare it on its own
    spiral = Spiral(10.0, 2.1, 160.0, 4)
    with_shunt = spice_impedance(tmp_path / "with", spiral, 27.0, shunt=1)
    without = spice_impedance(tmp_path / "without", spiral, 27.0, shunt=0)
    branch = 1 / with_shunt - 1 / without
    expected = 1 / spiral.impedance(F0, 27.0) - 1 / spiral.impedance(F0, 27.0, shunt=False)
    assert abs(branch - expected) < 1e-3 * abs(expected)
    omega = 2 * math.pi * F0
    alone = 1 / (2 / (1j * omega * spiral.cox) + 1 / (1 / spiral.rsub + 1j * omega * spiral.csub))
    assert expected == pytest.approx(alone, rel=1e-9, abs=0)


@pytest.mark.parametrize("geometry", [(8.0, 2.1, 140.0, 3), (12.0, 2.1, 200.0, 2),
                                      (8.0, 2.1, 60.0, 1)])
def test_resistance_follows_temperature(tmp_path, geometry):
    spiral = Spiral(*geometry)
    low, high = 0.0037 * 58, 0.0038 * 58
    for freq_hz in (0.0, F0):
        rise = spiral.resistance(freq_hz, 85.0) / spiral.resistance(freq_hz, 27.0) - 1
        assert low - 1e-9 <= rise <= high + 1e-9
    cold = spice_resistance(tmp_path / "cold", spiral, 27.0)
    hot = spice_resistance(tmp_path / "hot", spiral, 85.0)
    assert cold == pytest.approx(spiral.resistance(F0, 27.0), rel=1e-6, abs=0)
    assert hot == pytest.approx(spiral.resistance(F0, 85.0), rel=1e-6, abs=0)
    assert low - 1e-6 <= hot / cold - 1 <= high + 1e-6


@pytest.mark.parametrize("geometry, reported, box", DECK)
def test_deck_diameter(geometry, reported, box):
    w, s, d, nr_r = geometry
    assert deck_d(w, s, d, nr_r) == pytest.approx(reported, abs=5e-4)
    assert pcell_d(w, s, reported, nr_r) == pytest.approx(d, abs=1e-9)
    spiral = Spiral.from_deck(w, s, reported, nr_r)
    assert (spiral.d, spiral.deck_d) == (pytest.approx(d), pytest.approx(reported, abs=5e-4))
    assert spiral.box_um == pytest.approx(box, abs=1e-3)


def test_pcell_raises_small_diameters():
    # PCell d = 100 at w = 8, nr_r = 3 is drawn at the least diameter, off the 10 nm grid
    assert min_d(8, 2.1, 3) == pytest.approx(123.965)
    with pytest.raises(ValueError, match="least inner diameter 123.965"):
        Spiral(8, 2.1, 100, 3)
    with pytest.raises(ValueError, match="matches no drawable"):
        pcell_d(8, 2.1, 110.0, 3)


@pytest.mark.parametrize("args", [
    (-8, 2.1, 160, 3), (0, 2.1, 160, 3), (8, 0, 160, 3), (8, 2.1, -160, 3), (8, 2.1, 0, 3),
    (8, 2.1, 160, 0), (8, 2.1, 160, -1), (8, 2.1, 160, 2.5), ("eight", 2.1, 160, 3),
    (8, None, 160, 3), (8, 2.1, float("nan"), 3), (8, 2.1, float("inf"), 3), (True, 2.1, 160, 3),
    (8, 2.1, "160u", 3), (8, 2.1, 160, "three"),
])
def test_bad_input_raises(args):
    with pytest.raises(ValueError):
        Spiral(*args)
    with pytest.raises(ValueError):
        deck_d(*args)


def test_bad_conditions_raise():
    spiral = Spiral(8, 2.1, 160, 3)
    for freq_hz, temp_c in ((-1.0, 27.0), ("fast", 27.0), (F0, "hot"), (F0, -300.0)):
        with pytest.raises(ValueError):
            spiral.resistance(freq_hz, temp_c)
    with pytest.raises(ValueError):
        pcell_d(8, 2.1, -5, 3)


def test_pcell_diameter_takes_the_rounder_of_two():
    # 139.96 and 140 um both draw a deck d of 140.13 um at w = 6, nr_r = 6
    assert deck_d(6, 2.1, 139.96, 6) == pytest.approx(deck_d(6, 2.1, 140.0, 6), abs=1e-9)
    assert pcell_d(6, 2.1, 140.13, 6) == 140.0
    # a deck value that only 140.04 draws keeps it
    assert pcell_d(6, 2.1, deck_d(6, 2.1, 140.04, 6), 6) == pytest.approx(140.04, abs=1e-9)
