"""Lumped pi model of the kit's inductor2 spiral, the same formulas as models/inductor2.lib."""

import math

from kiemat.partial import GMD_RECTANGLE, MU0

# process (SG13G2 Process Specification, sections 1.1, 1.2, 2.13, 2.14, 2.16, 2.17)
T_NOM_C = 27.0
RS_TM2 = 0.011             # ohm/sq, RSTM2
RS_TM1 = 0.018             # ohm/sq, RSTM1
TC_TM2 = 3.8e-3            # 1/K, TC1RSTM2
TC_TM1 = 3.7e-3            # 1/K, TC1RSTM1
THICK_TM2 = 3.0e-6         # m, TTM2
THICK_TM1 = 2.0e-6         # m, TTM1
R_TOPVIA2 = 1.1            # ohm per via, RTV2
C_TM2_TM1 = 13e-18 / 1e-12  # F/m2, CATOPMET2
EPS_OX = 4.1
EPS_SI = 11.9
RHO_SUB = 0.5              # ohm m, RSBLK (50 ohm cm)

# Oxide below each top metal, as an equivalent thickness at eps_r 4.1: field oxide 400 nm at
# 3.95, ILD0 620 nm effective, Metal1 to Metal5 and their ILDs, TILDTM1, TTM1, TILTM2. The
# PCell blocks fill under the spiral, so the metal levels count as oxide.
OX_BELOW_TM1 = (400e-9 * 4.1 / 3.95 + 620e-9 + 420e-9 + 4 * 540e-9 + 4 * 490e-9 + 850e-9)
OX_BELOW_TM2 = OX_BELOW_TM1 + 2000e-9 + 2800e-9

# Inductance: each turn is a ring of the octagon's area, self term with the GMD of its section (Ruehli's
# 0.2235 (w + t)), and every pair coupled by Maxwell's formula for coaxial circles. K and E are the polynomials
# of Abramowitz and Stegun, Handbook of Mathematical Functions, 17.3.34 and 17.3.36 (error under 2e-8).
RING_SCALE = math.sqrt(2 * math.tan(math.pi / 8) / math.pi)
K_POLY = (1.38629436112, 0.09666344259, 0.03590092383, 0.03742563713, 0.01451196212)
K_LOG = (0.5, 0.12498593597, 0.06880248576, 0.03328355346, 0.00441787012)
E_POLY = (1.0, 0.44325141463, 0.06260601220, 0.04757383546, 0.01736506451)
E_LOG = (0.0, 0.24998368310, 0.09200180037, 0.04069697526, 0.00526449639)
MOST_TURNS = 9

# Loss of the turns at frequency f: R_dc (skin + crowding). The skin term is the field of the trace's own
# current entering from both faces (Dowell's layer formula at half the thickness). The crowding term is the
# eddy loss from the field of the other turns: CROWDING turn_field(n) x^2 / (1 + ROLLOFF x^1.5), x = f / f_crit
# with Kuhn and Ibrahim's f_crit, and turn_field(n) the mean square over the turns of the sum of 1 / (j - k), the
# field of parallel conductors at a pitch. CROWDING and ROLLOFF are fitted to five spirals of the field solve
# with a sixth held out (design document, Spiral model); the roll-off gives the square root of f of a current
# confined to the edges.
CROWDING = 0.0314
ROLLOFF = 0.1697

EPS0 = 8.854187817e-12
F_ANALYSIS = 2.44e9

# PCell drawing grid and the extra 10 nm it adds to every turn
GRID_UM = 0.005
TURN_EXTRA_UM = 0.01
LEAD_UM = 30.0
MARKER_UM = 30.0
TAN_PI_8 = math.sqrt(2.0) - 1.0


def _number(name, value):
    if isinstance(value, bool):
        raise ValueError(f"{name} = {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} = {value!r} is not a finite number")
    return number


def _length(name, value):
    number = _number(name, value)
    if number <= 0.0:
        raise ValueError(f"{name} = {value!r} um must be positive")
    return number


def _turns(value):
    number = _number("nr_r", value)
    if number != int(number):
        raise ValueError(f"nr_r = {value!r} must be a whole number of turns")
    if not 1 <= number <= MOST_TURNS:
        raise ValueError(f"nr_r = {value!r} must be 1 to {MOST_TURNS}, the turns that models/inductor2.lib writes out")
    return int(number)


def _gridfix(x):
    return math.floor(x / GRID_UM + 0.001) * GRID_UM


def _nm(x_um):
    return int(math.floor(x_um * 1000.0 + 0.5))


def _snap(w, s, d):
    return _gridfix(w * 0.5) * 2.0, _gridfix(s), _gridfix(d * 0.5) * 2.0


def min_d(w, s, nr_r):
    """Smallest inner diameter in um that the PCell draws; it silently raises d to this."""
    w, s, _ = _snap(_length("w", w), _length("s", s), 1.0)
    nr_r = _turns(nr_r)
    root2 = math.sqrt(2.0)
    if nr_r == 1:
        return _gridfix((s + 2 * w) * (1 + root2) / 2 + 0.02) * 2
    if nr_r == 2:
        return _gridfix((_gridfix(w / root2 + s / 2) + _gridfix(s * 0.4143) + 0.02 + w)
                        * 2 * (1 + root2) + 0.01)
    return _gridfix(((_gridfix(w / root2 + s / 2) + _gridfix(s * 0.4143)) * 2 + 2 * s + 4 * w)
                    * (1 + root2))


def _turn_diameters(w, s, d, nr_r):
    return [d + 2 * k * (s + w + TURN_EXTRA_UM) for k in range(nr_r)]


def _deck_space_nm(w, s, d, nr_r):
    # The deck takes the smallest turn-to-turn space. Straight sides are exactly s apart, the
    # lower diagonals a little less where the PCell rounds the octagon sides to its grid.
    ratio = 2 * (1 + math.sqrt(2.0))
    inner_sides = [_gridfix(dk / ratio) * 2 for dk in _turn_diameters(w, s, d, nr_r)]
    diagonal_offset = _gridfix(w * 0.4143) + 0.01
    space = _nm(s)
    for k in range(nr_r - 1):
        gap = (_nm(inner_sides[k + 1] / 2) - _nm(inner_sides[k] / 2) + _nm(s)
               - _nm(diagonal_offset))
        space = min(space, int(math.floor(gap / math.sqrt(2.0) + 0.5)))
    return space


def _deck_d_drawn(w, s, d, nr_r):
    # Outer extent of the turns less the turns and spaces, as the kit's LVS deck measures it.
    outer = 2 * _nm((_turn_diameters(w, s, d, nr_r)[-1] + 2 * w) / 2)
    space = _deck_space_nm(w, s, d, nr_r)
    return (outer - 2 * (nr_r - 1) * space - 2 * nr_r * _nm(w)) / 1000.0


def _checked(w, s, d, nr_r):
    w, s, d = _length("w", w), _length("s", s), _length("d", d)
    nr_r = _turns(nr_r)
    w, s, d = _snap(w, s, d)
    if w <= 0.0 or s <= 0.0:
        raise ValueError(f"w = {w} um and s = {s} um vanish on the PCell's grid")
    smallest = min_d(w, s, nr_r)
    if d < smallest - 1e-9:
        raise ValueError(
            f"d = {d:g} um is below the PCell's least inner diameter {smallest:g} um "
            f"for w = {w:g} um, s = {s:g} um, nr_r = {nr_r}; the PCell would draw {smallest:g} um")
    return w, s, d, nr_r


def deck_d(w, s, d, nr_r):
    """Inner diameter in um that the kit's LVS deck reports for the PCell drawn with d."""
    return _deck_d_drawn(*_checked(w, s, d, nr_r))


def pcell_d(w, s, d_deck, nr_r):
    """PCell inner diameter in um that the kit's LVS deck reports as d_deck."""
    w, s = _length("w", w), _length("s", s)
    d_deck = _length("d_deck", d_deck)
    nr_r = _turns(nr_r)
    w, s, _ = _snap(w, s, 1.0)
    smallest = min_d(w, s, nr_r)
    # PCell values sit on a 10 nm grid a little below the deck value. A deck value rounded to
    # 10 nm is still taken, so the nearest within 6 nm wins. With many turns two PCell values can
    # draw the same deck value (139.96 and 140 um at w = 6, nr_r = 6), and the rounder one is taken.
    guess = round((d_deck - 2 * (nr_r - 1) * TURN_EXTRA_UM) / 0.01)
    best = None
    for step in range(guess - 3 * nr_r - 3, guess + 4):
        d = step * 0.01
        if d < smallest - 1e-9:
            continue
        miss = round(abs(_deck_d_drawn(w, s, d, nr_r) - d_deck), 6)
        places = 0 if step % 100 == 0 else 1 if step % 10 == 0 else 2
        if best is None or (miss, places) < best[:2]:
            best = (miss, places, round(d, 2))
    if best is None or best[0] > 0.006:
        raise ValueError(
            f"d_deck = {d_deck:g} um matches no drawable inductor2 with w = {w:g} um, "
            f"s = {s:g} um, nr_r = {nr_r} (least PCell d is {smallest:g} um)")
    return best[2]


def _polynomial(coefficients, x):
    return sum(coefficient * x ** power for power, coefficient in enumerate(coefficients))


def elliptic(m1):
    """Complete elliptic integrals K and E of parameter m = 1 - m1, for 0 < m1 <= 1."""
    if not 0.0 < m1 <= 1.0:
        raise ValueError(f"m1 = {m1!r} is outside (0, 1]")
    log = math.log(1.0 / m1)
    return (_polynomial(K_POLY, m1) + _polynomial(K_LOG, m1) * log,
            _polynomial(E_POLY, m1) + _polynomial(E_LOG, m1) * log)


def ring_self(radius, width, thickness):
    """Self inductance in H of a circular ring of rectangular section, all in m."""
    return MU0 * radius * (math.log(8 * radius / (GMD_RECTANGLE * (width + thickness))) - 2)


def ring_mutual(one, other):
    """Mutual inductance in H of two coaxial coplanar circles of radii one and other (m), Maxwell's formula."""
    if one <= 0 or other <= 0 or one == other:
        raise ValueError(f"rings of radius {one!r} and {other!r} m")
    k = 2 * math.sqrt(one * other) / (one + other)
    first, second = elliptic(((one - other) / (one + other)) ** 2)
    return MU0 * math.sqrt(one * other) * ((2 / k - k) * first - 2 / k * second)


def _skin_factor(resistivity, thickness, freq_hz):
    # both faces of a trace of this thickness, each carrying half the current: Dowell's layer formula
    if freq_hz <= 0.0:
        return 1.0
    depth = math.sqrt(resistivity / (math.pi * MU0 * freq_hz))
    x = thickness / (2 * depth)
    return x * (math.sinh(2 * x) + math.sin(2 * x)) / (math.cosh(2 * x) - math.cos(2 * x))


def turn_field(turns):
    """Mean over the turns of (sum over the other turns j of 1 / (j - k)) squared."""
    turns = _turns(turns)
    return sum(sum(1.0 / (j - k) for j in range(turns) if j != k) ** 2 for k in range(turns)) / turns


class Spiral:
    """inductor2 drawn with width w, space s, inner diameter d (um, PCell values) and nr_r turns."""

    def __init__(self, w, s, d, nr_r, crowding=CROWDING, rolloff=ROLLOFF):
        self.w, self.s, self.d, self.nr_r = _checked(w, s, d, nr_r)
        self.crowding = _number("crowding", crowding)
        self.rolloff = _number("rolloff", rolloff)
        if self.crowding < 0.0 or self.rolloff < 0.0:
            raise ValueError(f"crowding = {crowding!r} and rolloff = {rolloff!r} must not be negative")

    @classmethod
    def from_deck(cls, w, s, d_deck, nr_r, crowding=CROWDING, rolloff=ROLLOFF):
        return cls(w, s, pcell_d(w, s, d_deck, nr_r), nr_r, crowding, rolloff)

    def __repr__(self):
        return f"Spiral(w={self.w:g}, s={self.s:g}, d={self.d:g}, nr_r={self.nr_r})"

    # geometry, um
    @property
    def d_out(self):
        return _turn_diameters(self.w, self.s, self.d, self.nr_r)[-1] + 2 * self.w

    @property
    def deck_d(self):
        return _deck_d_drawn(self.w, self.s, self.d, self.nr_r)

    @property
    def box_um(self):
        # the IND marker and fill blocks reach 30 um past the turns, the leads 1 um below
        side = self.d_out + 2 * MARKER_UM + TURN_EXTRA_UM * 2
        return round(side, 3), round(side + 1.0, 3)

    @property
    def tm2_length_um(self):
        # centre lines of the octagonal turns, less the gap where a TopMetal1 bridge takes over at each crossing
        length = 8 * TAN_PI_8 * sum(dk + self.w for dk in
                                    _turn_diameters(self.w, self.s, self.d, self.nr_r))
        if self.nr_r == 1:
            length += 2 * self._lead_um
        return length - (self.nr_r - 1) * self._bridge_um

    @property
    def tm1_length_um(self):
        # two underpass leads and one bridge per crossing
        if self.nr_r == 1:
            return 0.0
        return 2 * self._lead_um + (self.nr_r - 1) * self._bridge_um

    @property
    def _bridge_um(self):
        return 2 * math.sqrt(2.0) * self.w + 2.243 * self.s + 0.04

    @property
    def _lead_um(self):
        return LEAD_UM + (self.nr_r - 1) * (self.w + self.s) + self.w / 2

    @property
    def via_landings(self):
        return 0 if self.nr_r == 1 else 2 * self.nr_r

    @property
    def vias_per_landing(self):
        side = int(round((self.w + 0.06) / 1.96 - 0.5))
        return side * side

    @property
    def crossings(self):
        return 3 * (self.nr_r - 1)

    # elements
    def ring_radii(self):
        """Radius in m of the circle of each turn's area, the turn's centre line as the octagon."""
        return [RING_SCALE * (dk + self.w) * 1e-6 for dk in _turn_diameters(self.w, self.s, self.d, self.nr_r)]

    def inductance(self):
        radii = self.ring_radii()
        total = sum(ring_self(radius, self.w * 1e-6, THICK_TM2) for radius in radii)
        for first in range(len(radii)):
            for second in range(first + 1, len(radii)):
                total += 2 * ring_mutual(radii[first], radii[second])
        return total

    def _parts(self, freq_hz):
        # TopMetal2 turns, and the TopMetal1 leads and bridges with their TopVia2 landings, at 27 C
        x = freq_hz / self.crowding_frequency()
        crowding = self.crowding * turn_field(self.nr_r) * x * x / (1 + self.rolloff * x ** 1.5)
        top = (RS_TM2 * self.tm2_length_um / self.w
               * (_skin_factor(RS_TM2 * THICK_TM2, THICK_TM2, freq_hz) + crowding))
        under = (RS_TM1 * self.tm1_length_um / self.w
                 * _skin_factor(RS_TM1 * THICK_TM1, THICK_TM1, freq_hz))
        if self.via_landings:
            under += R_TOPVIA2 * self.via_landings / self.vias_per_landing
        return top, under

    def crowding_frequency(self):
        w, s = self.w * 1e-6, self.s * 1e-6
        return 3.1 / (2 * math.pi * MU0) * (w + s) / w ** 2 * RS_TM2

    def resistance(self, freq_hz=F_ANALYSIS, temp_c=T_NOM_C):
        freq_hz = _number("freq_hz", freq_hz)
        temp_c = _number("temp_c", temp_c)
        if freq_hz < 0.0:
            raise ValueError(f"freq_hz = {freq_hz!r} must not be negative")
        if temp_c <= -273.15:
            raise ValueError(f"temp_c = {temp_c!r} is below absolute zero")
        # The skin and crowding factors are taken at 27 C and the whole resistance then follows
        # the metal's coefficient. At 2.44 GHz this overstates the rise with temperature a little.
        top, under = self._parts(freq_hz)
        delta = temp_c - T_NOM_C
        return top * (1 + TC_TM2 * delta) + under * (1 + TC_TM1 * delta)

    @property
    def metal_area(self):
        return (self.tm2_length_um + self.tm1_length_um) * self.w * 1e-12

    @property
    def cox(self):
        w = self.w * 1e-6
        return EPS0 * EPS_OX * w * 1e-6 * (self.tm2_length_um / OX_BELOW_TM2
                                           + self.tm1_length_um / OX_BELOW_TM1)

    @property
    def substrate_depth(self):
        # parallel-plate depth equal to a disc of the spiral's footprint on a half space
        footprint = 2 * TAN_PI_8 * (self.d_out * 1e-6) ** 2
        radius = math.sqrt(footprint / math.pi)
        return math.pi * radius / 4

    @property
    def csub(self):
        return self.metal_area / 2 * EPS0 * EPS_SI / self.substrate_depth

    @property
    def rsub(self):
        return 2 * RHO_SUB * self.substrate_depth / self.metal_area

    @property
    def cp(self):
        return self.crossings * (self.w * 1e-6) ** 2 * C_TM2_TM1

    # one-port seen at p with m and sub grounded, as the ngspice .ac test drives it
    def impedance(self, freq_hz=F_ANALYSIS, temp_c=T_NOM_C, shunt=True):
        omega = 2 * math.pi * _number("freq_hz", freq_hz)
        if omega <= 0.0:
            raise ValueError("impedance needs a positive frequency")
        series = self.resistance(freq_hz, temp_c) + 1j * omega * self.inductance()
        admittance = 1 / series + 1j * omega * self.cp
        if shunt:
            substrate = 1 / (1 / self.rsub + 1j * omega * self.csub)
            admittance += 1 / (1 / (1j * omega * self.cox / 2) + substrate)
        return 1 / admittance

    def effective_inductance(self, freq_hz=F_ANALYSIS, temp_c=T_NOM_C):
        return self.impedance(freq_hz, temp_c).imag / (2 * math.pi * freq_hz)

    def quality(self, freq_hz=F_ANALYSIS, temp_c=T_NOM_C):
        z = self.impedance(freq_hz, temp_c)
        return z.imag / z.real

    def spice_params(self):
        """Instance parameters for the inductor2 subcircuit, d as the deck reports it."""
        return {"w": f"{self.w:g}u", "s": f"{self.s:g}u", "d": f"{self.deck_d:.3f}u",
                "nr_r": str(self.nr_r)}

