import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import decks
from decks import environment

sys.path.insert(0, str(decks.ROOT))
from watfold import model, spectrum  # noqa: E402

# block benches the model is fitted to, run one after the other at this corner
BLOCKS = {
    "taps": "benches/taps.sp",
    "settle": "benches/settle.sp",
    "loop": "benches/loop.sp",
    "flash": "benches/flash.sp",
    "dac": "benches/dac_element.sp",
    "noise": "benches/noise_sampling.sp",
}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")
MODE_NAMES = {"0db": "low", "14db": "high"}

# FEEDBACK FACTORS OF THE LOOP BENCH
# capacitor units on each OTA's summing node in its I phase, wiring left out, so A0 reads a
# little high: INT1 has Cint1 32, taps 8 or 40, DAC1 8; INT2 has Cint2 2, C2 4, DAC2 about 2
BETA = {("1", "a"): 32 / (32 + 40 + 8), ("1", "b"): 32 / (32 + 8 + 8), ("2", "a"): 2 / 8}
TAP_SUM = {"0db": 8 / 32, "14db": 40 / 32}
DAC1_OVER_CINT1 = 8 / 32
C2_OVER_CINT2 = 2.0
I_WINDOW_NS = 19.4
SETTLE_BAND = 0.002
# flash thresholds in mV at INT2's output, as the flash bench numbers its trip points
THRESHOLDS_MV = (-187.5, -62.5, 62.5, 187.5)
# the DAC element bench runs once more under the kit's mismatch model with this fixed seed
DAC_MISMATCH_SEED = 1
# Pe skew, spread of the six sets' mean delays, from the skew runs outside CI (verification notes,
# "Pe skew and alias rejection"); entered as plus and minus half of it on alternate sets
SKEW_SPREAD_PS = {"tt": 0.21, "ss_cold": 0.13, "ff_hot": 0.09}


class BlockError(RuntimeError):
    pass


def fail(reason):
    raise BlockError(reason)


def figures(path):
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def need(values, name, block):
    if name not in values or not math.isfinite(values[name]):
        fail(f"{block} printed no {name}")
    return values[name]


def mismatch_header(folder):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    text = Path(environment("SIGNOFF_HEADER")).read_text()
    text = re.sub(r"^(\.lib\s+\S+\s+(mos|res|cap|hbt)_\w+?)(_mismatch)?\s*$", r"\1_mismatch", text,
                  flags=re.M)
    text = re.sub(r"^\.option seed=\d+", f".option seed={DAC_MISMATCH_SEED}", text, flags=re.M)
    path = folder / "header_mismatch.spice"
    path.write_text(text)
    return path


def run_blocks(folder):
    results = {}
    for name, deck in BLOCKS.items():
        path = decks.assemble(deck, folder / name, {})
        decks.run([path])
        results[name] = path
    # DAC element mismatch
    path = decks.assemble(BLOCKS["dac"], folder / "dac_mismatch", {})
    header = mismatch_header(folder)
    path.write_text(path.read_text().replace(environment("SIGNOFF_HEADER"), str(header), 1))
    decks.run([path])
    results["dac_mismatch"] = path
    return results


def tap_weights(taps_deck):
    """The 12 taps of each mode from the taps bench's own post script, in drawn units."""
    environment_copy = dict(os.environ, SIGNOFF_DIR=str(taps_deck.parent))
    done = subprocess.run([sys.executable, "benches/taps_post.py"], env=environment_copy,
                          capture_output=True, text=True)
    (taps_deck.parent / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        fail(f"taps post failed: {done.stdout.strip().splitlines()[:1]}")
    weights = {}
    for line in done.stdout.splitlines():
        match = re.match(r"taps (low|high) I(\d): (.+)$", line)
        if match:
            weights[(match.group(1), int(match.group(2)))] = [float(w) * 32 for w in match.group(3).split()]
    if len(weights) != 6 or any(len(w) != 4 for w in weights.values()):
        fail("taps post printed no full set of taps")
    return {mode: [weights[(name, window)] for window in (1, 2, 3)] for mode, name in MODE_NAMES.items()}


def unsettled(settle_ns, tau_ns):
    """Share of a step left when I opens, from the 0.2% time and the time constant after it."""
    if not (0 < settle_ns < I_WINDOW_NS and 0 < tau_ns < I_WINDOW_NS):
        fail(f"settling {settle_ns} ns, tau {tau_ns} ns")
    return SETTLE_BAND * math.exp(-(I_WINDOW_NS - settle_ns) / tau_ns)


def parameters(results):
    settle = figures(results["settle"].with_suffix(".log"))
    loop = figures(results["loop"].with_suffix(".log"))
    flash = figures(results["flash"].with_suffix(".log"))
    dac = figures(results["dac"].with_suffix(".log"))
    dac_mismatch = figures(results["dac_mismatch"].with_suffix(".log"))
    noise = figures(results["noise"].with_suffix(".log"))
    weights = tap_weights(results["taps"])

    # OTA GAIN
    # A0 is the loop gain at 100 kHz over the feedback factor; the lower of the two modes for OTA1
    if need(loop, "phase_margin_deg", "loop") <= 0:
        fail("the loop bench found no stable loop")
    ota1 = min(need(loop, f"lf_ota1_{chain}_dm_db", "loop") - 20 * math.log10(BETA[("1", chain)])
               for chain in ("a", "b"))
    ota2 = need(loop, "lf_ota2_a_dm_db", "loop") - 20 * math.log10(BETA[("2", "a")])

    # FLASH
    offsets = []
    for index, design in enumerate(THRESHOLDS_MV):
        up = need(flash, f"trip{index}_up_mv", "flash")
        down = need(flash, f"trip{index}_down_mv", "flash")
        offsets.append((up + down) / 2 - design)
    if need(flash, "threshold_error_mv", "flash") > 100:
        fail("the flash bench failed its own check")

    # DAC
    # systematic errors of the nominal run plus one mismatch draw of the kit's statistical model
    if need(dac, "dac_element_error_max_ppm", "dac") > 1e8 or need(dac_mismatch, "dac_element_error_max_ppm", "dac") > 1e8:
        fail("the DAC element bench failed its own check")
    dac1 = [need(dac_mismatch, f"dac_element{k}_error_ppm", "dac") * 1e-6 for k in range(4)]

    # NOISE
    # kT/C of the 0 dB groups (one and three units) sets the sampled charge noise of every tap;
    # the 14 dB groups take five times the units at the same plate noise per unit
    b1 = need(noise, "sample_noise_b1_uv", "noise")
    b3 = need(noise, "sample_noise_b3_uv", "noise")
    if b1 > 1e8:
        fail("the sampling noise bench failed its own check")
    sampled = {
        "0db": math.sqrt(2 * (2 * (1 * b1) ** 2 + 2 * (3 * b3) ** 2)) / 8,
        "14db": math.sqrt(2 * (2 * 5 * b1 ** 2 + 2 * 45 * b3 ** 2)) / 40,
    }
    # The taps bench reads the taps through OTA1, so they hold its finite-gain factor g1, which
    # the model applies again: divide it out.
    chains = {"0db": "b", "14db": "a"}
    modes = {}
    for mode, chain in chains.items():
        _, g1 = model.integrator(ota1, TAP_SUM[mode] + DAC1_OVER_CINT1)
        drawn = [[weight / g1 for weight in window] for window in weights[mode]]
        int1_out = need(loop, f"int1_noise_{chain}_uv", "loop")
        int2_out = need(loop, f"int2_noise_{chain}_uv", "loop")
        referred = math.hypot(sampled[mode], int1_out / TAP_SUM[mode])
        settle_ns = need(settle, f"settle_{mode}_ns", "settle")
        tau_ns = need(settle, f"tau_{mode}_ns", "settle")
        tau2_ns = 1e9 / (2 * math.pi * need(loop, "ugf_ota2_a_dm_hz", "loop"))
        modes[mode] = {
            "taps": {"value": drawn, "unit": "Cint1/32"},
            "int1_noise_estimate": {"value": referred, "unit": "uV rms"},
            "int2_noise_estimate": {"value": int2_out / C2_OVER_CINT2, "unit": "uV rms"},
            "int1_unsettled": {"value": unsettled(settle_ns, tau_ns), "unit": "fraction"},
            "int2_unsettled": {"value": math.exp(-I_WINDOW_NS / tau2_ns), "unit": "fraction"},
        }
    corner = environment("SIGNOFF_CORNER")
    if corner not in SKEW_SPREAD_PS:
        fail(f"no skew figure for corner {corner}")
    skew = [SKEW_SPREAD_PS[corner] / 2 * (1 if index % 2 == 0 else -1) for index in range(6)]
    return {
        "corner": corner,
        "source": "block benches of the model bench at this corner (taps on the drawn array)",
        "ota1_gain": {"value": ota1, "unit": "dB"},
        "ota2_gain": {"value": ota2, "unit": "dB"},
        "sampling_skew": {"value": skew, "unit": "ps"},
        "threshold_offset": {"value": offsets, "unit": "mV"},
        "dac1_element_error": {"value": dac1, "unit": "fraction"},
        "dac2_element_error": {"value": [0.0] * 4, "unit": "fraction"},
        "modes": modes,
    }


def fit(folder):
    """Runs the block benches in folder, writes the parameter file there and loads it."""
    folder.mkdir(parents=True, exist_ok=True)
    data = parameters(run_blocks(folder))
    path = folder / "model_parameters.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    try:
        return model.load_parameters(path), data
    except model.ParameterError as error:
        raise BlockError(str(error)) from error


def fitted_amplitude(params, amplitude, cycles, outputs, seed=1):
    """Fitted amplitude, in full scale, of the model's 0 dB output for a coherent sine."""
    output = model.simulate(params, model.tone(amplitude, cycles, outputs), "0db", seed, outputs)
    return spectrum.sine_fit(output, cycles)[0]


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    # A block bench that fails its own check gives failing figures; an ngspice failure exits 1.
    try:
        params, data = fit(folder)
    except BlockError as error:
        print(f"model bench: {error}", file=sys.stderr)
        print("sndr_0db_db = 0")
        print("sndr_14db_db = 0")
        print("im3_dbc = 0")
        return
    print(f"ota1_gain_db = {data['ota1_gain']['value']:.2f}")
    print(f"ota2_gain_db = {data['ota2_gain']['value']:.2f}")
    for mode in ("0db", "14db"):
        section = data["modes"][mode]
        print(f"input_noise_{mode}_uv = {section['int1_noise_estimate']['value']:.2f}")
        print(f"int1_unsettled_{mode} = {section['int1_unsettled']['value']:.3g}")
    peak = {mode: model.sndr_peak(params, mode, seed=1) for mode in ("0db", "14db")}
    for mode, result in peak.items():
        print(f"peak_level_{mode}_dbfs = {result.level_dbfs:.1f}")
    products = model.im3_dbc(params, "0db", seed=1)
    print(f"sndr_0db_db = {peak['0db'].sndr_db:.2f}")
    print(f"sndr_14db_db = {peak['14db'].sndr_db:.2f}")
    print(f"im3_dbc = {products.in_band_dbc:.2f}")


if __name__ == "__main__":
    try:
        main()
    finally:
        decks.print_cpu()
