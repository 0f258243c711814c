"""Command bench of the model: block simulations at the corner, parameters and figures."""

import argparse
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from onelna import MeasurementError, figure, run_cli
from onelna import large, model
from onelna.rawfile import read, vectors

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
TOP_CELL = ROOT / "spice" / "onelna.spice"
COIL_CELL = ROOT / "spice" / "lna_coil.spice"

FREQUENCY = 6.985e9
BAND = (6.905e9, 7.065e9)
SP_POINTS = 161
NOISE_POINTS = 33
Z0 = 50.0
FEED_FREQUENCY = 10.0
# Up to 4f. At 5f the vbe response nearly cancels the loop through G0 (1 + Z5 G0 is
# about 0.08 at tt), so the junction's impedance there would rest on the phase of
# Q1's gm at 35 GHz, which the model does not hold.
HARMONICS = 4
SERIES_FREQUENCY = 500e6
E1_STEP = 3e-3
KNEE_SHARE = 0.9
KNEE_STEP = 5e-3
KNEE_STOP = 0.2
PERIODS = (140, 210)
AGREEMENT_DB = 0.05
PARAMETERS_FILE = "model_parameters.json"

# A run whose log holds one of these did not give the analysis it was asked for.
FAILURES = re.compile(
    r"^\s*(error|fatal)|simulation\(s\) aborted|doanalyses|timestep too small|transient op"
    r"|source stepping failed|no such vector",
    re.IGNORECASE | re.MULTILINE,
)


class BenchError(MeasurementError):
    """A simulation of the model bench that failed or gave an unusable result."""


# Decks

def placeholders(text):
    return set(re.findall(r"@([A-Z][A-Z0-9_]*)@", text))


def render(template, values):
    """Fill every @NAME@ of TEMPLATE from VALUES, and no other."""
    wanted = placeholders(template)
    missing = wanted - set(values)
    unused = set(values) - wanted
    if missing or unused:
        raise BenchError(f"deck template: missing {sorted(missing)}, unused {sorted(unused)}")
    return re.sub(r"@([A-Z][A-Z0-9_]*)@", lambda match: str(values[match.group(1)]), template)


def subcircuit_lines(path, name):
    """Element lines of .subckt NAME in PATH, continuations joined, comments dropped."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    body = None
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body = []
            ports = words[2:]
            continue
        if body is not None:
            if keyword == ".ends":
                return ports, body
            body.append(words)
    raise BenchError(f"{path}: no complete .subckt {name}")


def top_netlist(bias_cell, path=TOP_CELL):
    """The top cell of PATH laid out flat, vss as ground and lna_bias as BIAS_CELL."""
    ports, body = subcircuit_lines(path, "onelna")
    if "vss" not in ports:
        raise BenchError(f"{path}: onelna has no vss port")
    bias = [words for words in body if words[0].lower().startswith("x") and "lna_bias" in words[1:]]
    if len(bias) != 1:
        raise BenchError(f"{path}: expected one lna_bias instance in onelna, found {len(bias)}")
    lines = []
    for words in body:
        renamed = ["0" if word == "vss" else word for word in words]
        if words is bias[0]:
            renamed = [bias_cell if word == "lna_bias" else word for word in renamed]
        lines.append(" ".join(renamed))
    return "\n".join(lines)


def spiceinit(pdk_root):
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    libraries = sorted(folder.glob("*.osdi"))
    if not libraries:
        raise BenchError(f"no OSDI libraries in {folder}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {library}" for library in libraries]
    return "\n".join(lines) + "\n"


def check_log(name, text):
    failure = FAILURES.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:text.find("\n", failure.end())]
        raise BenchError(f"{name}: ngspice reports '{line.strip()}'")


class Simulator:
    def __init__(self, folder, includes, top):
        self.folder = Path(folder)
        self.includes = includes
        self.top = top

    def run(self, name, values):
        template = (DECKS / f"{name}.sp").read_text()
        values = dict(values, INCLUDES=self.includes)
        if "TOP" in placeholders(template):
            values["TOP"] = self.top
        deck = self.folder / f"model_{name}.sp"
        log = self.folder / f"model_{name}.log"
        deck.write_text(render(template, values))
        with open(log, "w") as stream:
            status = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=self.folder, stdout=stream,
                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
            ).returncode
        text = log.read_text(errors="replace")
        if status != 0:
            raise BenchError(f"ngspice exit status {status} on {deck.name}, see {log.name}")
        check_log(log.name, text)

    def raw(self, name, names, analysis):
        path = self.folder / name
        plots = read(path)
        if len(plots) != 1 or analysis.lower() not in plots[0].name.lower():
            found = ", ".join(plot.name for plot in plots)
            raise BenchError(f"{name}: expected one {analysis} plot, found {found}")
        data = vectors(path, names)
        for vector, values in data.items():
            if not np.all(np.isfinite(values)):
                raise BenchError(f"{name}: {vector} holds NaN or infinity")
        return data


def single(data, name):
    values = np.asarray(data[name])
    if values.size != 1:
        raise BenchError(f"expected one point of {name}, got {values.size}")
    return values[0]


# Measurements

def measure_feed(idle, step, v_vb1):
    """Rfeed, Q1's base and collector current and beta from two DC runs of lna_core.

    Only Q1 moves when e1 steps, so the change of the vb1 source current is Q1's base current.
    """
    delivered = [-float(single(run, "i(vbase)").real) for run in (idle, step)]
    base = [float(single(run, "v(xcore.b1)").real) for run in (idle, step)]
    change = delivered[1] - delivered[0]
    if change == 0:
        raise BenchError("the vb1 current does not move with e1")
    rfeed = -(base[1] - base[0]) / change
    if not rfeed > 0:
        raise BenchError(f"Rfeed reads {rfeed:.4g} ohm")
    ib1 = (v_vb1 - base[0]) / rfeed
    ic1 = float(single(idle, "i(vemitter)").real) - ib1
    if not (ib1 > 0 and ic1 > 0):
        raise BenchError(f"Q1 reads Ib {ib1:.4g} A and Ic {ic1:.4g} A")
    return rfeed, ib1, ic1


def check_frequency(data, frequency):
    hz = np.real(np.asarray(data["frequency"]))
    if hz.size != 1 or not math.isclose(hz[0], frequency, rel_tol=1e-9):
        raise BenchError(f"expected an .ac point at {frequency:g} Hz, got {hz}")


def measure_series(gm, ic1, temperature):
    """Q1's series resistance: what the terminal gm leaves beyond VT / Ic1, e1 driven with 1 V."""
    check_frequency(gm, SERIES_FREQUENCY)
    vbe = complex(single(gm, "v(xcore.b1)")) - 1.0
    terminal = -complex(single(gm, "i(vcollector)")) / vbe
    vt = model.thermal_voltage(temperature)
    series = (1.0 / terminal).real - vt / ic1
    if series < 0:
        raise BenchError(f"Q1's terminal gm {abs(terminal):.4g} S exceeds Ic1 / VT")
    return series


def measure_feed_impedance(feed, rfeed):
    """Real part of the impedance at vb1 without the Rfeed branch, 1 A driven into vb1."""
    check_frequency(feed, FEED_FREQUENCY)
    v_vb1 = complex(single(feed, "v(vb1)"))
    v_b1 = complex(single(feed, "v(xcore.b1)"))
    impedance = v_vb1 / (1.0 - (v_vb1 - v_b1) / rfeed)
    if impedance.real < 0:
        raise BenchError(f"the feed at vb1 reads {impedance:.4g} ohm")
    return impedance.real


def measure_knee(knee, share=KNEE_SHARE):
    """Voltage at c2 where the cascode's collector current has fallen to SHARE of its idle value.

    Q2's collector junction, once forward, pulls e2 down with c2, so the current falls only
    when Q1 runs out of Vce as well.
    """
    collector = np.real(knee["v(c2)"])
    current = -np.real(knee["i(vcollector)"])
    order = np.argsort(collector)
    collector, current = collector[order], current[order]
    idle = current[-1]
    below = np.flatnonzero(current < share * idle)
    if idle <= 0 or below.size == 0:
        raise BenchError("the cascode's collector current does not fall in the knee sweep")
    last = below[-1]
    if last + 1 >= collector.size:
        raise BenchError("the knee sweep does not reach the idle current")
    return float(np.interp(share * idle, current[last:last + 2], collector[last:last + 2]))


def transfer(data, frequency=FREQUENCY):
    """vbe, vout and vc2 of one .ac point."""
    check_frequency(data, frequency)
    b1, e1 = complex(single(data, "v(xcore.b1)")), complex(single(data, "v(e1)"))
    return b1 - e1, complex(single(data, "v(rfout)")), complex(single(data, "v(c2)"))


def harmonic_transfer(data, frequency=FREQUENCY, count=HARMONICS):
    """vbe per extra collector current at 2f up to COUNT f."""
    hz = np.real(np.asarray(data["frequency"]))
    wanted = frequency * np.arange(1, count + 1)
    if hz.size != count or not np.allclose(hz, wanted, rtol=1e-9, atol=0):
        raise BenchError(f"expected .ac points at 1 to {count} times {frequency:g} Hz, got {hz}")
    vbe = np.asarray(data["v(xcore.b1)"], dtype=complex) - np.asarray(data["v(e1)"], dtype=complex)
    return vbe[1:].tolist()


def whole_lna(sim):
    """Operating point and responses of the whole LNA: source, extra collector current, feed."""
    sim.run("full", {
        "FREQ": f"{FREQUENCY:.6g}", "FEED_FREQ": f"{FEED_FREQUENCY:g}",
        "HARMONICS": HARMONICS, "FREQ_LAST": f"{HARMONICS * FREQUENCY:.6g}",
    })
    op = sim.raw("full_op.raw", ["v(vb1)", "v(vb2)", "v(vc3)", "v(xcore.b1)", "v(e1)", "v(c2)"],
                 "operating point")
    level = {name: float(single(op, name).real) for name in op}
    responses = ["frequency", "v(xcore.b1)", "v(e1)", "v(rfout)", "v(c2)"]
    source = transfer(sim.raw("full_source.raw", responses, "ac"))
    collector = transfer(sim.raw("full_collector.raw", responses, "ac"))
    harmonics = harmonic_transfer(sim.raw("full_harmonics.raw", ["frequency", "v(xcore.b1)", "v(e1)"], "ac"))
    feed = sim.raw("full_feed.raw", ["frequency", "v(vb1)", "v(xcore.b1)"], "ac")
    return level, source, collector, harmonics, feed


def core_alone(sim, level, temperature):
    """Rfeed, Q1's currents, its series resistance and the knee, lna_core at LEVEL."""
    sim.run("core", {
        "V_C2": f"{level['v(c2)']:.9g}",
        "V_VB1": f"{level['v(vb1)']:.9g}",
        "V_VB2": f"{level['v(vb2)']:.9g}",
        "V_VC3": f"{level['v(vc3)']:.9g}",
        "V_E1": f"{level['v(e1)']:.9g}",
        "V_E1_STEP": f"{level['v(e1)'] + E1_STEP:.9g}",
        "SERIES_FREQ": f"{SERIES_FREQUENCY:g}",
        "V_KNEE_STOP": f"{KNEE_STOP * level['v(c2)']:.9g}",
        "V_KNEE_STEP": f"{-KNEE_STEP:g}",
    })
    idle = sim.raw("core_idle.raw", ["v(xcore.b1)", "i(vbase)", "i(vemitter)"], "operating point")
    step = sim.raw("core_step.raw", ["v(xcore.b1)", "i(vbase)", "i(vemitter)"], "operating point")
    gm = sim.raw("core_gm.raw", ["frequency", "v(xcore.b1)", "i(vcollector)"], "ac")
    knee = sim.raw("core_knee.raw", ["v(c2)", "i(vcollector)"], "dc")

    drift = abs(float(single(idle, "v(xcore.b1)").real) - level["v(xcore.b1)"])
    if drift > 1e-3:
        raise BenchError(f"lna_core alone puts b1 {drift * 1e3:.2f} mV off the whole LNA's operating point")
    rfeed, ib1, ic1 = measure_feed(idle, step, level["v(vb1)"])
    return {
        "ic1_a": ic1,
        "ib1_a": ib1,
        "rfeed_ohm": rfeed,
        "series_ohm": measure_series(gm, ic1, temperature),
        "emitter_ohm": level["v(e1)"] / float(single(idle, "i(vemitter)").real),
        "c2_knee_v": measure_knee(knee),
    }


def two_port(sim):
    sim.run("sp", {"SP_POINTS": SP_POINTS, "BAND_LOW": f"{BAND[0]:g}", "BAND_HIGH": f"{BAND[1]:g}"})
    sp = sim.raw("sp.raw", ["frequency", "S_1_1", "S_1_2", "S_2_1", "S_2_2"], "sp")
    s = np.empty((np.asarray(sp["frequency"]).size, 2, 2), dtype=complex)
    for row in range(2):
        for column in range(2):
            s[:, row, column] = sp[f"S_{row + 1}_{column + 1}"]
    return np.real(sp["frequency"]), s


def input_noise(sim):
    sim.run("noise", {"NOISE_POINTS": NOISE_POINTS, "BAND_LOW": f"{BAND[0]:g}", "BAND_HIGH": f"{BAND[1]:g}"})
    noise = sim.raw("noise.raw", ["frequency", "inoise_spectrum"], "noise")
    return np.real(noise["frequency"]), np.real(noise["inoise_spectrum"])


def measure(sim, temperature):
    level, source, collector, harmonics, feed = whole_lna(sim)
    core = core_alone(sim, level, temperature)
    band, s = two_port(sim)
    noise_hz, inoise = input_noise(sim)

    # The .ac and .sp decks must describe the same LNA.
    through = 20.0 * math.log10(2.0 * abs(source[1]))
    s21 = 20.0 * math.log10(abs(s[np.argmin(np.abs(band - FREQUENCY)), 1, 0]))
    if abs(through - s21) > AGREEMENT_DB:
        raise BenchError(f"the .ac deck gives {through:.3f} dB and the .sp deck {s21:.3f} dB at {FREQUENCY:g} Hz")

    return model.Parameters(
        frequency_hz=FREQUENCY,
        z0_ohm=Z0,
        temperature_c=temperature,
        band_hz=band.tolist(),
        s=s.tolist(),
        noise_hz=noise_hz.tolist(),
        inoise_v=inoise.tolist(),
        feed_ohm=measure_feed_impedance(feed, core["rfeed_ohm"]),
        c2_v=level["v(c2)"],
        vbe_source=source[0],
        out_source=source[1],
        c2_source=source[2],
        vbe_collector=collector[0],
        out_collector=collector[1],
        c2_collector=collector[2],
        harmonic_vbe_collector=harmonics,
        **core,
    )


def transistor_gains(simulator):
    """Transient gain at -40 and -19 dBm, measured as the large bench measures it."""
    tstop = (PERIODS[1] + 1) / FREQUENCY
    simulator.run("tran", {
        "FREQ": f"{FREQUENCY:.6g}", "TSTOP": f"{tstop:.9g}",
        "VS_SMALL": f"{model.source_amplitude(model.SMALL_DBM, Z0):.9g}",
        "VS_LARGE": f"{model.source_amplitude(model.LARGE_DBM, Z0):.9g}",
    })
    t_start, t_stop = PERIODS[0] / FREQUENCY, PERIODS[1] / FREQUENCY
    gains = []
    for name, level in (("tran_small.raw", model.SMALL_DBM), ("tran_large.raw", model.LARGE_DBM)):
        data = large.read_record(str(simulator.folder / name), [large.SOURCE, large.OUTPUT])
        gains.append(large.tone_gain(data, FREQUENCY, t_start, t_stop, level, Z0))
    return gains


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set (the bench runs through signoff)")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelna.modelbench")
    parser.add_argument("--bias-cell", default="lna_bias", help="bias cell in place of lna_bias")
    parser.add_argument("--include", action="append", default=[], help="more SPICE to include")
    parser.add_argument("--no-transistors", action="store_true", help="skip the transient comparison")
    args = parser.parse_args(argv)

    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    temperature = float(environment("SIGNOFF_TEMP"))
    pdk_root = environment("PDK_ROOT")
    extra = [Path(path).resolve() for path in args.include]
    for path in [header, netlist, TOP_CELL, COIL_CELL] + extra:
        if not path.is_file():
            raise BenchError(f"no file {path}")

    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    includes = "\n".join(f".include {path}" for path in [header, netlist, TOP_CELL, COIL_CELL] + extra)
    simulator = Simulator(folder, includes, top_netlist(args.bias_cell))

    parameters = measure(simulator, temperature)
    parameters.to_json(folder / PARAMETERS_FILE)

    # iip3_dbm is the lower of the two, as model.iip3_dbm gives it
    iip3_settled = model.iip3_bias_dbm(parameters, True)
    iip3_held = model.iip3_bias_dbm(parameters, False)
    lines = [
        figure("ip1db_dbm", model.ip1db_dbm(parameters)),
        figure("iip3_dbm", min(iip3_settled, iip3_held)),
    ]
    gain_m19 = model.gain_db(parameters, model.LARGE_DBM)
    if not args.no_transistors:
        transistor_m40, transistor_m19 = transistor_gains(simulator)
        lines.append(figure("gain_err_db", abs(gain_m19 - transistor_m19)))
        lines.append(figure("gain_transistors_m40_db", transistor_m40))
        lines.append(figure("gain_transistors_m19_db", transistor_m19))
    s11, s22 = model.match_db(parameters)
    lines += [
        figure("gain_model_m40_db", model.gain_db(parameters, model.SMALL_DBM)),
        figure("gain_model_m19_db", gain_m19),
        figure("s21_model_db", model.small_signal_gain_db(parameters)),
        figure("s11_model_db", s11),
        figure("s22_model_db", s22),
        figure("nf_model_db", model.noise_figure_db(parameters)),
        figure("iip3_settled_dbm", iip3_settled),
        figure("iip3_held_dbm", iip3_held),
        figure("rfeed_ohm", parameters.rfeed_ohm),
        figure("feed_ohm", parameters.feed_ohm),
        figure("beta", parameters.beta),
        figure("ic1_ma", parameters.ic1_a * 1e3),
        figure("series_ohm", parameters.series_ohm),
        figure("headroom_v", parameters.headroom_v),
    ]
    return lines


if __name__ == "__main__":
    raise SystemExit(run_cli(main))
