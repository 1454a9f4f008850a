"""Model parameters from the whole-mixer fixture"""

import math
import re
from pathlib import Path

import numpy

from fenmix import asymmetry, benches, kit, model, netlist, spectrum, trim

NETS = ["vcc", "0", "if_in", "lo_in", "rf_out", "iref", "trim_sign", *(f"trim_mag{bit}" for bit in range(6))]
STEER_A = 10e-3        # into the 50 ohm LO termination, 0.5 V, so the quad is fully steered
IMBALANCE_A = 20e-6    # into the IF termination, 1 mV, for the steering sweeps
IF_SWEEP_A = 4e-3      # +-0.2 V at if_in, past the drive of a -5 dBm tone
LO_SWEEP_A = 12e-3     # +-0.6 V at lo_in, twice the 0 dBm crest
OUTPUT_SWEEP_A = 4e-3  # +-1 V at the mix outputs
SWEEP_POINTS = 48
TONE_AGREEMENT_A = 5e-9
TONE_POINTS = 70          # simulator steps an IF period; the LO is at rest, so nothing faster than the IF harmonics moves
TONE_RESAMPLE = 128       # resampled points an IF period, at least half the simulator's step
TONE_SETTLED_S = 186e-9   # vb_if's follower settles in a few ns, so four IF periods from here are long settled
TONE_MIDWAY_S = 93e-9     # the same four periods halfway, to show how far the settled window still moves
TONE_PERIODS = 4
SCALAR = re.compile(r"^model (\w+) (\S+)\s*$", re.M)

# probes added to the fixture
# The DC sources between a port and its bias node circulate their current through the
# termination only, because a DC current into vb_if or vb_lo would pull the bias block.
PROBES = [
    "iif xdut.vb_if if_in dc 0",
    "ilo xdut.vb_lo lo_in dc 0",
    "ilo_source 0 lo_in dc 0 ac 0",
    "imix xdut.mix_n xdut.mix_p dc 0 ac 0",
    "icm_p 0 xdut.mix_p dc 0 ac 0",
    "icm_n 0 xdut.mix_n dc 0 ac 0",
    "iripple_p 0 xdut.xcore.pair_p dc 0 ac 0",
    "iripple_n 0 xdut.xcore.pair_n dc 0 ac 0",
    "rob_load xdut.ob_out ob_level 1e12",
    "vob_level ob_level 0 dc 0",
]


class MeasureError(RuntimeError):
    """The fixture runs can't give a parameter."""


def devices(netlist_text):
    """The IF-pair units by side, and the quad units by the sign of their Cbc term and by emitter node (p, n)."""
    found = netlist.npn_devices(netlist_text + "\n" + (kit.ROOT / "ip/fenmix.spice").read_text(), "fenmix", "xdut", NETS)
    sides = {side: [device.current for device in units] for side, units in netlist.if_pair_sides(found).items()}
    quad = {+1: [], -1: [], "p": [], "n": []}
    for device in found:
        if device.cell != "gilbert_core" or device.local_base not in ("lo_p", "lo_n"):
            continue
        output = device.collector.rsplit(".", 1)[-1]
        if output not in ("mix_p", "mix_n"):
            raise MeasureError(f"quad unit {device.path} has its collector on {device.collector}")
        unit = device.current.rsplit("[", 1)[0]
        quad[+1 if (device.local_base == "lo_p") == (output == "mix_p") else -1].append(unit)
        node = device.emitter.rsplit(".", 1)[-1]
        if node not in ("pair_p", "pair_n"):
            raise MeasureError(f"quad unit {device.path} has its emitter on {device.emitter}")
        quad[node[-1]].append(unit)
        quad.setdefault(f"{node[-1]}_{output}", []).append(unit)
    if len(quad[+1]) != len(quad[-1]) or not quad[+1] or len(quad["p"]) != len(quad["n"]):
        raise MeasureError(f"the quad has {len(quad[+1])} units on lo_p-mix_p or lo_n-mix_n and {len(quad[-1])} crossed, "
                           f"{len(quad['p'])} on pair_p and {len(quad['n'])} on pair_n")
    return sides, quad


def wiring(netlist_text):
    """The extracted pair_p less pair_n and LO-to-mix coupling differences of the core, zero for a schematic."""
    if not asymmetry.capacitors(netlist_text, "gilbert_core"):
        return 0.0, 0.0
    figures = asymmetry.measure(netlist_text)
    return figures["pair_diff_ff"] * 1e-15, (figures["lo_p_mix_diff_ff"] - figures["lo_n_mix_diff_ff"]) * 1e-15


def echo(name, expression):
    return [f"let value = {expression}", f"echo model {name} $&value"]


def ac_at(frequency):
    return f"ac lin 1 {frequency:.6e} {frequency:.6e}"


def sweep(source, stop, points, vectors, name):
    """Two DC sweeps out from zero, one each way, written to name_up.txt and name_down.txt."""
    step = stop / points
    lines = []
    for direction, sign in (("up", 1), ("down", -1)):
        lines += [f"dc {source} 0 {sign * stop:.6e} {sign * step:.6e}"]
        for label, expression in vectors.items():
            lines += [f"let {label} = {expression}"]
        lines += [f"wrdata {name}_{direction}.txt {' '.join(vectors)}", "destroy all"]
    return lines


def deck(header_path, netlist_path, sides, quad, code, vdd, if_hz=benches.IF_HZ, lo_hz=benches.LO_HZ):
    """One session on the fixture: operating points, AC runs and DC sweeps at the code given."""
    rf_hz = lo_hz + if_hz
    side_p, side_n = " + ".join(sides["p"]), " + ".join(sides["n"])
    cbc = " + ".join(f"{sign}*({unit}[cbc] + {unit}[cbcx] + {unit}[cbep])" for sign in (+1, -1) for unit in quad[sign])
    units = {side: [current.rsplit("[", 1)[0] for current in sides[side]] for side in "pn"}
    # The quad's diffusion charge on a node sums to tau_F times the side current whatever the steering,
    # so only its junction part moves with the ripple. Its share of cbe differs between the nodes by
    # tau_F times the trimmed imbalance, which is negligible, so the whole cbe is counted.
    node = {side: " + ".join([f"{unit}[cbc] + {unit}[cbcx] + {unit}[cbep] + {unit}[cbcp]" for unit in units[side]]
                             + [f"{unit}[cbe] + {unit}[cbex]" for unit in quad[side]]) for side in "pn"}
    mix = "(v(xdut.mix_p) - v(xdut.mix_n))"
    lines = trim.deck_head("Fenmix model parameters", header_path, netlist_path, PROBES)
    lines += ["save all " + " ".join(sides["p"] + sides["n"] + [f"{unit}[ic]" for unit in quad["p"] + quad["n"]])]
    lines += trim.apply_code(code, vdd)

    # operating point at the code
    lines += ["op", *echo("side_p", side_p), *echo("side_n", side_n), *echo("quad_cbc", cbc),
              *echo("emitter_cap_p", node["p"]), *echo("emitter_cap_n", node["n"]), "destroy all"]

    # IF path
    lines += [ac_at(if_hz), *echo("input_per_emf", "mag(v(if_in))"),
              *echo("if_half", "mag(v(xdut.if_p) - v(xdut.if_n))"), "destroy all", "alter vif1 acmag = 0"]

    # loads, output balun and match, quad at rest
    lines += ["alter imix acmag = 1"]
    for label, frequency in (("rf", rf_hz), ("lo", lo_hz)):
        lines += [ac_at(frequency), *echo(f"load_{label}", f"mag({mix}) / 2"),
                  *echo(f"output_{label}", f"mag(v(xdut.ob_out) / {mix})"),
                  *echo(f"match_{label}", "mag(v(rf_out) / v(xdut.ob_out))"), "destroy all"]
    lines += ["alter imix acmag = 0", "alter icm_p acmag = 1", "alter icm_n acmag = 1", ac_at(lo_hz),
              *echo("output_cm_gain", "mag(v(rf_out) / ((v(xdut.mix_p) + v(xdut.mix_n)) / 2))"), "destroy all",
              "alter icm_p acmag = 0", "alter icm_n acmag = 0"]

    # LO drive
    lines += [f"alter ilo_source acmag = {1 / 50}", ac_at(lo_hz),
              *echo("lo_input_per_emf", "mag(v(lo_in) - v(xdut.vb_lo))"),
              *echo("lo_gain_high", "mag((v(xdut.lo_p) - v(xdut.lo_n)) / (v(lo_in) - v(xdut.vb_lo)))"),
              *echo("cm_lo_per_emf", "mag((v(xdut.mix_p) + v(xdut.mix_n)) / 2)"), "destroy all",
              "alter ilo_source acmag = 0"]

    # ripple at the emitter nodes coupled back to the IF-pair bases
    coupling = "(v(xdut.if_p) - v(xdut.if_n))"
    for side in ("p", "n"):
        lines += [f"alter iripple_{side} acmag = 1", ac_at(2 * lo_hz), f"let ratio = {coupling} / v(xdut.xcore.pair_{side})",
                  *echo(f"ripple_{side}_re", "real(ratio)"), *echo(f"ripple_{side}_im", "imag(ratio)"), "destroy all",
                  f"alter iripple_{side} acmag = 0"]

    # core g_m and R_L with the quad steered
    lines += [f"alter ilo dc = {STEER_A}", "alter vif1 acmag = 1", ac_at(if_hz),
              *echo("core_voltage_gain", f"mag({mix} / (v(xdut.if_p) - v(xdut.if_n)))"), "destroy all",
              "alter vif1 acmag = 0", "alter imix acmag = 1", ac_at(if_hz), *echo("load_if", f"mag({mix}) / 2"),
              "destroy all", "alter imix acmag = 0", "alter ilo dc = 0"]

    # static curves of the IF path
    lines += sweep("iif", IF_SWEEP_A, SWEEP_POINTS, {"drive": "v(if_in) - v(xdut.vb_if)",
                                                     "core_in": "v(xdut.if_p) - v(xdut.if_n)",
                                                     "balance": f"{side_p} - ({side_n})"}, "if_sweep")

    # static LO curves, with a small IF imbalance either way for the steering
    pair_steering = {}
    for node in "pn":
        to_p, to_n = (" + ".join(f"{unit}[ic]" for unit in quad[f"{node}_{output}"]) for output in ("mix_p", "mix_n"))
        pair_steering[f"steer_{node}"] = f"({to_p} - ({to_n})) / ({to_p} + {to_n})"
    for label, amps in (("minus", -IMBALANCE_A), ("plus", IMBALANCE_A)):
        lines += [f"alter iif dc = {amps}"]
        lines += sweep("ilo", LO_SWEEP_A, SWEEP_POINTS, {"drive": "v(lo_in) - v(xdut.vb_lo)",
                                                         "lo": "v(xdut.lo_p) - v(xdut.lo_n)", "mix": mix,
                                                         "emitter": "(v(xdut.xcore.pair_p) + v(xdut.xcore.pair_n)) / 2",
                                                         **pair_steering},
                       f"lo_sweep_{label}")
    lines += ["alter iif dc = 0"]

    # static curve of the output balun into a 50 ohm load held at its rest level
    lines += ["op", "let ob_rest = v(xdut.ob_out)",
              "alter vob_level dc = $&ob_rest", "alter rob_load = 50", "destroy all"]
    lines += sweep("imix", OUTPUT_SWEEP_A, SWEEP_POINTS, {"mix": mix, "output": "v(xdut.ob_out) - v(ob_level)"},
                   "output_sweep")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(header_path, netlist_path, code, vdd, if_hz=benches.IF_HZ, lo_hz=benches.LO_HZ):
    """Noise densities at the mix outputs with the quad steered and at rf_out at rest, without KLU."""
    lines = trim.deck_head("Fenmix model noise", header_path, netlist_path, PROBES)
    lines = [line for line in lines if line != trim.SOLVER]
    lines += trim.apply_code(code, vdd)
    lines += [f"alter ilo dc = {STEER_A}", f"noise v(xdut.mix_p, xdut.mix_n) vif1 lin 1 {if_hz:.6e} {if_hz:.6e}",
              "setplot noise1", *echo("core_noise_if", "onoise_spectrum"), "destroy all", "alter ilo dc = 0",
              f"noise v(rf_out) vif1 lin 1 {lo_hz + if_hz:.6e} {lo_hz + if_hz:.6e}", "setplot noise1",
              *echo("output_noise_rf", "onoise_spectrum"), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tone_windows(if_hz=benches.IF_HZ):
    """Record, midway and settled windows of the IF-tone transient, each in whole IF periods.

    At 290 MHz the record window is exactly the conversion record's.
    """
    def periods_from(start, periods):
        first = math.ceil(start * if_hz - 1e-6) / if_hz
        return first, first + periods / if_hz

    return {"record": periods_from(benches.SETTLE_S, max(1, round(benches.RECORD_S * if_hz))),
            "midway": periods_from(TONE_MIDWAY_S, TONE_PERIODS), "settled": periods_from(TONE_SETTLED_S, TONE_PERIODS)}


def tone_deck(header_path, netlist_path, sides, code, vdd, if_dbm=benches.IF_DBM, if_hz=benches.IF_HZ):
    """The IF-pair balance under the IF tone with the LO at rest, written out to the end of the settled window."""
    step = 1 / (TONE_POINTS * if_hz)
    stop = max(end for _, end in tone_windows(if_hz).values())
    lines = ["Fenmix model IF-tone shift", f".include {header_path}", f".include {netlist_path}", trim.SOLVER,
             trim.bench_params(if_dbm=if_dbm).rstrip().replace("if_hz=290e6", f"if_hz={if_hz:.6e}"),
             f".include {trim.FIXTURE}", ".control", "set noaskquit"]
    lines += trim.apply_code(code, vdd)
    lines += ["save " + " ".join(sides["p"] + sides["n"]), "op", *echo("tone_side_p", " + ".join(sides["p"])),
              *echo("tone_side_n", " + ".join(sides["n"])), "destroy all",
              f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
              f"let balance = {' + '.join(sides['p'])} - ({' + '.join(sides['n'])})",
              "wrdata tone_balance.txt balance", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tone_balances(folder, if_hz=benches.IF_HZ):
    """The IF-pair balance averaged over each window of the tone record.

    The balance carries the IF tone at about a thousand times the shift, so each window is resampled
    on a uniform grid with its exact edges. ngspice's meas avg moves an edge to the nearest time point,
    which put up to 2 uA of the tone into a four-period average.
    """
    try:
        time, value = spectrum.read_wrdata(Path(folder) / "tone_balance.txt")
        return {name: float(numpy.mean(spectrum.resample(time, value, start, stop,
                                                         max(1, round((stop - start) * if_hz * TONE_RESAMPLE)))))
                for name, (start, stop) in tone_windows(if_hz).items()}
    except spectrum.RecordError as error:
        raise MeasureError(f"IF-tone record: {error}") from None


def scalars(text):
    found = {}
    for name, word in SCALAR.findall(text):
        try:
            found[name] = float(word)
        except ValueError:
            raise MeasureError(f"unreadable figure: model {name} {word}") from None
        if not math.isfinite(found[name]):
            raise MeasureError(f"model {name} is {word}")
    return found


def read_columns(path, count):
    """The value columns of a wrdata file of count vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} was not written")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    if data.shape[1] != 2 * count or len(data) < 2:
        raise MeasureError(f"{path.name} holds {data.shape[1]} columns and {len(data)} rows, not {2 * count} columns")
    return [data[:, 2 * index + 1] for index in range(count)]


def joined(folder, name, count):
    """Both directions of a sweep as one rising run, the shared point at zero once."""
    up = read_columns(Path(folder) / f"{name}_up.txt", count)
    down = read_columns(Path(folder) / f"{name}_down.txt", count)
    return [numpy.concatenate([low[::-1], high[1:]]) for low, high in zip(down, up)]


def table(x, y, what):
    order = numpy.argsort(x)
    try:
        return model.Table(tuple(float(value) for value in numpy.asarray(x)[order]),
                           tuple(float(value) for value in numpy.asarray(y)[order]))
    except model.ParameterError as error:
        raise MeasureError(f"{what}: {error}") from None


def collect(folder, figures, wires, temp_c, if_hz, lo_hz):
    """Parameters from the figures printed and the sweep files written."""
    needed = ["side_p", "side_n", "quad_cbc", "input_per_emf", "if_half", "load_rf", "output_rf", "match_rf", "load_lo",
              "output_lo", "match_lo", "output_cm_gain", "lo_input_per_emf", "lo_gain_high", "cm_lo_per_emf",
              "emitter_cap_p", "emitter_cap_n", "core_voltage_gain", "load_if", "core_noise_if", "ripple_p_re", "ripple_p_im", "ripple_n_re", "ripple_n_im",
              "output_noise_rf", "tone_side_p", "tone_side_n"]
    if missing := [name for name in needed if name not in figures]:
        raise MeasureError(f"the fixture runs printed no {', '.join(missing)}")
    drive, core_in, balance = joined(folder, "if_sweep", 3)
    tone = tone_balances(folder, if_hz)
    rest = figures["tone_side_p"] - figures["tone_side_n"]
    lo = {label: joined(folder, f"lo_sweep_{label}", 6) for label in ("minus", "plus")}
    lo_drive = (lo["minus"][0] + lo["plus"][0]) / 2
    lo_out = (lo["minus"][1] + lo["plus"][1]) / 2
    emitter = (lo["minus"][3] + lo["plus"][3]) / 2
    unequal = (lo["minus"][4] + lo["plus"][4] + lo["minus"][5] + lo["plus"][5]) / 4
    split = lo["plus"][2] - lo["minus"][2]
    full = (split[-1] - split[0]) / 2
    if full == 0:
        raise MeasureError("the quad does not steer the IF imbalance")
    mix, output = joined(folder, "output_sweep", 2)
    lo_table = table(lo_drive, lo_out, "LO balun sweep")
    values = {
        "temp_c": temp_c, "if_hz": if_hz, "lo_hz": lo_hz,
        "input_per_emf": figures["input_per_emf"],
        "if_balun_gain": 2 * figures["if_half"],
        "core_gm_s": figures["core_voltage_gain"] / figures["load_if"],
        "core_side_a": (figures["side_p"] + figures["side_n"]) / 2,
        "load_if_ohm": figures["load_if"], "load_rf_ohm": figures["load_rf"], "load_lo_ohm": figures["load_lo"],
        "output_rf": figures["output_rf"], "output_lo": figures["output_lo"],
        "match_rf": figures["match_rf"], "match_lo": figures["match_lo"],
        "lo_input_per_emf": figures["lo_input_per_emf"],
        "lo_pole": figures["lo_gain_high"] / lo_table.slope(),
        "imbalance_a": figures["side_p"] - figures["side_n"],
        "if_dbm": benches.IF_DBM,
        "tone_shift_a": tone["record"] - rest,
        "tone_shift_settled_a": tone["settled"] - rest,
        "emitter_cap_diff_f": figures["emitter_cap_p"] - figures["emitter_cap_n"] + wires[0],
        "quad_cbc_diff_f": figures["quad_cbc"] + wires[1],
        "ripple_coupling_re": figures["ripple_p_re"] + figures["ripple_n_re"],
        "ripple_coupling_im": figures["ripple_p_im"] + figures["ripple_n_im"],
        "cm_lo_per_emf": figures["cm_lo_per_emf"], "output_cm_gain": figures["output_cm_gain"],
        "core_noise_if": figures["core_noise_if"], "output_noise_rf": figures["output_noise_rf"],
        "if_table": table(drive, core_in, "IF balun sweep"),
        "pair_table": table(core_in, balance, "IF pair sweep"),
        "lo_table": lo_table,
        "steering_table": table(lo_out, split / full, "quad steering sweep"),
        "emitter_table": table(lo_out, emitter, "emitter-node sweep"),
        "quad_offset_table": table(lo_out, unequal, "quad steering difference sweep"),
        "output_table": table(mix, output, "output balun sweep"),
    }
    try:
        return model.Parameters.from_mapping(values)
    except model.ParameterError as error:
        raise MeasureError(str(error)) from None


def measure(netlist_path, header_path, folder, vdd, temp_c, code=(0, 0), environment=None,
            if_hz=benches.IF_HZ, lo_hz=benches.LO_HZ):
    """Parameters at one corner and sample, and the imbalance at the code as this session reads it."""
    folder = Path(folder)
    text = Path(netlist_path).read_text()
    sides, quad = devices(text)
    header_path, netlist_path = Path(header_path).resolve(), Path(netlist_path).resolve()
    main = folder / "model_parameters.spice"
    main.write_text(deck(header_path, netlist_path, sides, quad, code, vdd, if_hz, lo_hz))
    noise = folder / "model_noise.spice"
    noise.write_text(noise_deck(header_path, netlist_path, code, vdd, if_hz, lo_hz))
    print(f"parameters: operating points, AC runs and sweeps on the fixture at code {trim.signed(code):+d}", flush=True)
    figures = scalars(kit.run(main, environment))
    tone = folder / "model_tone.spice"
    tone.write_text(tone_deck(header_path, netlist_path, sides, code, vdd, if_hz=if_hz))
    print("parameters: IF-pair balance under the IF tone, LO at rest", flush=True)
    figures.update(scalars(kit.run(tone, environment)))
    again = figures["tone_side_p"] - figures["tone_side_n"]
    if abs(again - (figures["side_p"] - figures["side_n"])) > TONE_AGREEMENT_A:
        raise MeasureError(f"the tone session reads {again * 1e6:.4f} uA at the code against "
                           f"{(figures['side_p'] - figures['side_n']) * 1e6:.4f} uA, so the mismatch draw was not kept")
    print("parameters: noise densities", flush=True)
    figures.update(scalars(kit.run(noise, environment)))
    return collect(folder, figures, wiring(text), temp_c, if_hz, lo_hz)
