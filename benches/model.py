"""Behavioural model against the transistors at one corner, its yield run and its trim drift."""
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel_dc import dc_channel, echoed, environment, preamble, run, sweep, trim_sources  # noqa: E402
from measure import figures, gamma  # noqa: E402
from measure.wave import DataError, column, print_figure, read  # noqa: E402
from model import nestap  # noqa: E402

CELLS = ["inv_hv", "tgate", "nand3_hv", "xor2_hv", "rstring", "bias", "buffer", "trimdac", "preamp", "strongarm"]
SAMPLES = 2000
SEED = 20261224
DRIFT_TEMPS = (-30, 80)
DRIFT_OFFSET = 10e-3

# buffer input levels: two where the p-pair conducts alone, one at the hand-over, three on the n-pair
LEVELS = (0.3, 0.9, 1.3, 1.7, 2.2, 2.7)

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


def string_run(folder):
    names = [f"tap_{code}" for code in range(gamma.CODES)]
    deck = preamble("nestap model: string taps", levels=[]) + supplies() + [
        "vrefh refh_src 0 2.7",
        "rrefh refh_src t63 50",
        "vrefl refl_src 0 0.3",
        "rrefl refl_src t0 50",
        "xstring " + " ".join(f"t{code}" for code in range(gamma.CODES)) + " 0 rstring",
    ]
    deck += control("op", *[f"let tap_{code} = v(t{code})" for code in range(gamma.CODES)],
                    "let string_current = -i(vrefh)", *prints(names + ["string_current"]))
    run(deck, "string", folder)
    values = echoed((folder / "string.log").read_text(), names + ["string_current"])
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


def loop_run(folder, vp):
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
    deck += control("ac dec 20 1 100meg", "let loop = -v(out)/v(vn)", "wrdata loop.dat loop",
                    noise_line("v(out)", "vinj"), "setplot noise1", "wrdata buffer_noise.dat inoise_spectrum")
    run(deck, "loop", folder)
    columns = read(folder / "loop.dat", complex_columns=True)
    loop = figures.loop_figures(np.real(column(columns, "frequency")), column(columns, "loop"))
    return loop, read(folder / "buffer_noise.dat")


def output_noise_run(folder, vp):
    deck = preamble("nestap model: output noise in unity gain with 30 pF", levels=[]) + supplies()
    deck += [f"vvp vp 0 dc {vp:.9g} ac 1"] + block("", nestap.TRIM_MID, "vp") + ["cload out 0 30p"]
    deck += control(noise_line("v(out)", "vvp"), "setplot noise1", "wrdata output_noise.dat onoise_spectrum")
    run(deck, "output_noise", folder)
    return read(folder / "output_noise.dat")


def preamp_noise_run(folder, vp):
    deck = preamble("nestap model: preamp noise into the latch", levels=[]) + supplies() + [
        f"vinp inp 0 dc {vp:.9g} ac 1",
        f"vinn inn 0 {vp:.9g}",
        "xbias avdd 0 ipre vbp vbn vbpc vbnc vref bias",
        "xpre inp inn outp outn avdd 0 ipre avdd 0 preamp",
        "* latch held in reset, its input pair loads the preamp",
        "xlatch outp outn 0 q qb avdd 0 strongarm",
    ]
    deck += control(noise_line("v(outp,outn)", "vinp"), "setplot noise1",
                    "wrdata preamp_noise.dat inoise_spectrum onoise_spectrum")
    run(deck, "preamp_noise", folder)
    return read(folder / "preamp_noise.dat")


def preamp_loads(cells):
    """Each load resistor as the chain of rppd segments from AVDD to its output, in order.

    A drawn load is a series of segments joined through nets that touch no other device, and a
    schematic one is a chain of one.
    """
    resistors = [(nodes[:2], params) for _, model, nodes, params in instances(cells["preamp"])
                 if model == "rppd" and nodes[0] != nodes[1]]
    touches = {}
    for _, model, nodes, _ in instances(cells["preamp"]):
        for node in set(nodes[:2] if model == "rppd" else nodes):
            touches[node] = touches.get(node, 0) + 1
    chains = {}
    for start in [index for index, (ends, _) in enumerate(resistors) if "AVDD" in ends]:
        chain, index, node = [], start, "AVDD"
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
            raise DataError(f"the preamp's load to {output} is no single chain of resistors from AVDD")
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


def comparator_op(folder, vp, cells, coefficients):
    """Preamp gain and the input-referred sigma of preamp and latch."""
    pre_devices, pre_area = classify(cells["preamp"], PREAMP_GROUPS)
    latch_devices, latch_area = classify(cells["strongarm"], LATCH_GROUPS)
    loads = preamp_loads(cells)

    deck = preamble("nestap model: preamp operating point", levels=[]) + supplies()
    for suffix, split in (("0", 0.0), ("p", 0.5e-3), ("n", -0.5e-3)):
        deck += [
            f"vinp{suffix} inp{suffix} 0 {vp + split / 2:.9g}",
            f"vinn{suffix} inn{suffix} 0 {vp - split / 2:.9g}",
            f"xbias{suffix} avdd 0 ipre{suffix} vbp{suffix} vbn{suffix} vbpc{suffix} vbnc{suffix} vref{suffix} bias",
            f"xpre{suffix} inp{suffix} inn{suffix} outp{suffix} outn{suffix} avdd 0 ipre{suffix} avdd 0 preamp",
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
    run(deck, "preamp", folder)
    values = echoed((folder / "preamp.log").read_text(), names)

    def total(group, value):
        return sum(values[f"{value}_{device.lower()}"] for device, _, _ in pre_devices[group])

    gm_pair = (total("pair_a", "gm") + total("pair_b", "gm")) / 2
    overdrive = (total("pair_a", "ids") + total("pair_b", "ids")) / 2 / gm_pair
    variance = 0.0
    for group in PREAMP_GROUPS:
        vt, beta = mos_pair(coefficients, pre_devices[group][0][1], pre_area[group])
        variance += vt ** 2 + (beta * overdrive) ** 2
    for chain in loads:
        variance += (chain_relative(coefficients, chain) * overdrive) ** 2
    preamp = math.sqrt(variance)

    # the regenerative pairs count at full weight at the latch input, an upper bound: their real
    # share depends on how far the input pair has moved before regeneration, which DC cannot give
    latch = math.sqrt(sum(mos_pair(coefficients, latch_devices[group][0][1], latch_area[group])[0] ** 2
                          for group in LATCH_GROUPS))
    return values["preamp_gain"], preamp, latch


def transistor_search(folder, levels):
    """The calibration's decisions on DC operating points at code 48, half-step cell on."""
    trials = {}

    def trial(code):
        name = f"search_{code}"
        deck = preamble(f"nestap model: trim trial {code:05b}", levels)
        deck += dc_channel(code, f"vindex index 0 {nestap.CAL_CODE}", half=True)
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
        tap = taps[nestap.CAL_CODE]
        devices, area = classify(cells["buffer"], BUFFER_GROUPS)
        units, unit_area = classify(cells["trimdac"], TRIM_GROUPS)
        levels = np.array(LEVELS)
        columns = block_dc(folder, levels, devices, units)
        loop, buffer_noise = loop_run(folder, tap)
        loop_gain = 10 ** (loop["dc_gain_db"] / 20)
        unity_hz = loop["ugf_mhz"] * 1e6
        offset, step = nestap.offset_and_step(column(columns, "out_lo"), column(columns, "out_hi"), levels, loop_gain)
        channel = nestap.Channel(taps, nestap.Buffer(levels, offset, step, loop_gain), unity_hz)

        # transistors through the whole dac at their own trim
        trim, trials = transistor_search(folder, dac_levels)
        measured = sweep(folder, trim, "transistor", dac_levels)
        transistor = np.array([measured[code] for code in range(gamma.CODES)])
        compared = nestap.agreement(channel, transistor)
        model = channel.volts(compared["model_trim"])
        write_csv(folder / "model_codes.csv", ["code", "tap_v", "model_v", "transistor_v"],
                  [[code, f"{taps[code]:.9g}", f"{model[code]:.9g}", f"{transistor[code]:.9g}"]
                   for code in range(gamma.CODES)])

        # spread between channels and between trials
        groups = weights(columns, devices, area, coefficients, levels, taps)
        string_steps = [params for _, model_name, _, params in instances(cells["rstring"]) if model_name == "rppd"]
        if len(string_steps) != gamma.CODES - 1:
            raise DataError(f"the string holds {len(string_steps)} rppd steps, not {gamma.CODES - 1}")
        order = [min(int(node[1:]) for node in nodes[:2])
                 for _, model_name, nodes, _ in instances(cells["rstring"]) if model_name == "rppd"]
        if sorted(order) != list(range(gamma.CODES - 1)):
            raise DataError("the string's steps do not join T0 to T63 one after another")
        # the body's sigma is put on the whole step, heads included, which overstates it by the heads' share
        step_sigma = np.empty(gamma.CODES - 1)
        for lower, params in zip(order, string_steps):
            step_sigma[lower] = rppd_relative(coefficients, params)
        gain = nestap.integration_gain(unity_hz)
        preamp_gain, preamp_sigma, latch_sigma = comparator_op(folder, tap, cells, coefficients)
        comparator_sigma = nestap.decision_sigma(preamp_sigma, latch_sigma, preamp_gain, gain)
        noise = noise_figures(buffer_noise, output_noise_run(folder, tap), preamp_noise_run(folder, tap), gain)
        rppd_ratio = rppd_noise_ratio(*rppd_noise_run(folder, preamp_loads(cells)[0][0]))
        if abs(rppd_ratio - 1) > 0.1:
            raise DataError(f"an rppd load shows {rppd_ratio:.3g} times its thermal noise, so .noise cannot be trusted")
        unit, gm_over_id = unit_sigma(columns, units, unit_area, coefficients, levels, tap)
        spread = nestap.Spread(groups, step_sigma, current, comparator_sigma, noise["trial"], unit)
        rows = nestap.yield_run(channel, spread, SAMPLES, SEED)
        write_csv(folder / "yield.csv", ["sample", "offset_before_mv", "trim_code", "offset_mv", "worst_error_lsb"],
                  [[index, f"{row['offset_before'] * 1e3:.6g}", row["trim_code"], f"{row['offset'] * 1e3:.6g}",
                    f"{row['worst_error_lsb']:.6g}"] for index, row in enumerate(rows)])
        offset_sigma = nestap.group_sigma(groups)

        # trim drift; the offset is held over temperature and only the trim step moves
        cold = drift_run(folder, tap, DRIFT_TEMPS[0], loop_gain)
        hot = drift_run(folder, tap, DRIFT_TEMPS[1], loop_gain)
        _, drift = nestap.drift(DRIFT_OFFSET, cold, hot)
        _, drift_3sigma = nestap.drift(3 * offset_sigma, cold, hot)
        recalibration = nestap.recalibration_change(cold[1], hot[1], DRIFT_TEMPS[1] - DRIFT_TEMPS[0])

        print_figure("agreement_mv", compared["worst"] * 1e3)
        print_figure("agreement_code", compared["code"])
        print_figure("transistor_trim_code", trim)
        print_figure("model_trim_code", compared["model_trim"])
        print_figure("trim_difference", compared["model_trim"] - trim)
        for code in sorted(trials, reverse=True):
            print_figure(f"trial_{code}_mv", trials[code] * 1e3)
        for level, level_offset, level_step in zip(LEVELS, offset, step):
            print_figure(f"level_{level * 1e3:.0f}_offset_mv", level_offset * 1e3)
            print_figure(f"level_{level * 1e3:.0f}_step_mv", level_step * 1e3)
        print_figure("offset_mv", channel.seen() * 1e3)
        print_figure("trim_step_mv", channel.step[nestap.CAL_CODE] * 1e3)
        print_figure("trim_step_code_8_mv", channel.step[8] * 1e3)
        print_figure("loop_gain_db", loop["dc_gain_db"])
        print_figure("unity_mhz", loop["ugf_mhz"])
        print_figure("integration_gain", gain)
        print_figure("offset_sigma_mv", offset_sigma * 1e3)
        print_figure("offset_sigma_code_8_mv", nestap.group_sigma(groups, 8) * 1e3)
        print_figure("preamp_gain", preamp_gain)
        print_figure("preamp_sigma_mv", preamp_sigma * 1e3)
        print_figure("latch_sigma_mv", latch_sigma * 1e3)
        print_figure("comparator_sigma_mv", math.hypot(preamp_sigma, latch_sigma / preamp_gain) * 1e3)
        print_figure("decision_sigma_mv", comparator_sigma * 1e3)
        print_figure("buffer_density_nv", noise["buffer_density"] * 1e9)
        print_figure("buffer_noise_uv", noise["buffer"] * 1e6)
        print_figure("comparator_noise_uv", noise["comparator"] * 1e6)
        print_figure("decision_noise_uv", noise["trial"] * 1e6)
        print_figure("output_noise_uv", noise["output"] * 1e6)
        print_figure("rppd_noise_ratio", rppd_ratio)
        print_figure("trim_unit_gm_over_id", gm_over_id)
        print_figure("trim_unit_sigma_percent", unit * 100)
        print_figure("yield_percent", nestap.yield_percent(rows))
        for figure, key, scale in (("yield_worst_offset_mv", "offset", 1e3),
                                   ("yield_worst_error_lsb", "worst_error_lsb", 1),
                                   ("yield_worst_offset_before_mv", "offset_before", 1e3)):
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
