#!/usr/bin/env python3
"""Model bench"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
HERE = ROOT / "benches" / "model"
RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
CORNER = os.environ.get("SIGNOFF_CORNER", "?")

F_LO, F_RF, F_IF = 2.43e9, 2.44e9, 10.0e6
PORT_OHM = 100.0
STEP_NS = 0.005
IF_STEP_NS = 0.1


class BenchError(Exception):
    pass


def say(text):
    print(f"model {CORNER}: {text}", flush=True)


def figure(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not a number ({value})")
    print(f"{name} = {value:.6g}", flush=True)


def db(ratio):
    return 20.0 * math.log10(ratio)


def dbm(port_amplitude):
    """Power of a tone of this differential amplitude into the matched 100 ohm port."""
    return 10.0 * math.log10(port_amplitude ** 2 / (2.0 * PORT_OHM) / 1.0e-3)


def amplitude_at(dbm_level):
    return math.sqrt(2.0 * PORT_OHM * 1.0e-3 * 10.0 ** (dbm_level / 10.0))


# ngspice

def spice(deck_name, log_name, source=None, changes=()):
    """Run one of the bench's decks, or another bench's, in the run folder with the corner's models and cells."""
    text = (source or HERE / deck_name).read_text()
    for old, new in changes:
        if old not in text:
            raise BenchError(f"{deck_name}: '{old}' is not in the deck")
        text = text.replace(old, new)
    title, body = text.split("\n", 1)
    body = body.replace(".include circuits/", f".include {ROOT}/circuits/")
    body = body.replace(".include benches/", f".include {ROOT}/benches/")
    deck = RUN / deck_name
    deck.write_text(f"{title}\n.include {HEADER}\n.include {NETLIST}\n{body}")
    log = RUN / log_name
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text()
    errors = [line for line in output.splitlines() if re.match(r"\s*(Error|error):", line) or "no such vector" in line]
    if done.returncode != 0 or errors:
        raise BenchError(f"{deck_name}: ngspice failed ({errors[:2] or 'exit ' + str(done.returncode)}), see {log}")
    return output


def echoed(output, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", output)
    if not found:
        raise BenchError(f"no value of {name} was printed")
    value = float(found[-1])
    if not math.isfinite(value):
        raise BenchError(f"{name} = {found[-1]}")
    return value


def table(name, columns):
    """Read a wrdata file with a single scale column first."""
    path = RUN / name
    if not path.exists():
        raise BenchError(f"{name} was not written")
    rows = [line.split() for line in path.read_text().splitlines()]
    header, data = rows[0], np.array([[float(x) for x in row] for row in rows[1:] if row])
    if data.ndim != 2 or data.shape[1] != columns + 1 or len(data) == 0:
        raise BenchError(f"{name} holds {data.shape} values, not {columns + 1} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{name} holds a value that is not a number")
    return data


# block parameters

def edges(frequency, response):
    """Both -3 dB points referred to the 10 MHz gain, interpolated in dB against log frequency."""
    level = 20.0 * np.log10(response)
    reference = np.interp(math.log10(F_IF), np.log10(frequency), level)
    below = level - (reference - 3.0)
    centre = int(np.argmin(abs(np.log10(frequency) - math.log10(F_IF))))
    found = []
    for span in (range(centre, 0, -1), range(centre, len(frequency) - 1)):
        for index in span:
            other = index + span.step
            if below[index] >= 0.0 > below[other]:
                share = below[index] / (below[index] - below[other])
                found.append(10.0 ** (math.log10(frequency[index]) + share * (math.log10(frequency[other]) - math.log10(frequency[index]))))
                break
        else:
            raise BenchError("a -3 dB edge lies outside the sweep")
    return found[0], found[1], reference


def block_parameters():
    say("block simulations")
    output = spice("blocks.sp", "blocks.log")
    supply = echoed(output, "block_supply_v")
    n0_rest = echoed(output, "block_n0_rest_v")

    spots = {}
    for frequency in ("1e5", "1e7", "2.43e9", "2.44e9", "2.45e9"):
        row = table(f"spot_{frequency}", 13)[0][1:]
        spots[float(frequency)] = dict(zip(
            ("gate_re", "gate_im", "n0_re", "n0_im", "inject_re", "inject_im", "match", "high", "low",
             "supply_p_re", "supply_p_im", "supply_n_re", "supply_n_im"), row))

    # transconductance into n0: the current that n0's impedance needs for its voltage, per volt at the gates
    # The 1 A differential injection gives twice the impedance of one side.
    def gm(frequency):
        spot = spots[frequency]
        impedance = complex(spot["inject_re"], spot["inject_im"]) / 2.0
        current = complex(spot["n0_re"], spot["n0_im"]) / impedance
        return abs(current / complex(spot["gate_re"], spot["gate_im"])), abs(impedance)

    gm_low, ohm_low = gm(1e5)
    gm_if, _ = gm(1e7)
    gm_rf = float(np.mean([gm(f)[0] for f in (2.43e9, 2.44e9, 2.45e9)]))
    _, ohm_rf = gm(2.44e9)
    quad_current = (supply - n0_rest) / ohm_low

    # large-signal transconductance at 2.44 GHz: its fall below the clip gives the cubic term
    say("large-signal run")
    output = spice("large_signal.sp", "large_signal.log")
    gate = np.array([float(x) for x in re.findall(r"(?m)^level_gate_v = (\S+)\s*$", output)])
    n0 = np.array([float(x) for x in re.findall(r"(?m)^level_n0_v = (\S+)\s*$", output)])
    if len(gate) != 12 or len(n0) != 12 or not np.all(np.isfinite(gate * n0)) or np.any(gate <= 0):
        raise BenchError(f"the large-signal run printed {len(gate)} gate and {len(n0)} n0 levels, not 12 each")
    describing = n0 / ohm_rf / gate
    below = gate < quad_current / gm_rf
    if below.sum() < 3:
        raise BenchError("fewer than three large-signal levels lie below the clip")
    slope, small = np.polyfit(gate[below] ** 2, describing[below], 1)
    g3 = gm_rf * (4.0 / 3.0) * slope / small

    high_low, high_high, _ = edges(*response_columns(0))
    low_low, low_high, _ = edges(*response_columns(1))

    spot = spots[1e7]
    parameters = {
        "SupplyNominal": supply,
        "MatchGain": spots[2.44e9]["match"],
        "Gm": gm_rf,
        "Gm3": g3,
        "RtHigh": spot["high"] / gm_if,
        "RtLow": spot["low"] / gm_if,
        "SupplyPRe": spot["supply_p_re"],
        "SupplyPIm": spot["supply_p_im"],
        "SupplyNRe": spot["supply_n_re"],
        "SupplyNIm": spot["supply_n_im"],
    }
    block = {
        "gm_low": gm_low, "gm_if": gm_if, "gm_rf": gm_rf, "loss": gm_rf / gm_if, "quad_current": quad_current,
        "gate": gate, "describing": describing / small,
        "edges_high": (high_low, high_high), "edges_low": (low_low, low_high),
    }
    return parameters, block


def response_columns(column):
    data = table("response.dat", 2)
    return data[:, 0], data[:, 1 + column]


# model runs

def compile_model(parameters, step_ns, name):
    folder = RUN / name
    folder.mkdir(exist_ok=True)
    values = {"StepNs": step_ns, **parameters}
    text = ", ".join(f".{key}({value:.9e})" for key, value in values.items())
    (folder / "model_parameters.svh").write_text(f"`define MODEL_PARAMETERS {text}\n")
    program = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-o", str(program),
                           str(ROOT / "model" / "mixer.sv"), str(ROOT / "rtl" / "range_ctrl.sv"),
                           str(HERE / "tb.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0 or not program.exists():
        raise BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:300]}")
    return program


RUNS = [0]


def model(program, **arguments):
    """One run of the model testbench; returns its printed amplitudes."""
    RUNS[0] += 1
    command = ["vvp", "-n", str(program)] + [f"+{key}={value:.9e}" if isinstance(value, float) else f"+{key}={value}"
                                             for key, value in arguments.items()]
    done = subprocess.run(command, capture_output=True, text=True)
    with open(RUN / "model.log", "a") as log:
        log.write(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp failed: {done.stderr.strip()[:300]}")
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    for name in ("amplitude0", "amplitude1", "amplitude2", "amplitude3", "amplitude_p", "amplitude_n", "unloaded_steps"):
        if name not in values or not math.isfinite(values[name]):
            raise BenchError(f"the model run printed no {name}")
    if values["unloaded_steps"] != 0:
        raise BenchError("the model ran with both taps off")
    return values


def tone_gain(program, dbm_level, high):
    amplitude = amplitude_at(dbm_level)
    out = model(program, amplitude=amplitude, high=int(high), settle_ns=500.0, window_ns=100.0)
    return db(out["amplitude0"] / amplitude)


def frozen_gain(program, frequency, high):
    """IF response of the model with the quad held in one phase, a tone at the IF itself."""
    periods = max(1, math.ceil(1.0e-6 * frequency))
    out = model(program, amplitude=1.0e-3, frequency=frequency, lo=0.0, high=int(high),
                settle_ns=1500.0, window_ns=periods / frequency * 1e9, probe0=frequency)
    return out["amplitude0"]


def model_edge(program, high, lower):
    """A -3 dB edge of the model's IF response by bisection in log frequency, 24 steps."""
    reference = frozen_gain(program, F_IF, high)
    low, high_end = (1.0e4, F_IF) if lower else (F_IF, 3.0e9)
    for _ in range(24):
        middle = math.sqrt(low * high_end)
        above = db(frozen_gain(program, middle, high) / reference) > -3.0
        if above == lower:
            high_end = middle
        else:
            low = middle
    return math.sqrt(low * high_end)


def compression_point(gain_at, start_dbm):
    """Available power at which a gain curve has fallen 1 dB, by bisection, 20 steps."""
    small = gain_at(start_dbm)
    low, high = start_dbm, -5.0
    if gain_at(high) > small - 1.0:
        raise BenchError("no 1 dB compression below -5 dBm")
    for _ in range(20):
        middle = (low + high) / 2.0
        if gain_at(middle) > small - 1.0:
            low = middle
        else:
            high = middle
    return (low + high) / 2.0


def describing(amplitude, gm, gm3, clip):
    """Fundamental of the model's clipped cubic for one gate amplitude, over gm, in dB."""
    phase = np.linspace(0.0, 2.0 * math.pi, 721)[:-1]
    gate = amplitude * np.sin(phase)
    limit = math.sqrt(gm / (-3.0 * gm3)) if gm3 < 0 else 1.0e3
    gate = np.clip(gate, -limit, limit)
    current = gm * gate + gm3 * gate ** 3
    current = np.maximum(0.5 * current, -clip) - np.maximum(-0.5 * current, -clip)
    return db(2.0 * np.mean(current * np.sin(phase)) / amplitude / gm)


def clip_current(gate_1db, gm, gm3, quad_current):
    """Per-side clip that puts the model's 1 dB point on the large-signal run's, 60 steps."""
    if describing(gate_1db, gm, gm3, 1.0) <= -1.0:
        raise BenchError("the cubic term alone compresses 1 dB below the large-signal run's point")
    low, high = 0.05 * quad_current, 20.0 * quad_current
    if describing(gate_1db, gm, gm3, high) <= -1.0 or describing(gate_1db, gm, gm3, low) > -1.0:
        raise BenchError("no clip current between 0.05 and 20 times the quad current fits")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if describing(gate_1db, gm, gm3, middle) > -1.0:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def block_compression(block, parameters):
    """Available power at which the large-signal run's transconductance has fallen 1 dB."""
    level = 20.0 * np.log10(block["describing"])
    if level[-1] > -1.0:
        raise BenchError("the large-signal run does not reach 1 dB of compression")
    index = int(np.argmax(level <= -1.0))
    share = (level[index - 1] + 1.0) / (level[index - 1] - level[index])
    gate = block["gate"][index - 1] + share * (block["gate"][index] - block["gate"][index - 1])
    return gate, dbm(gate / parameters["MatchGain"])


def edges_from(low_mhz, pole_mhz):
    """The -3 dB edges, referred to 10 MHz, of one high-pass and one low-pass pole."""
    def level(frequency):
        return (frequency / low_mhz) / math.sqrt(1 + (frequency / low_mhz) ** 2) / math.sqrt(1 + (frequency / pole_mhz) ** 2)
    reference = level(10.0)
    found = []
    for lower, (low, high) in ((True, (1e-4, 10.0)), (False, (10.0, 1e5))):
        for _ in range(80):
            middle = math.sqrt(low * high)
            above = level(middle) / reference > 10 ** (-3 / 20)
            if above == lower:
                high = middle
            else:
                low = middle
        found.append(math.sqrt(low * high))
    return found


def fit_poles(edges_mhz):
    """Pole frequencies whose edges, referred to 10 MHz, fall on the block's, 40 steps."""
    low_mhz, pole_mhz = edges_mhz
    for _ in range(40):
        lower, upper = edges_from(low_mhz, pole_mhz)
        low_mhz *= edges_mhz[0] / lower
        pole_mhz *= edges_mhz[1] / upper
    lower, upper = edges_from(low_mhz, pole_mhz)
    if abs(lower / edges_mhz[0] - 1) > 1e-3 or abs(upper / edges_mhz[1] - 1) > 1e-3:
        raise BenchError("the IF poles did not settle on the block's edges")
    return low_mhz, pole_mhz


def wake_time():
    """Later of the bias's and the LO buffer's wake-up, from the wake bench without its chain part."""
    say("wake bench, bias and LO buffer parts")
    output = spice("wake.sp", "wake.log", source=ROOT / "benches" / "wake.sp",
                   changes=[("chain_part=1\n", "chain_part=0\n")])
    if re.search(r"(?m)^wake_us = ", output):
        raise BenchError("the wake bench ran its chain part")
    return echoed(output, "wake_blocks_us")


def wake_cover(program):
    """Check that settling stays high while the model holds its IF after enable rises."""
    for low_ns in (5.0, 1000.0):
        out = model(program, amplitude=1.0e-3, frequency=F_IF, lo=0.0, off_ns=215.0, low_ns=low_ns,
                    settle_ns=215.0 + low_ns + 4000.0, window_ns=100.0, probe0=F_IF)
        for name in ("wake_held_ns", "wake_settling_ns", "wake_uncovered_steps"):
            if name not in out:
                raise BenchError(f"the wake run printed no {name}")
        if out["wake_held_ns"] <= 0.0 or out["wake_settling_ns"] <= 0.0:
            raise BenchError(f"enable low {low_ns:g} ns: the IF was never held or settling never fell")
        say(f"enable low {low_ns:g} ns: IF held {out['wake_held_ns']:.1f} ns after the rise, "
            f"settling high for {out['wake_settling_ns']:.1f} ns")
        if out["wake_uncovered_steps"] != 0:
            raise BenchError(f"enable low {low_ns:g} ns: settling fell while the IF was still held")


# chain

def chain():
    say("chain transient, taps held, both ranges")
    output = spice("chain.sp", "chain.log")
    return echoed(output, "chain_gain_high_db"), echoed(output, "chain_gain_low_db")


def main():
    parameters, block = block_parameters()

    # per-side clip from the large-signal run's 1 dB point
    gate_1db, _ = block_compression(block, parameters)
    parameters["ClipCurrent"] = clip_current(gate_1db, parameters["Gm"], parameters["Gm3"], block["quad_current"])

    # IF poles: the coupling high-pass from the high range, one low-pass pole per range
    high_pass, pole_high = fit_poles([edge / 1e6 for edge in block["edges_high"]])
    _, pole_low = fit_poles([block["edges_low"][0] / 1e6, block["edges_low"][1] / 1e6])
    parameters.update(HighPassMhz=high_pass, PoleHighMhz=pole_high, PoleLowMhz=pole_low)
    parameters["WakeUs"] = wake_time()
    for key, value in parameters.items():
        say(f"parameter {key} = {value:.6g}")
    say(f"gm {block['gm_low'] * 1e3:.3f} mS at 100 kHz, {block['gm_if'] * 1e3:.3f} mS at 10 MHz, {block['gm_rf'] * 1e3:.3f} mS at 2.44 GHz")

    say("model runs")
    program = compile_model(parameters, STEP_NS, "rf")
    frozen = compile_model(parameters, IF_STEP_NS, "if")

    # conversion gain per range, and the product of the block parameters
    gain_high = tone_gain(program, -40.0, True)
    gain_low = tone_gain(program, -40.0, False)
    commutation = 2.0 / math.pi
    product_high = db(parameters["MatchGain"] * parameters["Gm"] * parameters["RtHigh"] * commutation)
    product_low = db(parameters["MatchGain"] * parameters["Gm"] * parameters["RtLow"] * commutation)

    # two tones 1 MHz apart at -30 dBm each, third-order products at 9 and 12 MHz
    level = -30.0
    amplitude = amplitude_at(level)
    tones = model(program, amplitude=amplitude, amplitude2=amplitude, frequency=F_RF, frequency2=F_RF + 1e6,
                  settle_ns=500.0, window_ns=1000.0, probe0=10e6, probe1=11e6, probe2=9e6, probe3=12e6)
    fundamental = (tones["amplitude0"] + tones["amplitude1"]) / 2.0
    intermodulation = (tones["amplitude2"] + tones["amplitude3"]) / 2.0
    iip3 = level + db(fundamental / intermodulation) / 2.0
    iip3_block = dbm(math.sqrt(4.0 / 3.0 * abs(parameters["Gm"] / parameters["Gm3"])) / parameters["MatchGain"])

    # 1 dB compression of the model and of the large-signal run
    p1db = compression_point(lambda level: tone_gain(program, level, True), -40.0)
    _, p1db_block = block_compression(block, parameters)

    # gain against available power for the datasheet's curve
    with open(RUN / "gain_vs_power.csv", "w") as points:
        points.write("range,p_avail_dbm,gain_db\n")
        for high, name in ((True, "high"), (False, "low")):
            for level in (-40.0, -30.0, -25.0, -20.0, -15.0, -10.0):
                points.write(f"{name},{level:g},{tone_gain(program, level, high):.4f}\n")

    # supply rejection with 20 mV of 10 MHz ripple, LO running, no RF
    ripple = 0.02
    supply = model(program, ripple=ripple, settle_ns=500.0, window_ns=100.0)
    psrr = db(ripple / supply["amplitude0"])
    side_p, side_n = db(supply["amplitude_p"] / ripple), db(supply["amplitude_n"] / ripple)
    a_p = complex(parameters["SupplyPRe"], parameters["SupplyPIm"])
    a_n = complex(parameters["SupplyNRe"], parameters["SupplyNIm"])
    psrr_block = -db(abs(a_p - a_n))

    # IF edges of the model, with the quad held
    say("model IF edges")
    edges = {(high, lower): model_edge(frozen, high, lower) for high in (True, False) for lower in (True, False)}

    # settling against the model's wake time
    say("model wake runs")
    wake_cover(frozen)

    chain_high, chain_low = chain()

    say(f"{RUNS[0]} model runs")
    figure("gain_high_db", gain_high)
    figure("gain_low_db", gain_low)
    figure("chain_gain_high_db", chain_high)
    figure("chain_gain_low_db", chain_low)
    figure("gain_error_db", abs(gain_high - chain_high))
    figure("gain_error_low_db", abs(gain_low - chain_low))
    figure("product_high_db", product_high)
    figure("product_low_db", product_low)
    figure("product_error_db", abs(product_high - chain_high))
    figure("range_step_db", gain_high - gain_low)
    figure("iip3_dbm", iip3)
    figure("block_iip3_dbm", iip3_block)
    figure("p1db_dbm", p1db)
    figure("block_p1db_dbm", p1db_block)
    figure("psrr_db", psrr)
    figure("block_psrr_db", psrr_block)
    figure("supply_gain_p_db", side_p)
    figure("block_supply_gain_p_db", db(abs(a_p)))
    figure("supply_gain_n_db", side_n)
    figure("block_supply_gain_n_db", db(abs(a_n)))
    for high, name in ((True, "high"), (False, "low")):
        figure(f"edge_low_{name}_mhz", edges[(high, True)] / 1e6)
        figure(f"block_edge_low_{name}_mhz", block[f"edges_{name}"][0] / 1e6)
        figure(f"edge_high_{name}_mhz", edges[(high, False)] / 1e6)
        figure(f"block_edge_high_{name}_mhz", block[f"edges_{name}"][1] / 1e6)
    figure("match_gain_db", db(parameters["MatchGain"]))
    figure("gm_ms", parameters["Gm"] * 1e3)
    figure("rf_loss_db", db(block["loss"]))
    figure("rt_high_ohm", parameters["RtHigh"])
    figure("rt_low_ohm", parameters["RtLow"])
    figure("clip_ma", parameters["ClipCurrent"] * 1e3)
    figure("quad_current_ma", block["quad_current"] * 1e3)
    figure("wake_blocks_us", parameters["WakeUs"])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError, IndexError) as error:
        print(f"model {CORNER}: failed: {error}", flush=True)
        sys.exit(1)
