"""ngspice benches of the input stage alone: its input admittance, its noise figure, and ngspice's noise parameters.

The stage is Q1 (npn13G2) with Le from its emitter to ground and Cex from base to emitter, under a cascode Q2 of
the same size whose collector goes to VCC. Q1's base is fed by a DC current source, and Q2's base sits on a DC
source that each deck trims with a few operating points until Q1's VCE is the one asked for. Each call runs in
a fresh folder under the one it is given (ngspice.RUNS when none is).
"""

import math
import numbers
import tempfile
from pathlib import Path

from kiemat import ngspice
from kiemat.noise import BOLTZMANN, T0

Z0 = 50.0
KELVIN = 273.15

# bias trim of Q2's base
BIAS_STEPS = 5
VBE_GUESS = 0.85
VCE_TOLERANCE = 1e-4

# A 1 uF block has -65 uohm of reactance at 2.44 GHz. The benches still take it out of the source
# reactance they place, so the source the base sees is exactly 1/Ys.
DC_BLOCK = 1e-6

# ngspice floors Rn at 1e-30 ohm when no noise reaches port 2, and its SOpt then means nothing
RN_FLOOR = 1e-20

# ngspice's NFmin, SOpt and Rn are tied together by its NF at port 1; a reading of SOpt with the wrong
# sense breaks that tie by far more than this
PORT_NF_TOLERANCE_DB = 0.01


class StageError(Exception):
    pass


# arguments

def _positive(name, value, zero=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise StageError(f"{name} = {value!r} is not a finite number")
    if value < 0 or (value == 0 and not zero):
        raise StageError(f"{name} = {value!r} must be {'zero or ' if zero else ''}positive")
    return float(value)


def _stage_arguments(nx, ib, vce, cex, le, corner):
    if isinstance(nx, bool) or not isinstance(nx, numbers.Integral) or nx < 1:
        raise StageError(f"nx = {nx!r} is not a positive emitter count")
    if not isinstance(corner, ngspice.Corner):
        raise StageError(f"corner {corner!r} is not an ngspice.Corner")
    return int(nx), _positive("ib", ib), _positive("vce", vce), _positive("cex", cex, True), _positive("le", le, True)


def _listed(name, items):
    try:
        return list(items)
    except TypeError:
        raise StageError(f"{name} is not a sequence: {items!r}") from None


def _admittance(value):
    if isinstance(value, (bool, str)) or not isinstance(value, numbers.Number):
        raise StageError(f"source admittance {value!r} is not a number")
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)) or value.real <= 0:
        raise StageError(f"source admittance {value} S needs a finite, positive conductance")
    return value


# deck

def _stage_lines(nx, cex, le):
    lines = [
        f"XQ1 q1c base emit 0 npn13G2 Nx={nx}",
        "Vq1 coll q1c dc 0",
        f"XQ2 out cas coll 0 npn13G2 Nx={nx}",
        f"Le emit 0 {le:.12g}" if le > 0 else "Vle emit 0 dc 0",
    ]
    if cex > 0:
        lines.append(f"Cex base emit {cex:.12g}")
    return lines


def _deck(title, corner, nx, ib, vce, cex, le, circuit, analysis):
    head = [title, *corner.libraries(), f".temp {corner.temp:g}"]
    head += [f".param {name}={value}" for name, value in corner.params]
    bias = [
        f"Ibias 0 base dc {ib:.12g}",
        f"Vcas cas 0 dc {vce + VBE_GUESS:.12g}",
        f"Vcc vcc 0 dc {corner.vdd:.12g}",
    ]

    # Q2's base moves by the VCE error at each step, since Q2's VBE barely changes with it
    control = [
        ".control",
        "set num_threads=1",
        f"let vce_target = {vce:.12g}",
        f"repeat {BIAS_STEPS}",
        "op",
        "let vcas_next = v(cas) + vce_target - (v(coll) - v(emit))",
        "alter vcas dc = vcas_next",
        "end",
        "op",
        "let q1_vce = v(coll) - v(emit)",
        "let q1_ic = i(vq1)",
        "let q2_vbase = v(cas)",
        "print q1_vce q1_ic q2_vbase",
    ]
    return "\n".join([*head, *bias, *_stage_lines(nx, cex, le), *circuit, *control, *analysis,
                      "quit", ".endc", ".end", ""])


def _run(text, folder, corner, wanted, vce):
    wanted = ("q1_vce", "q1_ic", "q2_vbase", *wanted)
    try:
        result = ngspice.execute(text, folder, corner.temp, wanted)
    except (ngspice.SimulationError, OSError) as error:
        raise StageError(str(error)) from error
    for name in wanted:
        if name not in result.every or name not in result.figures:
            raise StageError(f"no line '{name} = number' was printed; see {Path(folder) / 'run.log'}")
    error = result.figures["q1_vce"] - vce
    if not abs(error) <= VCE_TOLERANCE:
        raise StageError(f"Q1's VCE is {result.figures['q1_vce']:.6g} V after {BIAS_STEPS} bias steps, "
                         f"not {vce:g} V; see {Path(folder) / 'run.log'}")
    return result


def _folder(stem, corner, folder):
    """A fresh run folder under folder, or under ngspice.RUNS when none is given."""
    root = Path(folder) if folder is not None else ngspice.RUNS
    try:
        root.mkdir(parents=True, exist_ok=True)
        return Path(tempfile.mkdtemp(prefix=f"{stem}-{corner.name}-", dir=root))
    except OSError as error:
        raise StageError(f"no run folder under {root}: {error}") from error


def _frequency(freq):
    return _positive("frequency", freq)


# benches

def input_admittance(nx, ib, vce, cex, le, corner, freqs, folder=None) -> list[complex]:
    """Yin at Q1's base (S) at each frequency, from a unit AC current into the base with Q2's collector at VCC."""
    nx, ib, vce, cex, le = _stage_arguments(nx, ib, vce, cex, le, corner)
    freqs = [_frequency(freq) for freq in _listed("freqs", freqs)]
    if not freqs:
        raise StageError("no frequencies given")

    circuit = ["Iac 0 base dc 0 ac 1", "Vout out vcc dc 0"]
    analysis = []
    for freq in freqs:
        analysis += [
            f"ac lin 1 {freq:.12g} {freq:.12g}",
            "let yin = 1 / v(base)",
            "let yin_hz = real(frequency)",
            "let yin_re = real(yin)",
            "let yin_im = imag(yin)",
            "print yin_hz yin_re yin_im",
        ]
    folder = _folder("stage_ac", corner, folder)
    text = _deck("Kiemat input stage: admittance at Q1's base", corner, nx, ib, vce, cex, le, circuit, analysis)
    every = _run(text, folder, corner, ("yin_hz", "yin_re", "yin_im"), vce).every

    where = f"see {folder / 'run.log'}"
    if any(len(every[name]) != len(freqs) for name in ("yin_hz", "yin_re", "yin_im")):
        raise StageError(f"{len(freqs)} frequencies asked for, but the admittance lines do not match; {where}")
    for asked, printed in zip(freqs, every["yin_hz"]):
        if not math.isclose(asked, printed, rel_tol=1e-8):
            raise StageError(f"admittance printed at {printed:g} Hz where {asked:g} Hz was asked for; {where}")
    return [complex(real, imag) for real, imag in zip(every["yin_re"], every["yin_im"])]


def _source_lines(ys, freq):
    """Vsrc behind Zs = 1/Ys, as a noiseless resistor and one ideal L or C, into Q1's base."""
    zs = 1 / ys
    omega = 2 * math.pi * freq
    lines = ["Vsrc src 0 dc 0 ac 1", f"Rsrc src s1 {zs.real:.12g} noisy=0"]
    if zs.imag < 0:
        lines.append(f"Csrc s1 base {-1 / (omega * zs.imag):.12g}")
    else:
        reactance = zs.imag + 1 / (omega * DC_BLOCK)
        lines += [f"Lsrc s1 s2 {reactance / omega:.12g}", f"Cblock s2 base {DC_BLOCK:g}"]
    return zs.real, lines


def noise_figures(nx, ib, vce, cex, le, corner, freq, admittances, folder=None) -> list[float]:
    """NF (dB, source at 290 K) of the stage at freq for each source admittance Ys (S), one ngspice run each."""
    nx, ib, vce, cex, le = _stage_arguments(nx, ib, vce, cex, le, corner)
    freq = _frequency(freq)
    admittances = [_admittance(ys) for ys in _listed("admittances", admittances)]
    if not admittances:
        raise StageError("no source admittances given")

    # The circuit sits at the corner temperature while the source is referred to 290 K, so Rsrc and the
    # load are noiseless and the source noise is put back in the NF.
    folder = _folder("stage_noise", corner, folder)
    found = []
    for number, ys in enumerate(admittances):
        resistance, circuit = _source_lines(ys, freq)
        circuit.append(f"Rload out vcc {Z0:g} noisy=0")
        analysis = [
            f"noise v(out) vsrc lin 1 {freq:.12g} {freq:.12g}",
            "let vin_hz = real(frequency)",
            "let vin_density = inoise_spectrum",
            "print vin_hz vin_density",
        ]
        title = f"Kiemat input stage: noise figure at Ys = {ys.real:.6g}{ys.imag:+.6g}j S"
        text = _deck(title, corner, nx, ib, vce, cex, le, circuit, analysis)
        run_folder = folder / f"source{number}"
        run_folder.mkdir()
        figures = _run(text, run_folder, corner, ("vin_hz", "vin_density"), vce).figures
        if not math.isclose(figures["vin_hz"], freq, rel_tol=1e-8):
            raise StageError(f"noise printed at {figures['vin_hz']:g} Hz, not {freq:g} Hz; see {run_folder}")
        density = figures["vin_density"]
        if density < 0:
            raise StageError(f"negative input noise density {density:g} V/rtHz; see {run_folder}")
        found.append(10 * math.log10(1 + density**2 / (4 * BOLTZMANN * T0 * resistance)))
    return found


def donoise(nx, ib, vce, cex, le, corner, freq, folder=None) -> tuple[float, complex]:
    """NFmin (dB, source at 290 K) and Yopt (S, seen by Q1's base) from ngspice's .sp donoise on 50 ohm ports."""
    nx, ib, vce, cex, le = _stage_arguments(nx, ib, vce, cex, le, corner)
    freq = _frequency(freq)

    circuit = [
        f"Vport1 port1 0 dc 0 ac 1 portnum 1 z0 {Z0:g}",
        f"Cblock port1 base {DC_BLOCK:g}",
        f"Vport2 out vcc dc 0 ac 1 portnum 2 z0 {Z0:g}",
    ]
    analysis = [
        f"sp lin 1 {freq:.12g} {freq:.12g} 1",
        "let sp_hz = real(frequency)",
        "let sp_nf_db = real(NF)",
        "let sp_nfmin_db = real(NFmin)",
        "let sp_rn = real(Rn)",
        "let sp_sopt_re = real(SOpt)",
        "let sp_sopt_im = imag(SOpt)",
        "print sp_hz sp_nf_db sp_nfmin_db sp_rn sp_sopt_re sp_sopt_im",
    ]
    folder = _folder("stage_donoise", corner, folder)
    text = _deck("Kiemat input stage: two-port noise parameters", corner, nx, ib, vce, cex, le, circuit, analysis)
    wanted = ("sp_hz", "sp_nf_db", "sp_nfmin_db", "sp_rn", "sp_sopt_re", "sp_sopt_im")
    figures = _run(text, folder, corner, wanted, vce).figures
    where = f"see {folder / 'run.log'}"
    if not math.isclose(figures["sp_hz"], freq, rel_tol=1e-8):
        raise StageError(f"noise parameters printed at {figures['sp_hz']:g} Hz, not {freq:g} Hz; {where}")

    # ngspice 45 gives SOpt as the reflection of Yopt on port 1's z0, (Y0 - Yopt) / (Y0 + Yopt), and its
    # NFmin, NF and Rn against a source at the circuit temperature (4kT with the circuit's T).
    sopt = complex(figures["sp_sopt_re"], figures["sp_sopt_im"])
    if not abs(sopt) < 1:
        raise StageError(f"SOpt = {sopt} lies outside the unit circle; {where}")
    fmin = 10 ** (figures["sp_nfmin_db"] / 10)
    rn = figures["sp_rn"]
    if not (fmin >= 1 and rn > RN_FLOOR):
        raise StageError(f"NFmin {figures['sp_nfmin_db']:g} dB and Rn {rn:g} ohm are not a noisy two-port; {where}")
    y0 = 1 / Z0
    yopt_port = y0 * (1 - sopt) / (1 + sopt)
    port_nf = 10 * math.log10(fmin + rn / y0 * abs(y0 - yopt_port) ** 2)
    if not abs(port_nf - figures["sp_nf_db"]) <= PORT_NF_TOLERANCE_DB:
        raise StageError(f"NFmin, Rn and SOpt give {port_nf:.4f} dB at port 1, ngspice's NF is "
                         f"{figures['sp_nf_db']:.4f} dB; {where}")

    # the base sees port 1's source in series with the block
    omega = 2 * math.pi * freq
    yopt = 1 / (1 / yopt_port + 1 / (1j * omega * DC_BLOCK))
    kelvin = corner.temp + KELVIN
    fmin_290 = 1 + (fmin - 1) * kelvin / T0
    return 10 * math.log10(fmin_290), complex(yopt)
