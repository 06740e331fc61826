#!/usr/bin/env python3
"""Behavioural model of the channel fitted at one corner, and its agreement with the transistors."""
import json
import math
from concurrent import futures
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from fangm import measure, post, spice  # noqa: E402
from model import channel, fit, rectifier  # noqa: E402

LEVELS_MVP = {"0p1": 0.1, "0p3": 0.3, "0p95": 0.95}

# SMALL SIGNAL
# The preamp response and the input noise are taken in place, on the channel's operating point
# (solved as in the band bench), so the preamp is driven by the piezo and loaded by the filter. The
# amplifier's own gain is the output over the summing node against plus. The capacitors are read
# from the corner's own models.
CIRCUIT = """.include benches/host.spice
.param asleep = {asleep}"""
SETTLE = "tran 1m 0.52 0 1m uic"
CAPACITORS = {
    "c_sensor": "@cpiezo[capacitance]",
    "c_input": "@c.xdut.xpre.xcore.xcin.c1[capacitance]",
    "c_feedback_drawn": "@c.xdut.xpre.xcore.xcf.c1[capacitance]",
    "c1": "@c.xdut.xfilt.xc1.c1[capacitance]",
    "c2": "@c.xdut.xfilt.xc2a.c1[capacitance] + @c.xdut.xfilt.xc2b.c1[capacitance]",
}
NODES = {"pre": "xdut.pre_out", "sum": "xdut.xpre.xcore.sum", "plus": "xdut.xpre.xcore.plus",
         "bp": "xdut.bp", "cn": "xdut.xrect.cn"}
SMALL_SIGNAL = "\n".join(
    [f"let {name} = {value}\necho \"{name} = $&{name}\"" for name, value in CAPACITORS.items()]
    + ["set wr_singlescale", "set wr_vecnames",
       "noise v(xdut.bp) vpiezo dec 20 0.02 200",
       "setplot noise1",
       "let density = inoise_spectrum",
       "wrdata {folder}/model_noise_@GMIN@.dat density",
       "setplot noise2",
       "let noise_bp_uvrms = onoise_total*1e6",
       'echo "noise_bp_uvrms = $&noise_bp_uvrms"',
       "save " + " ".join(f"v({node})" for node in NODES.values()),
       "ac dec 20 0.02 200"]
    + [f"let {name}_re = real(v({node}))\nlet {name}_im = imag(v({node}))" for name, node in NODES.items()]
    + ["wrdata {folder}/model_ac_@GMIN@.dat " + " ".join(f"{name}_re {name}_im" for name in NODES)])

# BANDPASS AND COUPLING IN OPERATION
# The rectifier's input loads C1 and the coupling node differently at rest and while it rectifies:
# the filter's gain at 8 Hz read 0.76 dB lower in a transient than on the operating point at rest,
# and cn over bp fell to 0.91 at 40 Hz at rest but stays flat in operation. Both are therefore
# fitted to a multitone transient at the piezo, injected as the Norton current of the piezo
# (its capacitance to a grounded source node, which the host's vpiezo holds at zero), and read over
# 2 s of whole cycles after 1 s of settling. Schroeder phases keep the crest factor low, so the
# filter output swings 34 to 39 mV about its mean, inside the range of the 0.1 to 0.95 mVp tones.
TONES_HZ = [0.5, 1, 2, 3.5, 5, 7, 10, 14, 20, 28.5, 40]
TONE_MVP = 0.06
WINDOW_S = (1.021, 3.021)
WATCHED = ["xdut.pre_out", "xdut.bp", "xdut.lp", "vref", "out", "xdut.vcm", "xdut.xbias.vgs_drain"]



def multitone_deck(c_sensor, path):
    terms = []
    for index, frequency in enumerate(TONES_HZ):
        phase = -math.pi * index * (index + 1) / len(TONES_HZ)
        omega = 2 * math.pi * frequency
        terms.append(f"{1e-3 * TONE_MVP * omega:.6g}*cos({omega:.6g}*time + {phase:.6g})")
    current = f"{c_sensor:.6g}*(" + "\n+ + ".join(terms) + ")"
    return ("* multitone at the piezo for the bandpass in operation\n.include benches/host.spice\n"
            f"bmultitone 0 inp i = {current}\n\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            "save v(xdut.pre_out) v(xdut.bp) v(xdut.xrect.cn)\n"
            f"tran 0.5m {WINDOW_S[1]:g} 0 0.5m uic\n"
            f"let pre = v(xdut.pre_out)\nlet bp = v(xdut.bp)\nlet cn = v(xdut.xrect.cn)\nwrdata {path} pre bp cn\n.endc\n.end\n")


# WHOLE CHANNEL
# A 25 s run as in the channel bench, at zero input (up to 10 ms steps) or one level (1 ms). The
# four run two at a time beside the fitting runs, so a corner costs three processes.
CHANNEL_DECK = """* whole channel at {amp} Vp, 10 Hz
.include benches/host.spice
.param amp = {amp}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.bp) v(out) v(rst) v(xdut.xrect.cn) v(vref)
tran 1m 25.03 0 {step} uic
let bp = v(xdut.bp)
let out = v(out)
let cn = v(xdut.xrect.cn)
wrdata {path} bp out rst cn vref
.endc
.end
"""
PARALLEL_RUNS = 2


def need(figures, name, bench):
    if name not in figures:
        raise spice.BenchError(f"{bench}: printed no {name}")
    return figures[name]


def complex_columns(wave, name):
    return np.asarray(wave[f"{name}_re"]) + 1j * np.asarray(wave[f"{name}_im"])


def small_signal(folder, header, netlist):
    """Preamp, filter and coupling responses, capacitors and input noise on the channel's operating point."""
    reached, log = spice.solve("model_ac", CIRCUIT.format(asleep=0), SETTLE, SMALL_SIGNAL.format(folder=folder),
                               folder, header, netlist, settle_circuit=CIRCUIT.format(asleep=1), watched=WATCHED)
    printed = spice.figures(log)
    capacitors = {name: need(printed, name, "small signal") for name in CAPACITORS}
    wave = measure.read_wrdata(folder / f"model_ac_{reached:.4g}.dat")
    frequency = np.asarray(next(iter(wave.values())))
    response = {name: complex_columns(wave, name) for name in NODES}
    noise_wave = measure.read_wrdata(folder / f"model_noise_{reached:.4g}.dat")
    return {"op_gmin": reached, "frequency": frequency, "response": response, "capacitors": capacitors,
            "noise_hz": np.asarray(next(iter(noise_wave.values()))), "noise_density": np.asarray(noise_wave["density"]),
            "noise_bp_uvrms": need(printed, "noise_bp_uvrms", "small signal")}


def fit_responses(found, tones, bandpass_response, coupling_response):
    """Preamp parameters from the small-signal run, bandpass and coupling from the multitone, and the
    misfit of each in dB."""
    frequency, response, capacitors = found["frequency"], found["response"], found["capacitors"]
    amplifier, amplifier_db = fit.amplifier(frequency, -response["pre"] / (response["sum"] - response["plus"]))
    feedback, preamp_db = fit.preamp_feedback(frequency, response["pre"], capacitors["c_sensor"],
                                              capacitors["c_input"], **amplifier)
    bandpass, bandpass_db = fit.bandpass_transconductances(tones, bandpass_response, capacitors["c1"], capacitors["c2"])
    coupling, coupling_db = fit.coupling(tones, coupling_response)
    parameters = {"c_sensor": capacitors["c_sensor"], "c_input": capacitors["c_input"], "c1": capacitors["c1"],
                  "c2": capacitors["c2"], **amplifier, **feedback, **bandpass, **coupling}
    misfit = {"amplifier_fit_db": amplifier_db, "preamp_fit_db": preamp_db, "bandpass_fit_db": bandpass_db,
              "coupling_fit_db": coupling_db}
    return parameters, misfit


def in_operation(folder, header, netlist, c_sensor):
    """bp over pre_out and cn over bp at each tone of the multitone."""
    spice.simulate("multitone", multitone_deck(c_sensor, folder / "multitone.dat"), folder, header, netlist)
    wave = measure.read_wrdata(folder / "multitone.dat")
    pre, bp, cn = (measure.tone_phasors(wave["time"], wave[name], TONES_HZ, *WINDOW_S) for name in ("pre", "bp", "cn"))
    return np.asarray(TONES_HZ, float), bp / pre, cn / bp


def block_benches(folder, header, netlist):
    """Rectifier transfer and averager step, the decks that the mismatch bench runs too."""
    rect = spice.figures(spice.simulate("rectifier", (ROOT / "benches/rectifier_dc.sp").read_text(),
                                        folder, header, netlist))
    rin = need(rect, "rectifier_rin_ohm", "rectifier")
    avg = spice.figures(spice.simulate("averager", (ROOT / "benches/averager_offset.sp").read_text(),
                                       folder, header, netlist))
    return {
        "offset": 1e-3 * need(rect, "rectifier_offset_mv", "rectifier"),
        "dead_zone": 1e-3 * need(rect, "rectifier_deadzone_mv", "rectifier"),
        "gain_pos": need(rect, "rectifier_gain_pos", "rectifier"),
        "gain_neg": need(rect, "rectifier_gain_neg", "rectifier"),
        "pedestal": 1e-3 * need(rect, "pedestal_mv", "rectifier"),
        "clip_pos": 1e-9 * need(rect, "rectifier_source_na", "rectifier") * rin,
        "clip_neg": 1e-9 * need(rect, "rectifier_sink_na", "rectifier") * rin,
        "averager_offset": 1e-3 * need(avg, "averager_offset_slow_mv", "averager"),
        "tau": need(avg, "averager_tau_s", "averager"),
    }


def start_channel(folder, header, netlist, pool):
    """The four 25 s runs, handed to the pool."""
    runs = [("zero", 0.0)] + [(level, 1e-3 * millivolts) for level, millivolts in LEVELS_MVP.items()]
    return [pool.submit(spice.simulate, f"channel_{name}",
                        CHANNEL_DECK.format(amp=f"{amp:g}", step="1m" if amp else "10m", path=folder / f"{name}.dat"),
                        folder, header, netlist)
            for name, amp in runs]


def channel_levels(folder, jobs):
    """Transistor levels 25 s after release, less zero input, and the filter amplitudes."""
    for job in jobs:
        job.result()
    zero, _, _, _ = post.averaged(folder, "zero")
    wave = measure.read_wrdata(folder / "zero.dat")
    end = post.release_time(wave) + post.AVERAGE_AFTER_S
    _, above_vref = measure.whole_cycles(wave["time"], wave["out"] - wave["vref"], post.TONE_HZ, 1, end)
    levels = {"zero_above_vref": float(above_vref.mean())}
    for level in LEVELS_MVP:
        average, _, _, amplitude = post.averaged(folder, level)
        levels[level] = {"rise": average - zero, "filter_amplitude": amplitude}
    return levels


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # FIT, WITH THE CHANNEL RUNS BESIDE IT
    with futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        jobs = start_channel(folder, header, netlist, pool)
        found = small_signal(folder, header, netlist)
        tones, bandpass_response, coupling_response = in_operation(folder, header, netlist,
                                                                    found["capacitors"]["c_sensor"])
        blocks = block_benches(folder, header, netlist)
        levels = channel_levels(folder, jobs)
    fitted, misfit = fit_responses(found, tones, bandpass_response, coupling_response)
    parameters = channel.Parameters.from_dict({**fitted, **blocks, "noise_hz": list(found["noise_hz"]),
                                               "noise_density": list(found["noise_density"])})

    # COMPARE
    grid = np.logspace(-2, 3, 1001)
    band = measure.band_edges(grid, np.abs(channel.filter_gain(parameters, grid)))
    figures = {"op_gmin": found["op_gmin"], **misfit,
               "c_feedback_pf": 1e12 * parameters.c_feedback, "c_feedback_drawn_pf": 1e12 * found["capacitors"]["c_feedback_drawn"],
               "c_sum_pf": 1e12 * parameters.c_sum, "amplifier_dc_gain": parameters.dc_gain,
               "loop_gain_10hz": float(np.abs(channel.preamp.loop_gain(channel.TONE_HZ, parameters.c_sensor,
                                                                        parameters.c_input, parameters.c_feedback,
                                                                        parameters.c_sum, parameters.dc_gain,
                                                                        parameters.pole_hz))),
               "g_input_ps": 1e12 * parameters.g_input, "g_damp_ps": 1e12 * parameters.g_damp,
               "g_loop_ps": 1e12 * parameters.g_loop, "coupling_share": parameters.coupling_share,
               "filter_10hz_rest_db": 20 * math.log10(float(np.abs(np.interp(
                   channel.TONE_HZ, found["frequency"], found["response"]["bp"] / found["response"]["pre"])))),
               "filter_10hz_db": 20 * math.log10(float(np.abs(channel.bandpass_gain(parameters, channel.TONE_HZ)))),
               "gain_10hz_db": 20 * math.log10(float(np.abs(channel.filter_gain(parameters, channel.TONE_HZ)))),
               "band_low_hz": band[0], "band_high_hz": band[1],
               "noise_bp_uvrms": found["noise_bp_uvrms"],
               "noise_bp_model_uvrms": 1e6 * channel.noise_sigma(parameters) / parameters.coupling_share,
               "zero_level_mv": 1e3 * levels["zero_above_vref"],
               "zero_level_model_mv": 1e3 * channel.zero_level(parameters),
               "zero_noise_rise_mv": 1e3 * (channel.zero_level(parameters, noisy=True) - channel.zero_level(parameters))}
    agreement = []
    for level, millivolts in LEVELS_MVP.items():
        measured = levels[level]
        predicted = channel.rise(parameters, 1e-3 * millivolts)
        figures[f"filter_amp_{level}_mv"] = 1e3 * measured["filter_amplitude"]
        figures[f"filter_amp_{level}_model_mv"] = 1e3 * channel.filter_amplitude(parameters, 1e-3 * millivolts)
        figures[f"out_{level}_mv"] = 1e3 * measured["rise"]
        figures[f"out_{level}_model_mv"] = 1e3 * predicted
        figures[f"agreement_{level}_pct"] = 100 * (predicted / measured["rise"] - 1)
        agreement.append(figures[f"agreement_{level}_pct"])
    figures["agreement_pct"] = max(abs(value) for value in agreement)

    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "parameters": parameters.as_dict(),
              "transistors": {level: {"amplitude_mvp": millivolts, "out_mv": 1e3 * levels[level]["rise"],
                                      "filter_amp_mv": 1e3 * levels[level]["filter_amplitude"]}
                              for level, millivolts in LEVELS_MVP.items()},
              "figures": figures}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.BenchError, measure.MeasureError, rectifier.ModelError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
