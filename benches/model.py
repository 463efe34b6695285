"""Real-number model fitted to block simulations at one corner, for the convert, inl and mts benches."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import detector  # noqa: E402
from meas import model, netlist, search  # noqa: E402
from meas.convert import TRIM_ENDS, VALUES_PF  # noqa: E402
FIT_SENSORS_PF = (-1, 1)
# Near the balance codes of -1 and +1 pF, both sense nodes sit near the same level, as they do at
# the end of a conversion. A fit at code 512 puts them 0.2 V apart, where the input pair's gate
# capacitance differs, and it gave a gain 0.1% high. The fit starts from the codes at tt and is
# run again at the corner's own codes when they lie further away.
BALANCE_CODES = (90, 934)
BALANCE_TOLERANCE = 2
TRIM_FIT = 60

DECISION_NS = 5.0

# Static frame, with the controller's timing: reset opens at 1 us and excite rises half a bit cycle
# later. From 2.5 us the code steps through each bit toggled from 512 and back, 0.5 us a step, then
# trim +60 and -60. Every level is read just before the next step.
RESET_OPENS = 1.0e-6
EXCITE_RISES = 1.5e-6
STEP = 0.5e-6
FIRST_SAMPLE = 2.49e-6

# The sensor runs hold their balance code and are read 8 us after excite, where a conversion
# takes its last decisions. The sense nodes are still settling a microsecond after excite. At
# ss_cold, levels read then put the model's span 0.5% wider than the transistor conversions (2 LSB
# at -1 pF), while levels read at 8 us match a conversion's sense-node difference at each of its
# decisions within 0.2 mV.
SENSOR_SAMPLE = EXCITE_RISES + 8.0e-6
EDGE = 0.2e-9

DECK = """\
model fit, sense-node levels at static codes
.include {header}
.include {netlist}
{core}
.param dsens={dsens}

Vavdd avdd 0 pwl(0 0 20n {{vdd}})
.include {sensor}

* controller outputs, dvdd logic through 1 kOhm
{sources}

Xexcitation avdd 0 reset excite drive_p drive_n sense_p sense_n excitation
Xdac avdd 0 reset excite dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 sense_p sense_n dac
Xcore avdd 0 latch drop sense_p sense_n decision meta cdc_core
Cdecision decision 0 5f
Cmeta meta 0 5f

.save v(sense_p) v(sense_n)
.control
tran 5n {stop} 0 20n uic
{measures}
.endc
.end
"""


def pwl(levels, start_level):
    """A PWL source text for a list of (time, level) changes, with 0.2 ns edges, from power-up."""
    points = ["0 0", f"20n {{dvdd*{start_level}}}"]
    previous = start_level
    for time, value in levels:
        if value == previous:
            continue
        points.append(f"{time * 1e9:.4f}n {{dvdd*{previous}}}")
        points.append(f"{(time + EDGE) * 1e9:.4f}n {{dvdd*{value}}}")
        previous = value
    return "pwl(" + " ".join(points) + ")"


def schedule():
    """The static frame: (time, code, trim) from each step on, and the named sample times."""
    steps = [(FIRST_SAMPLE + 0.01e-6, model.MID_CODE, 0)]
    samples = {"mid": FIRST_SAMPLE}
    time = FIRST_SAMPLE + 0.01e-6
    for bit in range(9, -1, -1):
        steps.append((time, model.toggled(bit), 0))
        samples[f"bit{bit}"] = time + STEP - 0.01e-6
        steps.append((time + STEP, model.MID_CODE, 0))
        samples[f"mid{bit}"] = time + 2 * STEP - 0.01e-6
        time += 2 * STEP
    for name, trim in (("trim_high", TRIM_FIT), ("trim_low", -TRIM_FIT)):
        steps.append((time, model.MID_CODE, trim))
        samples[name] = time + STEP - 0.01e-6
        time += STEP
    return steps, samples, time


def sources(steps):
    lines = []
    for name, start, level in ([("reset", 1, lambda code, trim: 1)] +
                               [(f"dac{bit}", (model.MID_CODE >> bit) & 1, lambda code, trim, bit=bit: (code >> bit) & 1)
                                for bit in range(9, -1, -1)] +
                               [(f"trim{bit}", 0, lambda code, trim, bit=bit: ((trim & 127) >> bit) & 1)
                                for bit in range(6, -1, -1)]):
        changes = [(time, level(code, trim)) for time, code, trim in steps]
        if name == "reset":
            changes = [(RESET_OPENS, 0)]
        lines.append(f"V{name} {name}_src 0 {pwl(changes, start)}\nR{name} {name}_src {name} 1k")
    lines.append(f"Vexcite excite_src 0 {pwl([(EXCITE_RISES, 1)], 0)}\nRexcite excite_src excite 1k")
    for name in ("latch", "drop"):
        lines.append(f"V{name} {name}_src 0 0\nR{name} {name}_src {name} 1k")
    return "\n".join(lines)


def fit_decks(header, netlist_path, core, codes, static=True):
    """The static frame at 0 pF, and one short frame at each fit sensor value at a balance code."""
    steps, samples, stop = schedule()
    measures = []
    for name, time in samples.items():
        measures.append(f"meas tran p_{name} find v(sense_p) at={time * 1e9:.3f}n")
        measures.append(f"meas tran n_{name} find v(sense_n) at={time * 1e9:.3f}n")
    decks = [] if not static else [("static", DECK.format(header=header, netlist=netlist_path, core=core, sensor=detector.SENSOR,
                                    dsens=0, sources=sources(steps), stop=f"{stop * 1e9 + 10:.0f}n",
                                    measures="\n".join(measures)),
              [f"{side}_{name}" for name in samples for side in "pn"])]

    for index, (difference, code) in enumerate(zip(FIT_SENSORS_PF, codes)):
        time = SENSOR_SAMPLE
        measures = [f"meas tran p_sensor{index} find v(sense_p) at={time * 1e9:.3f}n",
                    f"meas tran n_sensor{index} find v(sense_n) at={time * 1e9:.3f}n"]
        decks.append((f"sensor{index}",
                      DECK.format(header=header, netlist=netlist_path, core=core, sensor=detector.SENSOR,
                                  dsens=f"{difference}p", sources=sources([(FIRST_SAMPLE + 0.01e-6, code, 0)]),
                                  stop=f"{time * 1e9 + 10:.0f}n", measures="\n".join(measures)),
                      [f"p_sensor{index}", f"n_sensor{index}"]))
    return decks


def fit_parameters(levels, vdd):
    """Charge-balance parameters of both sides from the static frame's levels."""
    parameters = {"fit_avdd_v": vdd}
    weights = bit_weights(levels, vdd)
    codes = [int(levels[f"balance_code{index}"]) for index in range(len(FIT_SENSORS_PF))]
    for side in "pn":
        points = []
        for index, (difference, code) in enumerate(zip(FIT_SENSORS_PF, codes)):
            sensor = model.sensor_pair(difference)[side == "n"]
            share = sum(weights[f"weight{bit}_{side}_pf"] * (((code >> bit) & 1) - ((model.MID_CODE >> bit) & 1))
                        for bit in range(10))
            points.append((levels[f"{side}_sensor{index}"], sensor, share))
        offset, rest = model.side_capacitances(*points, vdd)
        parameters[f"offset_{side}_pf"] = offset
        parameters[f"rest_{side}_pf"] = rest
    for side in "pn":
        for bit in range(10):
            parameters[f"weight{bit}_{side}_pf"] = weights[f"weight{bit}_{side}_pf"] * (
                model.SENSOR_PF + parameters[f"rest_{side}_pf"])
        parameters[f"trim_{side}_pf"] = weights[f"trim_{side}_pf"] * (model.SENSOR_PF + parameters[f"rest_{side}_pf"])
    return parameters


def balance_codes(parameters):
    """Codes at which the model balances each fit sensor value, with no trip offset."""
    return tuple(min(range(1024), key=lambda code: abs(model.differential(parameters, difference, code)))
                 for difference in FIT_SENSORS_PF)


def bit_weights(levels, vdd):
    """Each bit's and the trim's step at 0 pF, as a share of the sense node's total capacitance."""
    weights = {}
    for side in "pn":
        for bit in range(10):
            # the mid-code levels on both sides of the toggle cancel a slow leakage drift
            before = levels[f"{side}_mid"] if bit == 9 else levels[f"{side}_mid{bit + 1}"]
            mid = (before + levels[f"{side}_mid{bit}"]) / 2
            weights[f"weight{bit}_{side}_pf"] = (levels[f"{side}_bit{bit}"] - mid) / (vdd * model.bit_change(bit))
        weights[f"trim_{side}_pf"] = (levels[f"{side}_trim_high"] - levels[f"{side}_trim_low"]) / (vdd * 2 * TRIM_FIT)
    return weights


def residual_v(parameters, levels):
    """How far the fitted charge balance misses the mid-code levels at 0 pF, which the fit did not use."""
    worst = 0.0
    for side in "pn":
        fitted = model.level(model.SENSOR_PF, parameters[f"offset_{side}_pf"], parameters[f"rest_{side}_pf"],
                             parameters["fit_avdd_v"])
        worst = max(worst, abs(fitted - levels[f"{side}_mid"]))
    return worst


class Corner:
    def __init__(self):
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.core = netlist.core_definition(Path(self.netlist).read_text(), (ROOT / "spice" / "cdc_core.sp").read_text())

    def levels(self, refit=True):
        """Levels of the static frame and of both fit sensor values at this corner's balance codes.

        Without refit the sensor values stay at the typical corner's balance codes, which leaves the
        bit weights as they are and moves only the gain a little.
        """
        folder = self.folder / "fit"
        folder.mkdir(exist_ok=True)
        levels, codes = {}, BALANCE_CODES
        for attempt in range(2 if refit else 1):
            decks = fit_decks(self.header, self.netlist, self.core, codes, static=attempt == 0)
            for name, deck, names in decks:
                run = name if attempt == 0 else f"{name}_again"
                levels.update(search.simulate(folder, run, [("20n", deck)], [name.lower() for name in names]))
            levels.update({f"balance_code{index}": code for index, code in enumerate(codes)})
            found = balance_codes(fit_parameters(levels, self.vdd))
            if not refit or all(abs(new - old) <= BALANCE_TOLERANCE for new, old in zip(found, codes)):
                return levels
            codes = found
        raise search.SearchError(f"the balance codes moved again, to {codes}")

    def noise(self):
        """Input-referred noise in V, from the noise bench run in its own folder."""
        folder = self.folder / "noise"
        folder.mkdir(exist_ok=True)
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py")], cwd=ROOT, capture_output=True,
                              text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})
        (folder / "noise.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise search.SearchError(f"the noise bench failed, see {folder / 'noise.log'}")
        found = search.figures(done.stdout, ["noise_total_uv"])
        return found["noise_total_uv"] * 1e-6

    def window(self):
        """Trip point and both flag boundaries, as sensor differences in F, by the detector bench's own search."""
        found = detector.window(detector.Bench().branch(self.folder / "trip"))
        return found["trip"], found["below"], found["above"]


def compare(corner, levels, noise, window, transistor):
    """Fits the model's parameters, runs it on the nine values and both trim ends, and prints it beside transistors.

    transistor holds the convert bench's rows of the nine values at trim 0, in the order of VALUES_PF.
    """
    trip, below, above = window
    parameters = fit_parameters(levels, corner.vdd)
    trip_v = model.differential(parameters, trip * 1e12)
    parameters["trip_v"] = trip_v
    parameters["noise_v"] = noise
    parameters["flag_below_v"] = trip_v - model.differential(parameters, below * 1e12)
    parameters["flag_above_v"] = model.differential(parameters, above * 1e12) - trip_v
    parameters["decision_ns"] = DECISION_NS
    notes = {
        "fit_avdd_v": f"corner {os.environ.get('SIGNOFF_CORNER', '?')}: supply of the fit (V)",
        "offset_p_pf": "static levels at -1 and +1 pF near their balance codes (excitation, DAC and core): offset and rest capacitance (pF)",
        "weight9_p_pf": "static levels with each bit toggled from code 512 (pF, referred to the sense node)",
        "trim_p_pf": "static levels at trim +60 and -60 (pF a step)",
        "trip_v": "trip point from the detector bench's search on the sensor difference (V, differential)",
        "noise_v": "noise bench, an estimate from .noise (V rms)",
        "flag_below_v": "flag boundaries from the detector bench's search, drop joined to meta (V from the trip point)",
        "decision_ns": "time from latch to decision in the model (ns), not fitted",
    }
    path = corner.folder / "model_parameters.txt"
    model.write_parameters(path, parameters, notes)

    # without noise, like the transistor transients
    inputs = [(*model.sensor_pair(value), 0, corner.vdd) for value in VALUES_PF]
    inputs += [(*model.sensor_pair(0), trim, corner.vdd) for trim in TRIM_ENDS]
    rows = model.run(corner.folder / "icarus", path, inputs)
    model_codes = [row[0] for row in rows[:len(VALUES_PF)]]
    transistor_codes = [int(row["code"]) for row in transistor]

    print("  d_pf  transistor  model  decisions  mts")
    for value, row, (code, decisions, flagged) in zip(VALUES_PF, transistor, rows):
        print(f"{value:+6.2f}  {int(row['code']):10d}  {code:5d}  {int(row['decisions']):3d}/{decisions:<3d}  "
              f"{int(row['mts'])}/{flagged}")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"fit_residual_uv = {residual_v(parameters, levels) * 1e6:.2f}")
    print(f"lsb_uv = {abs(model.differential(parameters, 0, code=513) - model.differential(parameters, 0)) * 1e6:.2f}")
    zero = rows[VALUES_PF.index(0)][0]
    print(f"trim_shift_low_lsb = {rows[-2][0] - zero}")
    print(f"trim_shift_high_lsb = {rows[-1][0] - zero}")
    print(f"agreement_lsb = {model.agreement(model_codes, transistor_codes)}")
