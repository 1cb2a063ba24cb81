"""Behavioural model against the transistors at one corner, its yield run and its trim drift."""
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel_dc import crossbar_nodeset, dc_channel, echoed, environment, preamble, run, tables, trim_sources  # noqa: E402
from measure import figures, gamma  # noqa: E402
from measure.wave import DataError, column, print_figure, read  # noqa: E402
from model import nestap  # noqa: E402

CELLS = ["inv_hv", "tgate", "nand3_hv", "xor2_hv", "rstring", "refswap", "bias", "buffer", "trimdac", "preamp",
         "strongarm", "preamp_p", "strongarm_p"]
SAMPLES = 2000
SEED = 20261224
DRIFT_TEMPS = (-30, 80)
DRIFT_OFFSET = 10e-3

# buffer input levels: three where the p-pair conducts alone, one at the hand-over, three on the n-pair
LEVELS = (0.3, 0.58, 0.9, 1.3, 1.7, 2.2, 2.7)

# noise sweeps: points a decade, first and last frequency
NOISE_SWEEP = (20, 10.0, 1e9)

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

# offset-setting groups of the buffer: type, gate, the other two terminals
BUFFER_GROUPS = {
    "n_pair_a": (NMOS, "VN", {"SUMA", "TN"}),
    "n_pair_b": (NMOS, "VP", {"SUMB", "TN"}),
    "p_pair_a": (PMOS, "VN", {"GA", "TP"}),
    "p_pair_b": (PMOS, "VP", {"GB", "TP"}),
    "fold_a": (PMOS, "VBP", {"SUMA", "AVDD"}),
    "fold_b": (PMOS, "VBP", {"SUMB", "AVDD"}),
    "mirror_a": (NMOS, "XA", {"GA", "VSS"}),
    "mirror_b": (NMOS, "XA", {"GB", "VSS"}),
}
INPUT_GROUPS = ("n_pair_a", "n_pair_b", "p_pair_a", "p_pair_b")

PREAMP_GROUPS = {
    "pair_a": (NMOS, "INP", {"OUTN", "TAIL"}),
    "pair_b": (NMOS, "INN", {"OUTP", "TAIL"}),
}
PREAMP_P_GROUPS = {
    "pair_a": (PMOS, "INP", {"OUTN", "TAIL"}),
    "pair_b": (PMOS, "INN", {"OUTP", "TAIL"}),
}
TRIM_GROUPS = {f"unit_{bit}": (PMOS, "VBP", {f"D{bit}", "AVDD"}) for bit in range(nestap.TRIM_BITS)}
TRIM_GROUPS["half"] = (PMOS, "VBP", {"DH", "AVDD"})
TRIM_UNITS = {**{f"unit_{bit}": 1 << bit for bit in range(nestap.TRIM_BITS)}, "half": 1}

LATCH_GROUPS = {
    "pair_a": (NMOS, "INP", {"DP", "TAIL"}),
    "pair_b": (NMOS, "INN", {"DN", "TAIL"}),
    "cross_na": (NMOS, "XP", {"XN", "DP"}),
    "cross_nb": (NMOS, "XN", {"XP", "DN"}),
    "cross_pa": (PMOS, "XP", {"XN", "AVDD"}),
    "cross_pb": (PMOS, "XN", {"XP", "AVDD"}),
}

LATCH_P_GROUPS = {
    "pair_a": (PMOS, "INP", {"DP", "TAIL"}),
    "pair_b": (PMOS, "INN", {"DN", "TAIL"}),
    "cross_na": (NMOS, "XP", {"XN", "VSS"}),
    "cross_nb": (NMOS, "XN", {"XP", "VSS"}),
    "cross_pa": (PMOS, "XP", {"XN", "DP"}),
    "cross_pb": (PMOS, "XN", {"XP", "DN"}),
}

# each comparator: its cells, groups, the rail its loads hang from and the clock level that resets its latch
COMPARATORS = {
    "n": ("preamp", "strongarm", PREAMP_GROUPS, LATCH_GROUPS, "AVDD", "0"),
    "p": ("preamp_p", "strongarm_p", PREAMP_P_GROUPS, LATCH_P_GROUPS, "VSS", "avdd"),
}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise DataError(f"{text!r} is no SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subcircuits(text):
    """Element lines of each .subckt, continuations joined, by lower-case name."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current].append(words)
    return cells


def instances(words_list):
    """Subcircuit instances as (name, model, nodes, parameters)."""
    found = []
    for words in words_list:
        if not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = value
        if len(plain) < 2:
            raise DataError(f"instance {words[0]} has no model")
        found.append((words[0], plain[-1].lower(), [node.upper() for node in plain[:-1]], params))
    return found


def classify(cell, table):
    """Devices of each group, with the group's total area in um2."""
    groups = {}
    for name, model, nodes, params in instances(cell):
        if model not in (NMOS, PMOS) or len(nodes) != 4:
            continue
        for group, (kind, gate, others) in table.items():
            if model == kind and nodes[1] == gate and {nodes[0], nodes[2]} == others:
                groups.setdefault(group, []).append((name, model, params))
    missing = [group for group in table if group not in groups]
    if missing:
        raise DataError(f"no devices found for {', '.join(missing)}")
    area = {}
    for group, devices in groups.items():
        area[group] = sum(spice_number(p["w"]) * spice_number(p["l"]) * spice_number(p.get("m", "1")) * 1e12
                          for _, _, p in devices)
    return groups, area


def probe(instance, device, model, value):
    return f"@n.{instance}.{device.lower()}.n{model}[{value}]"


def kit_coefficients(models):
    """MOS threshold and current-factor coefficients and the rppd body coefficients."""
    mos = (models / "sg13g2_moshv_mismatch.lib").read_text()
    values = {}
    for kind in ("nmos", "pmos"):
        for item in ("delvto", "factuo"):
            name = f"sg13g2_hv_{kind}_{item}_mm"
            match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", mos, re.M)
            if not match:
                raise DataError(f"{name} not found in sg13g2_moshv_mismatch.lib")
            values[name] = spice_number(match.group(1))
    resistors = (models / "resistors_mod_mismatch.lib").read_text()
    block = re.search(r"^\.subckt rppd .*?^\.ends rppd", resistors, re.M | re.S)
    if not block:
        raise DataError("no rppd subcircuit in resistors_mod_mismatch.lib")
    for item in ("smm_rsh", "smm_w", "smm_l"):
        match = re.search(rf"^\+\s*{item}\s*=\s*([-+.\deE]+)", block.group(0), re.M)
        if not match:
            raise DataError(f"{item} not found in the rppd model")
        values[f"rppd_{item}"] = float(match.group(1))
    return values


def mos_pair(coefficients, model, area):
    kind = "nmos" if model == NMOS else "pmos"
    return (nestap.mos_sigma(coefficients[f"sg13g2_hv_{kind}_delvto_mm"], area),
            nestap.mos_sigma(coefficients[f"sg13g2_hv_{kind}_factuo_mm"], area))


def string_steps(devices, steps):
    """The string's rppd segments, step by step, walked from T0 to the top tap.

    A dummy (both ends on one node) is left out. Every other segment must lie on the one path, and
    each tap must end exactly one step.
    """
    segments = [(nodes[0], nodes[1], params) for _, model_name, nodes, params in devices
                if model_name == "rppd" and nodes[0] != nodes[1]]
    ends = {}
    for index, (first, second, _) in enumerate(segments):
        ends.setdefault(first, []).append(index)
        ends.setdefault(second, []).append(index)
    grouped, current, node, used = [], [], "T0", set()
    for _ in range(len(segments)):
        following = [index for index in ends.get(node, []) if index not in used]
        if len(following) != 1:
            raise DataError(f"the string branches or stops at {node}")
        index = following[0]
        used.add(index)
        current.append(segments[index][2])
        first, second, _ = segments[index]
        node = second if node == first else first
        if node == f"T{len(grouped) + 1}":
            grouped.append(current)
            current = []
            if len(grouped) == steps:
                break
        elif re.fullmatch(r"T\d+", node):
            raise DataError(f"the string reaches {node} out of order")
    if len(grouped) != steps or len(used) != len(segments):
        raise DataError(f"the string's rppd segments do not make {steps} steps from T0 to T{steps}")
    return grouped


def step_relative(coefficients, segments):
    """Relative sigma of a step of series segments, each weighted by its length."""
    lengths = np.array([spice_number(params["l"]) for params in segments])
    sigmas = np.array([rppd_relative(coefficients, params) for params in segments])
    return float(np.sqrt(np.sum((sigmas * lengths) ** 2)) / np.sum(lengths))


def rppd_relative(coefficients, params):
    return nestap.rppd_sigma(spice_number(params["w"]) * 1e6, spice_number(params["l"]) * 1e6,
                             coefficients["rppd_smm_rsh"], coefficients["rppd_smm_w"], coefficients["rppd_smm_l"])


def block(suffix, trim, vp, vn=None, half=False):
    """Bias, trim DAC and buffer in unity gain unless vn is given; nets carry the suffix."""
    vn = vn or f"out{suffix}"
    trims = " ".join(f"{suffix}trim{bit}" for bit in range(5))
    trimbs = " ".join(f"{suffix}trimb{bit}" for bit in range(5))
    return trim_sources(trim, half, prefix=suffix) + [
        f"xbias{suffix} avdd 0 ipre{suffix} vbp{suffix} vbn{suffix} vbpc{suffix} vbnc{suffix} vref{suffix} bias",
        f"xtrim{suffix} {trims} {trimbs} {suffix}half {suffix}halfb vbp{suffix} avdd 0 suma{suffix} sumb{suffix}"
        " trimdac",
        f"xbuf{suffix} {vp} {vn} avdd 0 vbp{suffix} vbpc{suffix} vbnc{suffix} vref{suffix} out{suffix}"
        f" suma{suffix} sumb{suffix} buffer",
    ]


def supplies(temperature=None):
    lines = ["vavdd avdd 0 {vdd}"]
    if temperature is not None:
        # the corner's header sets its own temperature and the later line wins; tcheck shows which
        lines += [f".temp {temperature}", "itcheck 0 ntcheck 1m", "rtcheck ntcheck 0 1k tc1=0.01"]
    return lines


def control(*lines):
    return [".control", "set num_threads=1", "set numdgt=10", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=9 rshunt=1e12", *lines, ".endc"]


def prints(names):
    return [f"print {name}" for name in names]


def string_run(folder, crossed=False):
    """The string's taps through the crossbar, from the 50 Ohm reference sources."""
    names = [f"tap_{code}" for code in range(gamma.CODES)]
    high, low = ("{vdd}", "0") if crossed else ("0", "{vdd}")
    name = "string_crossed" if crossed else "string"
    deck = preamble("nestap model: string taps", levels=[]) + supplies() + [
        "vrefh refh_src 0 2.7",
        "rrefh refh_src vrefh 50",
        "vrefl refl_src 0 0.3",
        "rrefl refl_src vrefl 50",
        f"vcross cross 0 {high}",
        f"vcrossb crossb 0 {low}",
        "xswap vrefh vrefl t0 t63 cross crossb avdd 0 refswap",
        crossbar_nodeset("xswap", crossed),
        "xstring " + " ".join(f"t{code}" for code in range(gamma.CODES)) + " 0 rstring",
    ]
    deck += control("op", *[f"let tap_{code} = v(t{code})" for code in range(gamma.CODES)],
                    "let string_current = -i(vrefh)", *prints(names + ["string_current"]))
    run(deck, name, folder)
    values = echoed((folder / f"{name}.log").read_text(), names + ["string_current"])
    return np.array([values[name] for name in names]), values["string_current"]


def level_source(volts):
    pairs = ", ".join(f"{index}, {value:.9g}" for index, value in enumerate(volts))
    return ["vindex index 0 0", f"bvp vp 0 v = pwl(v(index), {pairs})"]


def block_dc(folder, levels, devices, units):
    """Outputs at trim 0 and 31 at each input level, and g_m and I_D of the offset-setting devices
    and of the trim units at trim 16."""
    probes, names = [], []
    for instance, prefix, groups in (("xbufmid", "buf", devices), ("xtrimmid", "trim", units)):
        for members in groups.values():
            for device, model, _ in members:
                for value in ("gm", "ids"):
                    probes.append(probe(instance, device, model, value))
                    names.append(f"{value}_{prefix}_{device.lower()}")
    lets = [f"let {name} = abs({item})" for name, item in zip(names, probes)]
    deck = preamble("nestap model: buffer and trim dac at a few input levels", levels=[]) + supplies()
    deck += level_source(levels)
    deck += block("lo", 0, "vp") + block("hi", nestap.TRIM_MAX, "vp") + block("mid", nestap.TRIM_MID, "vp")
    deck += control("save " + " ".join(["v(vp)", "v(outlo)", "v(outhi)"] + probes),
                    f"dc vindex 0 {len(levels) - 1} 1", "let vp = v(vp)",
                    "let out_lo = v(outlo)", "let out_hi = v(outhi)", *lets,
                    "wrdata block.dat vp out_lo out_hi " + " ".join(names))
    run(deck, "block", folder)
    columns = read(folder / "block.dat")
    vp = column(columns, "vp")
    if len(vp) != len(levels) or np.max(np.abs(vp - np.asarray(levels))) > 1e-6:
        raise DataError(f"block.dat does not hold the buffer at the {len(levels)} input levels")
    return columns


def total(columns, prefix, members, value):
    return sum(column(columns, f"{value}_{prefix}_{device.lower()}") for device, _, _ in members)


def weights(columns, devices, area, coefficients, levels, taps, crossed_taps):
    """Each group's sigmas with its g_m and I_D over the input g_m, from the levels to every tap of
    both tables."""
    gm_in = sum(total(columns, "buf", devices[group], "gm") for group in INPUT_GROUPS) / 2
    if np.any(gm_in <= 0):
        raise DataError("the input pairs carry no g_m at some level")
    groups = []
    for group, members in devices.items():
        vt, beta = mos_pair(coefficients, members[0][1], area[group])
        gm = total(columns, "buf", members, "gm") / gm_in
        ids = total(columns, "buf", members, "ids") / gm_in
        groups.append(nestap.Group(group, vt, beta, np.interp(taps, levels, gm), np.interp(taps, levels, ids),
                                   np.interp(crossed_taps, levels, gm), np.interp(crossed_taps, levels, ids)))
    return groups


def unit_sigma(columns, units, area, coefficients, levels, volts):
    """Relative sigma of one trim unit's current at an input level, and the units' g_m over I_D.

    Every weight must hold its count of units of one size. The coefficients are the kit's
    sg13g2_hv_pmos_delvto_mm and _factuo_mm in libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib.
    """
    sizes = []
    for group, members in units.items():
        count = sum(spice_number(params.get("m", "1")) for _, _, params in members)
        if count != TRIM_UNITS[group]:
            raise DataError(f"trim dac {group} holds {count:g} units, {TRIM_UNITS[group]} expected")
        sizes.append(area[group] / count)
    if max(sizes) - min(sizes) > 1e-6 * max(sizes):
        raise DataError("the trim dac's units differ in size")
    gm = sum(total(columns, "trim", members, "gm") for members in units.values())
    ids = sum(total(columns, "trim", members, "ids") for members in units.values())
    if np.any(ids <= 0):
        raise DataError("the trim units carry no current at some level")
    gm_over_id = float(np.interp(volts, levels, gm / ids))
    vt, beta = mos_pair(coefficients, PMOS, sizes[0])
    return nestap.current_sigma(vt, beta, gm_over_id), gm_over_id


def noise_line(node, source):
    points, start, stop = NOISE_SWEEP
    return f"noise {node} {source} dec {points} {start:g} {stop:g}"


def loop_run(folder, vp, name="loop"):
    """Loop gain with 30 pF, and the buffer's input-referred noise with the loop open at AC."""
    deck = preamble("nestap model: buffer loop gain with 30 pF", levels=[]) + supplies()
    deck += [f"vvp vp 0 {vp:.9g}"] + block("", nestap.TRIM_MID, "vp", vn="vn") + [
        "cload out 0 30p",
        "* loop broken at VN, closed at DC through lbrk and driven at AC through cbrk",
        "xsw out fb avdd 0 avdd 0 tgate",
        "lbrk fb vn 1e6",
        "cbrk vn inj 1",
        "vinj inj 0 dc 0 ac 1",
    ]
    deck += control("ac dec 20 1 100meg", "let loop = -v(out)/v(vn)", f"wrdata {name}.dat loop",
                    noise_line("v(out)", "vinj"), "setplot noise1", f"wrdata {name}_noise.dat inoise_spectrum")
    run(deck, name, folder)
    columns = read(folder / f"{name}.dat", complex_columns=True)
    loop = figures.loop_figures(np.real(column(columns, "frequency")), column(columns, "loop"))
    return loop, read(folder / f"{name}_noise.dat")


def output_noise_run(folder, vp, name="output_noise"):
    deck = preamble("nestap model: output noise in unity gain with 30 pF", levels=[]) + supplies()
    deck += [f"vvp vp 0 dc {vp:.9g} ac 1"] + block("", nestap.TRIM_MID, "vp") + ["cload out 0 30p"]
    deck += control(noise_line("v(out)", "vvp"), "setplot noise1", f"wrdata {name}.dat onoise_spectrum")
    run(deck, name, folder)
    return read(folder / f"{name}.dat")


def preamp_noise_run(folder, vp, comparator="n"):
    preamp, latch, _, _, _, reset = COMPARATORS[comparator]
    name = f"{preamp}_noise"
    deck = preamble("nestap model: preamp noise into the latch", levels=[]) + supplies() + [
        f"vinp inp 0 dc {vp:.9g} ac 1",
        f"vinn inn 0 {vp:.9g}",
        "xbias avdd 0 ipre vbp vbn vbpc vbnc vref bias",
        f"xpre inp inn outp outn avdd 0 ipre avdd 0 {preamp}",
        "* latch held in reset, its input pair loads the preamp",
        f"xlatch outp outn {reset} q qb avdd 0 {latch}",
    ]
    deck += control(noise_line("v(outp,outn)", "vinp"), "setplot noise1",
                    f"wrdata {name}.dat inoise_spectrum onoise_spectrum")
    run(deck, name, folder)
    return read(folder / f"{name}.dat")


def preamp_loads(cells, preamp="preamp", rail="AVDD"):
    """Each load resistor as the chain of rppd segments from its rail to its output, in order.

    A drawn load is a series of segments joined through nets that touch no other device, and a
    schematic one is a chain of one.
    """
    resistors = [(nodes[:2], params) for _, model, nodes, params in instances(cells[preamp])
                 if model == "rppd" and nodes[0] != nodes[1]]
    touches = {}
    for _, model, nodes, _ in instances(cells[preamp]):
        for node in set(nodes[:2] if model == "rppd" else nodes):
            touches[node] = touches.get(node, 0) + 1
    chains = {}
    for start in [index for index, (ends, _) in enumerate(resistors) if rail in ends]:
        chain, index, node = [], start, rail
        while True:
            ends, params = resistors[index]
            chain.append(params)
            node = ends[1] if ends[0] == node else ends[0]
            onward = [other for other, (others, _) in enumerate(resistors) if node in others and other != index]
            if touches.get(node) != 2 or len(onward) != 1 or len(chain) > len(resistors):
                break
            index = onward[0]
        chains.setdefault(node, []).append(chain)
    loads = []
    for output in ("OUTN", "OUTP"):
        if len(chains.get(output, [])) != 1:
            raise DataError(f"the {preamp}'s load to {output} is no single chain of resistors from {rail}")
        loads.append(chains[output][0])
    return loads


def chain_relative(coefficients, chain):
    """Relative sigma of segments in series, each weighted by its share of the resistance."""
    squares = [spice_number(params["l"]) / spice_number(params["w"]) for params in chain]
    total = sum(squares)
    return math.sqrt(sum((rppd_relative(coefficients, params) * share / total) ** 2
                         for params, share in zip(chain, squares)))


def rppd_noise_run(folder, params):
    """One preamp load alone, fed by a current source, so that R is onoise over inoise."""
    deck = preamble("nestap model: rppd thermal noise", levels=[]) + [
        f"xload load 0 0 rppd w={params['w']} l={params['l']} b=0",
        "iload 0 load dc 0 ac 1",
    ]
    deck += control(noise_line("v(load)", "iload"), "setplot noise1",
                    "wrdata rppd_noise.dat inoise_spectrum onoise_spectrum")
    run(deck, "rppd_noise", folder)
    return read(folder / "rppd_noise.dat"), analysis_temperature((folder / "rppd_noise.log").read_text())


def analysis_temperature(text):
    stated = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if len(stated) != 1:
        raise DataError(f"the log states {len(stated)} analysis temperatures, one expected")
    return stated.pop()


def rppd_noise_ratio(columns, celsius):
    """The load's density over sqrt(4kTR) at the sweep's first point, where it carries no current."""
    onoise, inoise = column(columns, "onoise_spectrum")[0], column(columns, "inoise_spectrum")[0]
    if not inoise > 0:
        raise DataError("the rppd noise run gave no input-referred density")
    return onoise / nestap.thermal_density(onoise / inoise, celsius)


def noise_figures(buffer, output, preamp, gain):
    """Noise of one decision and of the output, all in volts.

    ngspice has no periodic noise analysis and its devices are silent in transient, so these are
    estimates from .noise at the operating point: the buffer's input-referred density averaged over
    the integration window, the preamp's output noise over the whole sweep (the latch strobes a
    settled preamp) referred to its input, and the unity-gain output over the whole sweep. The
    comparator's slow noise is not trimmed away with the buffer offset, so it counts from 10 Hz.
    """
    frequency, density = column(buffer, "frequency"), column(buffer, "inoise_spectrum")
    onoise, inoise = column(preamp, "onoise_spectrum"), column(preamp, "inoise_spectrum")
    if not inoise[0] > 0:
        raise DataError("the preamp noise run gave no input-referred density")
    preamp_gain = onoise[0] / inoise[0]
    buffer_rms = nestap.window_rms(frequency, density)
    comparator_rms = nestap.band_rms(column(preamp, "frequency"), onoise) / preamp_gain
    return {
        "buffer_density": float(np.interp(1 / (2 * nestap.INTEGRATION_TIME), frequency, density)),
        "buffer": buffer_rms,
        "comparator": comparator_rms,
        "trial": math.hypot(buffer_rms, comparator_rms / gain),
        "output": nestap.band_rms(column(output, "frequency"), column(output, "onoise_spectrum")),
        "preamp_gain": preamp_gain,
    }


def comparator_op(folder, vp, cells, coefficients, comparator="n"):
    """Preamp gain and the input-referred sigma of preamp and latch."""
    preamp, latch, preamp_groups, latch_groups, rail, _ = COMPARATORS[comparator]
    pre_devices, pre_area = classify(cells[preamp], preamp_groups)
    latch_devices, latch_area = classify(cells[latch], latch_groups)
    loads = preamp_loads(cells, preamp, rail)

    deck = preamble("nestap model: preamp operating point", levels=[]) + supplies()
    for suffix, split in (("0", 0.0), ("p", 0.5e-3), ("n", -0.5e-3)):
        deck += [
            f"vinp{suffix} inp{suffix} 0 {vp + split / 2:.9g}",
            f"vinn{suffix} inn{suffix} 0 {vp - split / 2:.9g}",
            f"xbias{suffix} avdd 0 ipre{suffix} vbp{suffix} vbn{suffix} vbpc{suffix} vbnc{suffix} vref{suffix} bias",
            f"xpre{suffix} inp{suffix} inn{suffix} outp{suffix} outn{suffix} avdd 0 ipre{suffix} avdd 0 {preamp}",
        ]
    lets, names = [], []
    for members in pre_devices.values():
        for device, model, _ in members:
            for value in ("gm", "ids"):
                name = f"{value}_{device.lower()}"
                lets.append(f"let {name} = abs({probe('xpre0', device, model, value)})")
                names.append(name)
    lets.append("let preamp_gain = (v(outpp) - v(outnp) - v(outpn) + v(outnn)) / 1e-3")
    names.append("preamp_gain")
    deck += control("op", *lets, *prints(names))
    run(deck, preamp, folder)
    values = echoed((folder / f"{preamp}.log").read_text(), names)

    def total(group, value):
        return sum(values[f"{value}_{device.lower()}"] for device, _, _ in pre_devices[group])

    gm_pair = (total("pair_a", "gm") + total("pair_b", "gm")) / 2
    overdrive = (total("pair_a", "ids") + total("pair_b", "ids")) / 2 / gm_pair
    variance = 0.0
    for group in preamp_groups:
        vt, beta = mos_pair(coefficients, pre_devices[group][0][1], pre_area[group])
        variance += vt ** 2 + (beta * overdrive) ** 2
    for chain in loads:
        variance += (chain_relative(coefficients, chain) * overdrive) ** 2
    preamp_sigma = math.sqrt(variance)

    # the regenerative pairs count at full weight at the latch input, an upper bound: their real
    # share depends on how far the input pair has moved before regeneration, which DC cannot give
    latch_sigma = math.sqrt(sum(mos_pair(coefficients, latch_devices[group][0][1], latch_area[group])[0] ** 2
                                for group in latch_groups))
    return abs(values["preamp_gain"]), preamp_sigma, latch_sigma


def transistor_search(folder, levels, crossed=False):
    """A search's decisions on DC operating points at code 48, half-step cell on."""
    trials = {}

    def trial(code):
        name = f"search_{'p' if crossed else 'n'}_{code}"
        deck = preamble(f"nestap model: trim trial {code:05b}", levels)
        deck += dc_channel(code, f"vindex index 0 {nestap.CAL_CODE}", half=True, crossed=crossed)
        deck += ["op", "let trial = v(out) - v(vp)", "print trial", ".endc"]
        run(deck, name, folder)
        trials[code] = echoed((folder / f"{name}.log").read_text(), ["trial"])["trial"]
        return trials[code]

    return nestap.search(trial), trials


def drift_run(folder, vp, temperature, loop_gain):
    name = f"drift_{'m' if temperature < 0 else 'p'}{abs(temperature)}"
    deck = preamble(f"nestap model: trim step at {temperature} C", levels=[]) + supplies(temperature)
    deck += [f"vvp vp 0 {vp:.9g}"] + block("lo", 0, "vp") + block("hi", nestap.TRIM_MAX, "vp")
    deck += control("op", "let out_lo = v(outlo)", "let out_hi = v(outhi)",
                    "let ran_at = (v(ntcheck) - 1) / 0.01 + 27", *prints(["out_lo", "out_hi", "ran_at"]))
    run(deck, name, folder)
    text = (folder / f"{name}.log").read_text()
    values = echoed(text, ["out_lo", "out_hi", "ran_at"])
    stated = re.findall(r"Doing analysis at TEMP = (\S+)", text)
    if abs(values["ran_at"] - temperature) > 0.01 or not stated or any(
            abs(float(value) - temperature) > 0.01 for value in stated):
        raise DataError(f"{name} did not run at {temperature} C")
    offset, step = nestap.offset_and_step(values["out_lo"], values["out_hi"], vp, loop_gain)
    return float(offset), float(step)


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def spread_of_decisions(folder, comparator, vp, cells, coefficients):
    """One search's loop at its input level, its comparator sigma over the integration gain there,
    and its noise figures."""
    suffix = "" if comparator == "n" else "_p"
    loop, buffer_noise = loop_run(folder, vp, f"loop{suffix}")
    gain = nestap.integration_gain(loop["ugf_mhz"] * 1e6)
    preamp_gain, preamp_sigma, latch_sigma = comparator_op(folder, vp, cells, coefficients, comparator)
    noise = noise_figures(buffer_noise, output_noise_run(folder, vp, f"output_noise{suffix}"),
                          preamp_noise_run(folder, vp, comparator), gain)
    return {
        "gain": gain,
        "preamp_gain": preamp_gain,
        "preamp_sigma": preamp_sigma,
        "latch_sigma": latch_sigma,
        "sigma": nestap.decision_sigma(preamp_sigma, latch_sigma, preamp_gain, gain),
        "noise": noise,
        "loop": loop,
    }


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        cells = subcircuits(Path(environment("SIGNOFF_NETLIST")).read_text())
        missing = [cell for cell in CELLS if cell not in cells]
        if missing:
            raise DataError(f"cells {missing} are not in the bench's netlist")
        coefficients = kit_coefficients(Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/models")
        dac_levels = ["decoder3to8", "tap_array", "dac"]

        # model parameters from the blocks
        taps, current = string_run(folder)
        crossed_taps, _ = string_run(folder, crossed=True)
        tap, crossed_tap = taps[nestap.CAL_CODE], crossed_taps[nestap.CAL_CODE]
        devices, area = classify(cells["buffer"], BUFFER_GROUPS)
        units, unit_area = classify(cells["trimdac"], TRIM_GROUPS)
        levels = np.array(LEVELS)
        columns = block_dc(folder, levels, devices, units)
        search_n = spread_of_decisions(folder, "n", tap, cells, coefficients)
        search_p = spread_of_decisions(folder, "p", crossed_tap, cells, coefficients)
        loop = search_n["loop"]
        loop_gain = 10 ** (loop["dc_gain_db"] / 20)
        unity_hz = loop["ugf_mhz"] * 1e6
        offset, step = nestap.offset_and_step(column(columns, "out_lo"), column(columns, "out_hi"), levels, loop_gain)
        channel = nestap.Channel(taps, nestap.Buffer(levels, offset, step, loop_gain), unity_hz, crossed_taps)

        # transistors through the whole dac at their own trims
        with ThreadPoolExecutor(max_workers=2) as pool:
            searches = [pool.submit(transistor_search, folder, dac_levels, crossed) for crossed in (False, True)]
            (trim, trials), (trim_p, trials_p) = [search.result() for search in searches]
        transistor, crossed_transistor = tables(folder, trim, trim_p, {False: "transistor", True: "transistor_crossed"},
                                                dac_levels)
        compared = nestap.agreement(channel, transistor, crossed_transistor)
        model_trims = (compared["model_trim"], compared["model_trim_p"])
        model = channel.line_volts(model_trims)
        crossed_model = channel.line_volts(model_trims, crossed=True)
        write_csv(folder / "model_codes.csv",
                  ["code", "tap_v", "model_v", "transistor_v", "crossed_tap_v", "crossed_model_v", "crossed_transistor_v"],
                  [[code, f"{taps[code]:.9g}", f"{model[code]:.9g}", f"{transistor[code]:.9g}",
                    f"{crossed_taps[code]:.9g}", f"{crossed_model[code]:.9g}", f"{crossed_transistor[code]:.9g}"]
                   for code in range(gamma.CODES)])

        # spread between channels and between trials
        groups = weights(columns, devices, area, coefficients, levels, taps, crossed_taps)
        # the body's sigma is put on the whole segment, heads included, which overstates it by the heads' share
        steps = string_steps(instances(cells["rstring"]), gamma.CODES - 1)
        step_sigma = np.array([step_relative(coefficients, segments) for segments in steps])
        rppd_ratio = rppd_noise_ratio(*rppd_noise_run(folder, preamp_loads(cells)[0][0]))
        if abs(rppd_ratio - 1) > 0.1:
            raise DataError(f"an rppd load shows {rppd_ratio:.3g} times its thermal noise, so .noise cannot be trusted")
        unit, gm_over_id = unit_sigma(columns, units, unit_area, coefficients, levels, tap)
        spread = nestap.Spread(groups, step_sigma, current, search_n["sigma"], search_n["noise"]["trial"], unit,
                               search_p["sigma"], search_p["noise"]["trial"])
        rows = nestap.yield_run(channel, spread, SAMPLES, SEED)
        # volts in millivolts, codes and errors as they are
        yield_columns = [("offset_before", 1e3), ("offset_p_before", 1e3), ("trim_code", 1), ("trim_p_code", 1),
                         ("offset", 1e3), ("offset_p", 1e3), ("worst_error_lsb", 1), ("worst_mirrored_error_lsb", 1),
                         ("dc_residue", 1e3)]
        header = [key + ("_mv" if scale == 1e3 else "") for key, scale in yield_columns]
        write_csv(folder / "yield.csv", ["sample"] + header,
                  [[index] + [f"{row[key] * scale:.6g}" for key, scale in yield_columns]
                   for index, row in enumerate(rows)])
        offset_sigma = nestap.group_sigma(groups)

        # trim drift; the offset is held over temperature and only the trim step moves
        cold = drift_run(folder, tap, DRIFT_TEMPS[0], loop_gain)
        hot = drift_run(folder, tap, DRIFT_TEMPS[1], loop_gain)
        _, drift = nestap.drift(DRIFT_OFFSET, cold, hot)
        _, drift_3sigma = nestap.drift(3 * offset_sigma, cold, hot)
        recalibration = nestap.recalibration_change(cold[1], hot[1], DRIFT_TEMPS[1] - DRIFT_TEMPS[0])

        print_figure("agreement_mv", compared["worst"] * 1e3)
        print_figure("agreement_code", compared["code"])
        print_figure("agreement_crossed", int(compared["crossed"]))
        print_figure("straight_agreement_mv", nestap.largest(compared["difference"])[1] * 1e3)
        print_figure("crossed_agreement_mv", nestap.largest(compared["crossed_difference"])[1] * 1e3)
        print_figure("transistor_trim_code", trim)
        print_figure("transistor_trim_p_code", trim_p)
        print_figure("model_trim_code", model_trims[0])
        print_figure("model_trim_p_code", model_trims[1])
        print_figure("trim_difference", nestap.trim_difference(model_trims, (trim, trim_p)))
        for pair, found in (("", trials), ("p_", trials_p)):
            for code in sorted(found, reverse=True):
                print_figure(f"trial_{pair}{code}_mv", found[code] * 1e3)
        for level, level_offset, level_step in zip(LEVELS, offset, step):
            print_figure(f"level_{level * 1e3:.0f}_offset_mv", level_offset * 1e3)
            print_figure(f"level_{level * 1e3:.0f}_step_mv", level_step * 1e3)
        print_figure("offset_mv", channel.seen() * 1e3)
        print_figure("offset_p_mv", channel.seen(crossed=True) * 1e3)
        print_figure("trim_step_mv", channel.step[nestap.CAL_CODE] * 1e3)
        print_figure("trim_p_step_mv", channel.crossed_step[nestap.CAL_CODE] * 1e3)
        print_figure("trim_step_code_8_mv", channel.step[8] * 1e3)
        print_figure("loop_gain_db", loop["dc_gain_db"])
        print_figure("loop_gain_p_db", search_p["loop"]["dc_gain_db"])
        print_figure("unity_mhz", loop["ugf_mhz"])
        print_figure("unity_p_mhz", search_p["loop"]["ugf_mhz"])
        print_figure("offset_sigma_mv", offset_sigma * 1e3)
        print_figure("offset_p_sigma_mv", nestap.group_sigma(groups, crossed=True) * 1e3)
        print_figure("offset_sigma_code_8_mv", nestap.group_sigma(groups, 8) * 1e3)
        for pair, search in (("", search_n), ("p_", search_p)):
            print_figure(f"integration_{pair}gain", search["gain"])
            print_figure(f"preamp_{pair}gain", search["preamp_gain"])
            print_figure(f"preamp_{pair}sigma_mv", search["preamp_sigma"] * 1e3)
            print_figure(f"latch_{pair}sigma_mv", search["latch_sigma"] * 1e3)
            print_figure(f"comparator_{pair}sigma_mv", math.hypot(
                search["preamp_sigma"], search["latch_sigma"] / search["preamp_gain"]) * 1e3)
            print_figure(f"decision_{pair}sigma_mv", search["sigma"] * 1e3)
            print_figure(f"buffer_{pair}density_nv", search["noise"]["buffer_density"] * 1e9)
            print_figure(f"buffer_{pair}noise_uv", search["noise"]["buffer"] * 1e6)
            print_figure(f"comparator_{pair}noise_uv", search["noise"]["comparator"] * 1e6)
            print_figure(f"decision_{pair}noise_uv", search["noise"]["trial"] * 1e6)
            print_figure(f"output_{pair}noise_uv", search["noise"]["output"] * 1e6)
        print_figure("rppd_noise_ratio", rppd_ratio)
        print_figure("trim_unit_gm_over_id", gm_over_id)
        print_figure("trim_unit_sigma_percent", unit * 100)
        print_figure("yield_percent", nestap.yield_percent(rows))
        for figure, key, scale in (("yield_worst_offset_mv", "offset", 1e3),
                                   ("yield_worst_offset_p_mv", "offset_p", 1e3),
                                   ("yield_worst_error_lsb", "worst_error_lsb", 1),
                                   ("yield_worst_mirrored_error_lsb", "worst_mirrored_error_lsb", 1),
                                   ("yield_worst_dc_residue_mv", "dc_residue", 1e3),
                                   ("yield_worst_offset_before_mv", "offset_before", 1e3),
                                   ("yield_worst_offset_p_before_mv", "offset_p_before", 1e3)):
            print_figure(figure, nestap.largest([row[key] for row in rows])[1] * scale)
        print_figure("trim_step_cold_mv", cold[1] * 1e3)
        print_figure("trim_step_hot_mv", hot[1] * 1e3)
        print_figure("drift_mv", drift * 1e3)
        print_figure("drift_3sigma_mv", drift_3sigma * 1e3)
        print_figure("recal_delta_c", recalibration)
    except (DataError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
