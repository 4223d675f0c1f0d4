# ----------------------------------------------------------------------------
# model_records.py   Long runs of the error model for doc/
# ----------------------------------------------------------------------------
import os

# Numpy must not start threads of its own beside the four workers.
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import csv                                                    # noqa: E402
import pickle                                                 # noqa: E402
import resource                                               # noqa: E402
import time                                                   # noqa: E402
import tomllib                                                # noqa: E402
from concurrent.futures import ProcessPoolExecutor            # noqa: E402
from dataclasses import replace                               # noqa: E402

import numpy as np                                            # noqa: E402

from corners import ROOT, header, netlist                     # noqa: E402
from harness import BITS, db, measure, trim                   # noqa: E402
from kirq import ladder, model, records                       # noqa: E402
from kirq.ngspice import Session, SpiceError                  # noqa: E402
from model_blocks import BlockBench, corner_model, drawn_values  # noqa: E402

FOLDER      = ROOT / "build" / "model_records"
DOC         = ROOT / "doc"
LIMITS      = ROOT / "signoff" / "kirqtrimfilter.limits.toml"
GENERATOR   = "benches/model_records.py (make model-records)"
SOURCE      = "from the error model (make model-records)"
WORKERS     = 4
SEED        = 6400

# corner: vdd, temperature
CORNERS     = {"tt": (1.8, 27.0), "slow_cold": (1.62, -40.0), "fast_hot": (1.98, 125.0)}
CODES       = tuple(range(ladder.LAST_CODE + 1))
CODE_CHUNK  = 8

# Mismatch samples at tt. The kit's draws are per instance, but ngspice takes
# about quadratic time to expand many bank instances, so the samples are
# spread over several small decks, each with a seed of its own.
BANK_CODE        = ladder.NOMINAL_CODE
DECK_SEEDS       = tuple(range(1, 6))
BENCH_SEEDS      = tuple(range(1, 9))
RESISTOR_COUNT   = 80
BANK_COUNT       = 20
RESISTOR_SHAPES  = {"input": ("win", "lin"), "segment": ("wseg", "lseg"), "segment2": ("wseg2", "lseg2"),
                    "test": ("wtst", "ltst"),
                    "cross1": ("wseg", "lx1"), "cross2": ("wseg", "lx2"), "cross3": ("wseg", "lx3"),
                    "zero1": ("wrc", "lrc1"), "zero2": ("wrc", "lrc2"), "zero3": ("wrc", "lrc3")}
PASSIVES         = {"high": "tt:high:27:1.8", "low": "tt:low:27:1.8"}

# dies, mixer and temperature
DIES        = 1000
DIE_CHUNK   = 100
SWEEP       = np.linspace(4e6, 9e6, 201)
GAINS_PCT   = (0, 0.5, 1, 2, 5)
PHASES_DEG  = (0, 0.5, 1, 2, 5)
HELD_AT     = 27
RETRIM_AT   = (-40, 0, 50, 85, 125)
DRIFT_LIMIT = 1.0
CONFIDENCE  = 0.95


def limits():
    with open(LIMITS, "rb") as handle:
        specs = {spec["name"]: spec for spec in tomllib.load(handle)["spec"]}
    return {"fc_mhz": (specs["centre_frequency"]["min"], specs["centre_frequency"]["max"]),
            "ripple_db": specs["passband_ripple"]["max"],
            "irr_db": specs["image_rejection"]["min"]}


# ----------------------------------------------------------------------------
# Block values by corner and code
# ----------------------------------------------------------------------------
def block_values(header_path, vccd, temperature, codes, cells):
    bench = BlockBench(header=str(header_path), netlist=str(cells), vccd=vccd, temperature=temperature)
    resistance = bench.resistance()
    gain = bench.gain_values()
    zero = [resistance[f"zero{stage}"] for stage in (1, 2, 3)]
    stages = {code: bench.stage_values(code, zero) for code in codes}
    bench.session.clear()
    return resistance, gain, stages


class Served:
    """Block values already simulated, read by corner_model as a bench."""

    def __init__(self, resistance, gain, stages, temperature):
        self.values = resistance
        self.gain = gain
        self.stages = stages
        self.temperature = temperature

    def resistance(self):
        return dict(self.values)

    def gain_values(self):
        return self.gain

    def stage_values(self, code, zero_resistance):
        return self.stages[code]


def assemble(parts, temperature):
    resistance, gain, _ = parts[0]
    stages = {code: values for *_, chunk in parts for code, values in chunk.items()}
    lazy = corner_model(Served(resistance, gain, stages, temperature))
    fixed = {code: lazy.blocks.stages[code] for code in CODES}
    return replace(lazy, blocks=replace(lazy.blocks, stages=fixed)), resistance


# ----------------------------------------------------------------------------
# Mismatch of the blocks at tt
# ----------------------------------------------------------------------------
def mismatch_deck(header_path, values):
    lines = ["* kirqtrimfilter block mismatch instances",
             f".include {header_path}", f".include {ROOT / 'spice' / 'capbank.spice'}"]
    lines += [f".param {name}={value}" for name, value in values.items()]
    lines += ["Vdda vdda 0 {vdd}", "Vssa vssa 0 0", "Vlow low 0 {vdd/2 - 0.05}"]
    for bit in range(BITS):
        on = (BANK_CODE >> bit) & 1
        lines += [f"Vt{bit} t{bit} 0 {{{'vdd' if on else 0}}}",
                  f"Vtb{bit} tb{bit} 0 {{{0 if on else 'vdd'}}}"]

    # 100 mV across each resistor, centred on vdd/2
    for kind, (width, length) in RESISTOR_SHAPES.items():
        for index in range(RESISTOR_COUNT):
            lines += [f"Vr_{kind}_{index} high_{kind}_{index} 0 {{vdd/2 + 0.05}}",
                      f"Xr_{kind}_{index} high_{kind}_{index} low vssa sky130_fd_pr__res_high_po "
                      f"w={{{width}}} l={{{length}}}"]

    # the plate is held at AC ground, so i(Vpl) is the transfer admittance
    for stage in (1, 2, 3):
        for index in range(BANK_COUNT):
            name = f"{stage}_{index}"
            lines += [f"Vvg_{name} vg_{name} 0 dc {{vdd/2}} ac 1",
                      f"Vpl_{name} pl_{name} 0 dc {{vdd/2}}",
                      f"Xcb_{name} pl_{name} vg_{name} t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 "
                      f"vdda vssa capbank_i{stage}"]
    return lines + [".end"]


def mismatch_samples(header_path):
    session = Session()
    session.load(mismatch_deck(header_path, drawn_values()))
    session.command("op")
    samples = {}
    for kind in RESISTOR_SHAPES:
        currents = [float(np.real(session.vector(f"vr_{kind}_{index}#branch"))[0])
                    for index in range(RESISTOR_COUNT)]
        samples[kind] = 0.1 / -np.array(currents)
    session.command("ac lin 3 6.3e6 6.5e6")
    omega = 2 * np.pi * np.real(session.vector("frequency"))[1]
    for stage in (1, 2, 3):
        samples[f"bank{stage}"] = np.array(
            [float(np.imag(session.vector(f"i(vpl_{stage}_{index})")[1])) / omega
             for index in range(BANK_COUNT)])
    session.clear()
    return samples


def seeded_unity_gain(header_path, cells):
    try:
        *_, stages = block_values(header_path, 1.8, 27.0, [BANK_CODE], cells)
    except (SpiceError, ValueError) as error:
        return str(error).splitlines()[0]
    return [stage.opamp.wt for stage in stages[BANK_CODE]]


def passive_corner(header_path, cells):
    resistance, _, stages = block_values(header_path, 1.8, 27.0, [BANK_CODE], cells)
    return resistance["ladder"], stages[BANK_CODE][0].capacitance


# a device whose draws do not vary has no mismatch in the kit, marked None
def device_sigmas(samples, unity_gains):
    if len(unity_gains) < 2:
        raise RuntimeError(f"{len(unity_gains)} of {len(BENCH_SEEDS)} seeds gave block values")
    sigmas = {name: records.relative_sigma(values) if np.ptp(values) > 0 else None
              for name, values in samples.items()}
    for stage in (1, 2, 3):
        values = [wt[stage - 1] for wt in unity_gains]
        sigmas[f"wt{stage}"] = records.relative_sigma(values) if np.ptp(values) > 0 else None
    return sigmas


# ----------------------------------------------------------------------------
# Model dies
# ----------------------------------------------------------------------------
# Every element is a pair of sides, and its differential value averages them,
# so a device sigma is divided by sqrt(2). Test and cross resistors are one
# device a side, and so is the input bank at 0 dB, one segment and its switch.
# Termination and ladder elements are two segments in series a side, a further
# sqrt(2). Each node's bank and Rc are pairs too. The wt sigma is that of the
# whole op-amp in place and is applied unscaled.
def element_sigmas(sigmas):
    def known(name):
        return sigmas[name] or 0.0

    segments = {"ladder": "segment", "ladder2": "segment2"}
    resistor = {}
    for name in model.NAMES:
        kind = model.element_kind(name)
        if kind == "input":
            resistor[name] = records.pair_sigma(known("input"))
        elif kind in segments:
            resistor[name] = records.pair_sigma(known(segments[kind]), segments=2)
        else:
            resistor[name] = records.pair_sigma(known(kind))
    nodes = {"capacitance": [records.pair_sigma(known(f"bank{stage}")) for stage in (1, 2, 3)],
             "zero": [records.pair_sigma(known(f"zero{stage}")) for stage in (1, 2, 3)],
             "unity_gain": [known(f"wt{stage}") for stage in (1, 2, 3)]}
    return resistor, {key: np.tile(values, 2) for key, values in nodes.items()}


# Each die keeps its own mismatch at every corner. The global spread applies
# at tt only, with independent deviates for the poly and the MIM layers.
def draw_dies(sigmas, spread):
    rng = np.random.default_rng(SEED)
    resistor_sigma, node_sigma = element_sigmas(sigmas)
    resistor = rng.standard_normal((DIES, len(model.NAMES))) * [resistor_sigma[name] for name in model.NAMES]
    nodes = {key: rng.standard_normal((DIES, model.NODES)) * node_sigma[key]
             for key in ("capacitance", "zero", "unity_gain")}
    global_resistor = 1 + records.split_normal(rng.standard_normal(DIES), *spread["resistor"])
    global_capacitor = 1 + records.split_normal(rng.standard_normal(DIES), *spread["capacitor"])

    dies = {}
    for corner in CORNERS:
        chosen = []
        for index in range(DIES):
            resistor_factor = global_resistor[index] if corner == "tt" else 1.0
            capacitor_factor = global_capacitor[index] if corner == "tt" else 1.0
            die = model.Die(
                resistor={name: resistor_factor * (1 + resistor[index, column]) - 1
                          for column, name in enumerate(model.NAMES)},
                capacitance=tuple(capacitor_factor * (1 + nodes["capacitance"][index]) - 1),
                zero=tuple(resistor_factor * (1 + nodes["zero"][index]) - 1),
                # constant-gm bias assumed: gm follows 1/R and wt 1/(R C)
                unity_gain=tuple((1 + nodes["unity_gain"][index])
                                 / (resistor_factor * capacitor_factor) - 1))
            chosen.append((index, die, resistor_factor))
        dies[corner] = chosen
    return dies


def response(filter_model):
    wanted_i, wanted_q = filter_model.wanted(SWEEP)
    image_i, image_q = filter_model.image(SWEEP)
    wanted_db = db(wanted_i)
    return {"fc_mhz": measure.centre_frequency(SWEEP, wanted_db) / 1e6,
            "ripple_db": measure.ripple_db(SWEEP, wanted_db),
            "irr_db": measure.image_rejection_db(SWEEP, wanted_db, db(image_i),
                                                 db(wanted_q), db(image_q))}


# Riso is the one resistor outside the die's elements, so the global factor
# reaches it through the blocks.
def die_figures(nominal, dies):
    rows = []
    for index, die, resistor_factor in dies:
        blocks = replace(nominal.blocks, isolation=nominal.blocks.isolation * resistor_factor)
        try:
            trimmed, result = model.trimmed(replace(nominal, blocks=blocks, die=die), trim.search)
        except trim.TrimError as error:
            rows.append({"die": index, "failed": str(error), "during": "trim"})
            continue
        try:
            figures = response(trimmed)
        except ValueError as error:
            rows.append({"die": index, "failed": str(error), "during": "response"})
            continue
        rows.append({"die": index, "code": result.code,
                     "residual_db": result.ratios[result.code] - trim.TARGET_DB, **figures})
    return rows


# ----------------------------------------------------------------------------
# Code held across temperature
# ----------------------------------------------------------------------------
def retrim_at(header_path, temperature, held_code, cells):
    bench = BlockBench(header=str(header_path), netlist=str(cells), vccd=1.8, temperature=temperature)
    filter_model = corner_model(bench)
    row = {"temp_c": temperature, "held_code": held_code}
    try:
        row.update({f"held_{key}": value for key, value in response(filter_model.at(held_code)).items()})
        retrimmed, result = model.trimmed(filter_model, trim.search)
        row["retrim_code"] = result.code
        row.update({f"retrim_{key}": value for key, value in response(retrimmed).items()})
    except (trim.TrimError, ValueError) as error:
        row["failed"] = str(error)
    bench.session.clear()
    return row


def centre_error_pct(fc_mhz):
    return (fc_mhz / (measure.CENTRE / 1e6) - 1) * 100


# ----------------------------------------------------------------------------
# Noise by group
# ----------------------------------------------------------------------------
def noise_budget(trimmed):
    sources = {name: power[0] for name, power in trimmed.noise_sources([measure.CENTRE]).items()}
    gain = abs(trimmed.wanted([measure.CENTRE])[0][0])
    groups = records.noise_groups(sources)
    budget = {name: np.sqrt(power) / gain * 1e9 for name, power in groups.items()}
    budget["Total"] = np.sqrt(sum(groups.values())) / gain * 1e9
    return budget


# ----------------------------------------------------------------------------
# Documents
# ----------------------------------------------------------------------------
def write(name, parts):
    (DOC / name).write_text(records.generated(GENERATOR, parts))


def percent(value, digits):
    return "none in the kit" if value is None else f"{100 * value:.{digits}f}"


def mismatch_document(results):
    values, sigmas, seeded = results["drawn"], results["sigmas"], results["seeded"]
    resistor_sigma, node_sigma = element_sigmas(sigmas)
    decks = len(DECK_SEEDS)
    label = {"input": "Input bank segment", "segment": "res_high_po segment",
             "segment2": "res_high_po segment of the ladder from I2", "test": "Test resistor",
             **{f"cross{stage}": f"Cross resistor {stage}" for stage in (1, 2, 3)},
             **{f"zero{stage}": f"Rc of I{stage}" for stage in (1, 2, 3)}}
    applied = {"input": f"{percent(resistor_sigma['input_i'], 3)} at 0 dB",
               "segment": percent(resistor_sigma["ladder12_i"], 3),
               "segment2": percent(resistor_sigma["ladder21_i"], 3),
               "test": percent(resistor_sigma["test"], 3),
               **{f"cross{stage}": percent(resistor_sigma[f"cross{stage}_i"], 3) for stage in (1, 2, 3)},
               **{f"zero{stage}": percent(node_sigma["zero"][stage - 1], 3) for stage in (1, 2, 3)}}

    rows = [[label[kind], f"w={values[width]} l={values[length]}", f"{decks * RESISTOR_COUNT} instances, "
             f"{decks} seeds", percent(sigmas[kind], 3), applied[kind]]
            for kind, (width, length) in RESISTOR_SHAPES.items()]
    rows += [[f"Capacitor bank of I{stage}", f"cnom={values[f'cnom{stage}']}, code {BANK_CODE}",
              f"{decks * BANK_COUNT} instances, {decks} seeds", percent(sigmas[f"bank{stage}"], 4),
              percent(node_sigma["capacitance"][stage - 1], 4)] for stage in (1, 2, 3)]
    passed = [wt for wt in seeded.values() if not isinstance(wt, str)]
    rows += [[f"Op-amp wt of I{stage} in place", f"code {BANK_CODE}", f"{len(passed)} of {len(seeded)} seeds",
              percent(sigmas[f"wt{stage}"], 2), percent(node_sigma["unity_gain"][stage - 1], 2)]
             for stage in (1, 2, 3)]
    parts = [records.list_table(f"Relative sigma of the blocks from the kit's mismatch draws at tt, {SOURCE}",
                                ["Block", "Geometry", "Draws", "Sigma (%)", "Sigma of a model element (%)"],
                                rows)]

    failed = [[seed, error] for seed, error in seeded.items() if isinstance(error, str)]
    if failed:
        parts.append(records.list_table(f"Seeds whose block values failed, {SOURCE}",
                                        ["Seed", "Error"], failed))
    if len(passed) >= 3:
        low, high = records.correlation_span(np.array(passed))
        parts.append(f"The wt of the three stages are correlated over the seeds (coefficients {low:.2f} "
                     f"to {high:.2f}), mostly through the shared bias, but every die draws the wt of each "
                     f"node on its own, which overstates the spread between the nodes.\n")

    passives, spread = results["passives"], results["spread"]
    typical = passives["typical"]
    names = {"resistor": "Resistors (res_high_po segment)",
             "capacitor": f"Capacitors (bank of I1, code {BANK_CODE})"}
    rows = [[names[kind], f"{passives['high'][column] / typical[column]:.4f}",
             f"{passives['low'][column] / typical[column]:.4f}", percent(spread[kind][1], 2),
             percent(spread[kind][0], 2)] for column, kind in enumerate(names)]
    parts.append(records.list_table(
        f"Global spread of the passives at tt, each kit corner taken as 3 sigma, {SOURCE}",
        ["Passives", "High over typical", "Low over typical", "Sigma above (%)", "Sigma below (%)"], rows))
    parts.append("At tt every die draws one factor for all its resistors and, independently, another "
                 "for all its capacitors from these split normal distributions. Its wt is scaled by "
                 "1/(R C) on the assumption that the constant-gm bias makes gm follow 1/R.\n")
    write("model_mismatch.rst", parts)


def failing_dies(rows, bounds):
    """Dies that failed the trim or the response, or fall outside any limit, each counted once."""
    low_fc, high_fc = bounds["fc_mhz"]
    count = 0
    for row in rows:
        if "failed" in row:
            count += 1
            continue
        figures = [row[key] for key in ("fc_mhz", "ripple_db", "irr_db")]
        if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in figures):
            raise ValueError(f"die {row.get('die')} has figures {figures}")
        fc_mhz, ripple_db, irr_db = figures
        if not low_fc <= fc_mhz <= high_fc or ripple_db > bounds["ripple_db"] or irr_db < bounds["irr_db"]:
            count += 1
    return count


def dies_document(results):
    bounds, dies = results["limits"], results["dies"]
    low_fc, high_fc = bounds["fc_mhz"]
    centre = measure.CENTRE / 1e6
    passed = {corner: [row for row in rows if "failed" not in row] for corner, rows in dies.items()}
    summaries = {key: {corner: records.summary([row[key] for row in passed[corner]], worst)
                       for corner in CORNERS if passed[corner]}
                 for key, worst in (("residual_db", 0.0), ("fc_mhz", centre),
                                    ("ripple_db", "high"), ("irr_db", "low"))}

    def statistic(key, attribute, digits, scale=float):
        return [f"{scale(getattr(summaries[key][corner], attribute)):.{digits}f}"
                if corner in summaries[key] else "-" for corner in CORNERS]

    def count(key, low=None, high=None):
        return [records.outside([row[key] for row in passed[corner]], low, high) for corner in CORNERS]

    def codes(corner):
        kept = [row["code"] for row in passed[corner]]
        return f"{min(kept)} to {max(kept)}" if kept else "-"

    def failures(during):
        return [sum(row.get("during") == during for row in dies[corner]) for corner in CORNERS]

    failing = [failing_dies(dies[corner], bounds) for corner in CORNERS]
    rows = [["Dies", *[len(dies[corner]) for corner in CORNERS]],
            ["Failed trims", *failures("trim")],
            ["Failed responses after trim", *failures("response")],
            ["Kept code", *[codes(corner) for corner in CORNERS]],
            ["Trim residual (dB), mean", *statistic("residual_db", "mean", 2)],
            ["Trim residual (dB), sigma", *statistic("residual_db", "sigma", 2)],
            ["Trim residual (dB), worst", *statistic("residual_db", "worst", 2)],
            ["Centre frequency (MHz), mean", *statistic("fc_mhz", "mean", 4)],
            ["Centre frequency (MHz), sigma", *statistic("fc_mhz", "sigma", 4)],
            ["Centre frequency (MHz), worst", *statistic("fc_mhz", "worst", 4)],
            ["Centre error (%), worst", *statistic("fc_mhz", "worst", 2, centre_error_pct)],
            [f"Dies with the centre outside {low_fc} to {high_fc} MHz", *count("fc_mhz", low_fc, high_fc)],
            ["Passband ripple (dB), mean", *statistic("ripple_db", "mean", 3)],
            ["Passband ripple (dB), sigma", *statistic("ripple_db", "sigma", 3)],
            ["Passband ripple (dB), worst", *statistic("ripple_db", "worst", 3)],
            [f"Dies with ripple above {bounds['ripple_db']} dB", *count("ripple_db", high=bounds["ripple_db"])],
            ["Image rejection (dB), mean", *statistic("irr_db", "mean", 1)],
            ["Image rejection (dB), worst", *statistic("irr_db", "worst", 1)],
            [f"Dies with image rejection below {bounds['irr_db']} dB", *count("irr_db", low=bounds["irr_db"])],
            ["Dies failing the trim or any limit", *failing],
            [f"Failure rate, upper bound at {CONFIDENCE:.0%} confidence (%)",
             *[f"{100 * records.failure_rate_bound(failures, len(dies[corner]), CONFIDENCE):.2f}"
               for failures, corner in zip(failing, CORNERS)]]]
    parts = [f"Each die draws the mismatch of ``doc/model_mismatch.rst``, and at tt also the global spread "
             f"of the passives. It is trimmed by the start-up search, and its response is taken over "
             f"{SWEEP[0] / 1e6:g} to {SWEEP[-1] / 1e6:g} MHz in {SWEEP.size} points. The bound on the "
             f"failure rate is the one-sided Clopper-Pearson bound on the dies that fail.\n",
             records.list_table(f"Trim and response of {DIES} model dies at each corner, {SOURCE}",
                                ["Figure", *CORNERS], rows)]

    failed = [[corner, row["die"], row["during"], row["failed"]] for corner, rows_here in dies.items()
              for row in rows_here if "failed" in row]
    if failed:
        parts.append(records.list_table(f"Model dies that failed, {SOURCE}",
                                        ["Corner", "Die", "Failed in", "Error"], failed))
    else:
        parts.append("Every model die passed its trim, and every response gave its figures.\n")
    write("model_dies.rst", parts)


def imbalance_document(results):
    grid = results["imbalance"]
    rows = [[f"{gain:g}", *[f"{grid[gain, phase]:.1f}" for phase in PHASES_DEG]] for gain in GAINS_PCT]
    write("model_iq.rst", [records.list_table(
        f"Image rejection (dB) of the nominal die at tt and code {results['imbalance_code']} against the "
        f"mixer's gain and phase imbalance, {SOURCE}",
        ["Gain imbalance (%)", *[f"{phase:g} deg" for phase in PHASES_DEG]], rows)])


def retrim_document(results):
    rows = results["retrim"]
    table = []
    for row in rows:
        if "held_fc_mhz" not in row:
            table.append([f"{row['temp_c']:g}", row["held_code"], "-", "-", "-",
                          "failed", "-", "-", row["failed"]])
            continue
        held = [row["held_code"], f"{row['held_fc_mhz']:.4f}", f"{centre_error_pct(row['held_fc_mhz']):+.2f}",
                f"{row['held_ripple_db']:.3f}"]
        if "failed" in row:
            again = ["failed", "-", "-", row["failed"]]
        else:
            again = [row["retrim_code"], f"{row['retrim_fc_mhz']:.4f}",
                     f"{centre_error_pct(row['retrim_fc_mhz']):+.2f}", f"{row['retrim_ripple_db']:.3f}"]
        table.append([f"{row['temp_c']:g}", *held, *again])
    parts = [records.list_table(
        f"Code trimmed at {HELD_AT} C and held across temperature, tt and 1.8 V, against a retrim at each "
        f"temperature, {SOURCE}",
        ["Temperature (C)", "Held code", "Held fc (MHz)", "Held centre error (%)", "Held ripple (dB)",
         "Retrimmed code", "Retrimmed fc (MHz)", "Retrimmed centre error (%)", "Retrimmed ripple (dB)"], table)]

    measured = [row for row in rows if "held_fc_mhz" in row]
    temperatures = [row["temp_c"] for row in measured]
    drift = records.drift_per_degree(temperatures, [centre_error_pct(row["held_fc_mhz"]) for row in measured])
    parts.append(f"With the code held, a line fitted over {min(temperatures):g} to {max(temperatures):g} C "
                 f"gives a centre drift of {drift:+.4f}% per degree, so the centre error of the held code "
                 f"reaches {DRIFT_LIMIT:g}% after a change of {records.interval(drift, DRIFT_LIMIT):.0f} C.\n")
    write("model_retrim.rst", parts)


def noise_document(results):
    noise, codes = results["noise"], results["noise_codes"]
    rows = [[name, *[f"{noise[corner][name]:.1f}" for corner in CORNERS]] for name in noise["tt"]]
    write("model_noise.rst", [records.list_table(
        f"Input-referred noise (nV/rtHz) at {measure.CENTRE / 1e6:g} MHz by source, nominal die at its "
        f"trimmed code (" + ", ".join(f"{corner} {codes[corner]}" for corner in CORNERS) + f"), {SOURCE}",
        ["Source", *CORNERS], rows)])


def dies_csv(results):
    with open(FOLDER / "dies.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "die", "code", "residual_db", "fc_mhz", "ripple_db", "irr_db"])
        for corner, rows in results["dies"].items():
            for row in rows:
                if "failed" in row:
                    writer.writerow([corner, row["die"], "", "", "", "", ""])
                else:
                    writer.writerow([corner, row["die"], row["code"], f"{row['residual_db']:.4f}",
                                     f"{row['fc_mhz']:.5f}", f"{row['ripple_db']:.4f}", f"{row['irr_db']:.3f}"])


def write_records(results):
    mismatch_document(results)
    dies_document(results)
    imbalance_document(results)
    retrim_document(results)
    noise_document(results)
    dies_csv(results)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def simulate():
    cells = netlist(FOLDER)

    # every header is written here, before any worker reads one
    corner_headers = {corner: header(corner, FOLDER) for corner in CORNERS}
    seeded_headers = {seed: header("tt", FOLDER, seed) for seed in {*DECK_SEEDS, *BENCH_SEEDS}}
    passive_headers = {name: header(spec, FOLDER) for name, spec in PASSIVES.items()}
    retrim_headers = {temperature: header(f"tt:nom:{temperature}:1.8", FOLDER) for temperature in RETRIM_AT}

    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        chunks = [CODES[first:first + CODE_CHUNK] for first in range(0, len(CODES), CODE_CHUNK)]
        block_jobs = {corner: [pool.submit(block_values, corner_headers[corner], *CORNERS[corner], chunk, cells)
                               for chunk in chunks] for corner in CORNERS}
        deck_jobs = [pool.submit(mismatch_samples, seeded_headers[seed]) for seed in DECK_SEEDS]
        seed_jobs = [pool.submit(seeded_unity_gain, seeded_headers[seed], cells) for seed in BENCH_SEEDS]
        passive_jobs = {name: pool.submit(passive_corner, path, cells)
                        for name, path in passive_headers.items()}

        # the code held across temperature is that of the nominal die at tt
        nominal = {}
        nominal["tt"], tt_resistance = assemble([job.result() for job in block_jobs["tt"]], CORNERS["tt"][1])
        tt_trimmed, tt_result = model.trimmed(nominal["tt"], trim.search)
        retrim_jobs = [pool.submit(retrim_at, retrim_headers[temperature], temperature, tt_result.code, cells)
                       for temperature in RETRIM_AT]
        for corner in ("slow_cold", "fast_hot"):
            nominal[corner], _ = assemble([job.result() for job in block_jobs[corner]], CORNERS[corner][1])

        decks = [job.result() for job in deck_jobs]
        samples = {name: np.concatenate([deck[name] for deck in decks]) for name in decks[0]}
        seeded = dict(zip(BENCH_SEEDS, (job.result() for job in seed_jobs)))
        unity_gains = np.array([wt for wt in seeded.values() if not isinstance(wt, str)])
        sigmas = device_sigmas(samples, unity_gains)

        passives = {"typical": (tt_resistance["ladder"], nominal["tt"].blocks.stages[BANK_CODE][0].capacitance),
                    **{name: job.result() for name, job in passive_jobs.items()}}
        spread = {kind: records.corner_sigmas(*(passives[name][column] for name in ("typical", "high", "low")))
                  for column, kind in enumerate(("resistor", "capacitor"))}

        dies = draw_dies(sigmas, spread)
        die_jobs = {corner: [pool.submit(die_figures, nominal[corner], dies[corner][first:first + DIE_CHUNK])
                             for first in range(0, DIES, DIE_CHUNK)] for corner in CORNERS}

        # mixer imbalance and noise on the nominal dies, here while the workers run
        imbalance = {}
        for gain in GAINS_PCT:
            for phase in PHASES_DEG:
                imbalanced = replace(tt_trimmed, die=model.Die(iq_gain=gain / 100, iq_phase_deg=phase))
                imbalance[gain, phase] = response(imbalanced)["irr_db"]
        noise, codes = {}, {}
        for corner in CORNERS:
            trimmed, result = model.trimmed(nominal[corner], trim.search)
            noise[corner] = noise_budget(trimmed)
            codes[corner] = result.code

        # the tt blocks are those of tt:nom:27:1.8, so they give the row at 27 C
        held = {"temp_c": HELD_AT, "held_code": tt_result.code, "retrim_code": tt_result.code}
        for key, value in response(tt_trimmed).items():
            held[f"held_{key}"] = held[f"retrim_{key}"] = value
        retrim = sorted([held, *[job.result() for job in retrim_jobs]], key=lambda row: row["temp_c"])
        die_rows = {corner: [row for job in jobs for row in job.result()] for corner, jobs in die_jobs.items()}

    return {"blocks": {corner: nominal[corner].blocks for corner in CORNERS}, "drawn": drawn_values(),
            "samples": samples, "seeded": seeded, "sigmas": sigmas, "passives": passives, "spread": spread,
            "dies": die_rows, "imbalance": imbalance, "imbalance_code": tt_result.code,
            "retrim": retrim, "noise": noise, "noise_codes": codes, "limits": limits()}


def main():
    start = time.time()
    results = simulate()
    with open(FOLDER / "results.pickle", "wb") as handle:
        pickle.dump(results, handle)
    write_records(results)
    own = resource.getrusage(resource.RUSAGE_SELF)
    workers = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + workers.ru_utime + workers.ru_stime
    print(f"model records written in {time.time() - start:.0f} s, {cpu:.0f} s of CPU")


if __name__ == "__main__":
    main()
