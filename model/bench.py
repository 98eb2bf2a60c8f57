"""Model bench: the model's gain, noise, droop and held-peak error against the transistors"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from model import channel, measure, rawfile
from scripts.spicerun import MeasurementError, figures, run

ROOT = Path(__file__).resolve().parent.parent
CHARGES_FC = (0.5, 1.5)
EVENT_US = (3.0, 11.0)
READ_US = (6.5, 14.5)
READ_WIDTH_US = 1.0
STOP_US = READ_US[-1] + READ_WIDTH_US
DETECTOR = [
    "xpd vsh pdo pd_out pd_fb pd_cy pd_abvn pd_snk pd_trk pd_boost pd_ret pd_gsn pd_gsnb pd_con pd_conb"
    " pd_gvs pd_fbon pd_fbonb pd_rden pd_rdenb vbn pd_vnl pd_vpl vdd 0 peakdet_core",
    "xpdc flag cal_done read pd_rst pd_out pd_fb pd_cy pd_abvn pd_snk pd_trk pd_boost pd_ret pd_gsn"
    " pd_gsnb pd_con pd_conb pd_gvs pd_fbon pd_fbonb pd_rden pd_rdenb pd_vnl pd_vpl vdd 0 peakdet_ctrl",
    "cpdo pdo 0 1p",
]
SHAPER_PORTS = ["vcsa", "vcsa_ref", "vcsa_ref2", "vgf", "blh", "vsh", "vbl", "vbn", "vbp", "vdd", "vss"]
CSA_PORTS = ["in", "vcsa", "vgf", "vbn", "vbp", "rst", "vdd", "vss"]
SHAPER_NODES = ["s1", "mid", "plus", "minus"]
CLAMPED = ["iref", "vbn", "xbias.nbias", "xcsa.delayhalf", "xcsa.delayed", "xcsa.xamp.refsrc",
           "xcsa.xamp.refgate", "xcsa.xamp.loadgate", "xcsa.xamp.casbias", "xcsa.xamp.casgate",
           "rst", "xcsa.shortgate", "blh", "xshaper.s1", "vcsa_ref", "vcsa_ref2", "xshaper.mid",
           "xshaper.plus", "vbl", "xshaper.minus", "vsh", "in", "vcsa"]
FREQUENCY = 1e3
LOOP_GAIN_BAND = (30e3, 65e3)
SECTION_BAND = (30e3, 2e6)
INPUT_DEVICE = "@m.xcsa.xamp.xm1.msky130_fd_pr__pfet_01v8"
SENSOR_F = 200e-15
INPUT_WIRE_F = 30e-15
NOISE_BAND = (1e3, 2e6)
CURVATURE_SPAN = 0.1e-6
HOLD_LEVELS = (0.01, 0.1, 0.2, 0.3, 0.46)
HOLD_FIRST_US = 6.0
HOLD_STEP_US = 3.0
HOLD_SETTLE_US = 2.0
DROOP_TIME = 20e-6


def subcircuit(netlist, name):
    """Element lines of one subcircuit as (name, nodes, model, parameters), continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text,
                      flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasurementError(f"the netlist has no subcircuit {name}")
    ports = match.group(1).split()
    elements = []
    for line in match.group(2).split("\n"):
        line = line.split("$")[0].strip()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        fields = line.split()
        plain = [field for field in fields if "=" not in field]
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        elements.append((plain[0].lower(), plain[1:-1], plain[-1].lower(), parameters))
    return ports, elements


def channel_wire_loads():
    """The estimated wire loads of spice/channel.spice, with vss as ground."""
    path = ROOT / "spice" / "channel.spice"
    loads = [line.split("$")[0].split() for line in path.read_text().split("\n") if line.startswith("cw_")]
    if not loads:
        raise MeasurementError(f"{path} has no wire loads")
    return [" ".join(fields).replace(" vss ", " 0 ") for fields in loads]


def chain_deck(header, netlist, vdd):
    """Front end, discriminator and peak detector from their operating point: the stages' AC, the noise at
    the shaper output, and two charges held and read."""
    high = f"{vdd:.6g}"
    lines = [
        "* model bench, transistor chain",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vdd vdd 0 {high}",
        "iref 0 iref 1u",
        "rref iref 0 10meg",
        "",
        "* threshold of 40 nA, plus the 85 nA that the 10 MOhm draws at VBL",
        "ithr 0 ithr 125n",
        "rthr ithr 0 10meg",
        "",
        "* sensor and the two charges",
        "csensor in 0 200f",
        "ileak 0 in 1p",
        "rshot shot 0 1meg",
        "bshot 0 in i = v(shot) * sqrt(2 * 1.602177e-19 * 1e-12 / (4 * 1.380649e-23 * (temper + 273.15) * 1e6))",
    ]
    points = ["0 0"]
    for charge, start in zip(CHARGES_FC, EVENT_US):
        current = charge * 1e-15 / 10e-9
        points += [f"{start}u 0", f"{start + 0.001}u {current:.6g}", f"{start + 0.01}u {current:.6g}",
                   f"{start + 0.011}u 0"]
    lines += [f"iq 0 in dc 0 ac 1 pwl({' '.join(points)})", ""]

    # digital inputs
    reads = ["0 0"]
    for start in READ_US:
        reads += [f"{start}u 0", f"{start + 0.001}u {high}", f"{start + READ_WIDTH_US}u {high}",
                  f"{start + READ_WIDTH_US + 0.001}u 0"]
    lines += [
        "* front end from its operating point with rst low, the detector cleared by its own rst pulse",
        "vrst rst_source 0 0",
        "rrst rst_source rst 50",
        f"vpdrst pd_rst_source 0 pulse(0 {high} 0 1n 1n 1u 100u)",
        "rpdrst pd_rst_source pd_rst 50",
        f"vcal cal_source 0 pulse(0 {high} 1.5u 1n 1n 100u 200u)",
        "rcal cal_source cal_done 50",
        f"vread read_source 0 pwl({' '.join(reads)})",
        "rread read_source read 50",
        f"vt4 trim4_source 0 {high}",
        "rt4 trim4_source trim4 50",
    ]
    for bit in range(4):
        lines += [f"vt{bit} trim{bit}_source 0 0", f"rt{bit} trim{bit}_source trim{bit} 50"]
    lines += [
        "",
        "* blocks as the channel connects them",
        "xbias iref vbn vbp vbl blref vcsa_ref vcsa_ref2 vgf rst vdd 0 bias",
        "xcsa in vcsa vgf vbn vbp rst vdd 0 csa",
        "xshaper vcsa vcsa_ref vcsa_ref2 vgf blh vsh vbl vbn vbp vdd 0 shaper",
        "xblh vsh vbl blref rst blh vbn vbp vdd 0 blh",
        "xdisc vsh vbl ithr trim4 trim3 trim2 trim1 trim0 cal_done flag vbn vbp vdd 0 disc",
        *DETECTOR,
        "",
        "* wire load estimates of the channel, taken from its top cell",
        *channel_wire_loads(),
        "",
        "* rail clamps and operating point guess, as in the noise bench",
        ".model rail_clamp d is=1e-30 n=1 cjo=0",
    ]
    for node in CLAMPED:
        label = node.replace(".", "_")
        lines += [f"dhigh_{label} {node} vdd rail_clamp", f"dlow_{label} 0 {node} rail_clamp"]
    lines += [
        ".option gmin=1e-15 rshunt=1e14",
        f".nodeset v(vcsa_ref)={vdd - 1:.6g} v(vcsa_ref2)={vdd - 1:.6g} v(in)={vdd - 1:.6g}"
        f" v(vcsa)={vdd - 1:.6g} v(blh)={vdd - 1:.6g} v(xshaper.s1)={vdd - 1:.6g} v(xshaper.mid)={vdd - 1:.6g}",
        f".nodeset v(xshaper.plus)={vdd - 0.95:.6g} v(xshaper.minus)={vdd - 0.95:.6g} v(vsh)=0.85 v(vbl)=0.85",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "",
        "* print the operating point of the shaper's nodes",
        "op",
    ]
    for node in ["in", "vcsa", "vcsa_ref", "vcsa_ref2", "vgf", "blh", "vsh", "vbl"]:
        lines.append(f'echo "op_{node} = $&v({node})"')
    for node in SHAPER_NODES:
        lines.append(f'echo "op_{node} = $&v(xshaper.{node})"')
    lines += [
        f"let input_cgg = {INPUT_DEVICE}[cgg]",
        f"let input_gm = {INPUT_DEVICE}[gm]",
        'echo "op_input_cgg = $&input_cgg"',
        'echo "op_input_gm = $&input_gm"',
        "",
        "* small-signal transfer of each stage in place",
        "ac dec 20 1k 100meg",
        "write chain_ac.raw v(vcsa) v(xshaper.s1) v(vsh)",
        "",
        "* noise at the shaper output, referred to the input current",
        "noise v(vsh) iq dec 20 1 100meg",
        "setplot noise1",
        "write chain_noise.raw inoise_spectrum onoise_spectrum",
        "setplot noise2",
        'echo "vsh_noise_v = $&onoise_total"',
        "",
        "* run both events and their reads",
        "save v(vsh) v(pdo) v(flag) v(xpd.hold)",
        f"tran 10n {STOP_US}u 0 20n",
        "write chain.raw v(vsh) v(pdo) v(flag) v(xpd.hold)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def hold_times():
    """End of each hold level's plateau in us. The leakage is read over the last microsecond of each."""
    return [HOLD_FIRST_US + HOLD_STEP_US * index for index in range(len(HOLD_LEVELS))]


def hold_deck(header, netlist, vdd, baseline):
    """Peak detector core and its control, a peak held, then Chold forced through each hold level."""
    high = f"{vdd:.6g}"
    first = baseline + HOLD_LEVELS[0]
    ends = hold_times()
    lines = [
        "* model bench, peak detector in hold",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vdd vdd 0 {high}",
        "ibn vdd vbn 1u",
        "rbn vdd vbn 10meg",
        "xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "",
        "* input above the first level while flag arms the write, then back to the baseline",
        f"vsource vsource 0 pwl(0 {first + 0.02:.6g} 1.2u {first + 0.02:.6g} 1.3u {baseline:.6g})",
        "rsource vsource vsh 2k",
        "vrst rst_source 0 0",
        "rrst rst_source pd_rst 50",
        f"vcal cal_source 0 {high}",
        "rcal cal_source cal_done 50",
        f"vflag flag_source 0 pwl(0 0 1u 0 1.001u {high} 2u {high} 2.001u 0)",
        "rflag flag_source flag 50",
        "vread read_source 0 0",
        "rread read_source read 50",
        "",
        *DETECTOR,
        "",
    ]

    # step the forced Chold through its levels, 0.2 us a step
    points = [f"0 {first:.6g}"]
    for index in range(1, len(HOLD_LEVELS)):
        start = ends[index - 1]
        points += [f"{start}u {baseline + HOLD_LEVELS[index - 1]:.6g}",
                   f"{start + 0.2:.6g}u {baseline + HOLD_LEVELS[index]:.6g}"]
    lines += [
        "* Chold forced through its levels once the phase latch holds",
        f"vhold xpd.hold 0 pwl({' '.join(points)})",
        "",
        "* The leakage is below a picoampere, so the current tolerance is set far below it. Gear integration",
        "* is used because trapezoidal integration rings by nanoamperes in the current of the forcing source.",
        ".option gmin=1e-15 rshunt=1e14 abstol=1e-15 method=gear",
        "",
        ".control",
        "set num_threads=1",
        "save i(vhold) v(xpdc.pq) v(pd_con)",
        f"tran 10n {ends[-1]}u 0 50n",
    ]
    for index, end in enumerate(ends):
        lines += [f"meas tran hold_current_{index} avg i(vhold) from={end - 1}u to={end}u",
                  f"meas tran hold_pq_{index} find v(xpdc.pq) at={end}u",
                  f"meas tran hold_con_{index} find v(pd_con) at={end}u",
                  f'echo "hold_current_{index}_a = $&hold_current_{index}"',
                  f'echo "hold_pq_{index}_v = $&hold_pq_{index}"',
                  f'echo "hold_con_{index}_v = $&hold_con_{index}"']
        if index:
            start = ends[index - 1]
            lines += [f"meas tran hold_charge_{index} integ i(vhold) from={start - 0.05:.6g}u"
                      f" to={start + HOLD_SETTLE_US:.6g}u",
                      f'echo "hold_charge_{index}_c = $&hold_charge_{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def hold_leakage(output, vdd):
    """Chold's capacitance in hold and the current it loses at each level, from the hold run's output.

    A positive leakage discharges Chold. The capacitance is the charge that each step of the forced
    level draws over the step, so it includes the guard nodes that the buffer drives in hold. The
    first step is left out of it, because it crosses the trip point of the comparator that compares
    Chold with the input. The first level is read about 4 us after the latch sets and still carries
    the tail of the phase change's settling, a few tenths of a picoampere. Leakage that depends on
    the time since the peak, and the charge that the phase changes move, are left out.
    """
    count = len(HOLD_LEVELS)
    names = ([f"hold_current_{index}_a" for index in range(count)]
             + [f"hold_pq_{index}_v" for index in range(count)]
             + [f"hold_con_{index}_v" for index in range(count)]
             + [f"hold_charge_{index}_c" for index in range(1, count)])
    found = figures(output, names, limit=vdd + 0.1)
    for index, level in enumerate(HOLD_LEVELS):
        if found[f"hold_pq_{index}_v"] < vdd / 2 or found[f"hold_con_{index}_v"] > vdd / 2:
            raise MeasurementError(f"the detector left its hold at {level * 1e3:.0f} mV above the baseline")
    capacitances = [-found[f"hold_charge_{index}_c"] / (HOLD_LEVELS[index] - HOLD_LEVELS[index - 1])
                    for index in range(2, count)]
    if min(capacitances) <= 0:
        raise MeasurementError("a step of the forced hold level drew no charge")
    leakages = [-found[f"hold_current_{index}_a"] for index in range(count)]
    return float(np.mean(capacitances)), leakages


def top_node(node, ports, instance):
    """The chain's name for a node of a cell instantiated with its ports on nodes of the same name."""
    node = node.lower()
    if node == "vss":
        return "0"
    if node in ports:
        return node
    return f"{instance}.{node}"


def element_deck(header, elements, levels):
    """Each passive of the gain path alone at its operating point, driven at one node in AC."""
    lines = ["* model bench, element values at the operating point", f".include {header}", ""]
    for name, nodes, model, parameters, mapped in elements:
        terminals = []
        for index, node in enumerate(mapped):
            if node == "0":
                terminals.append("0")
                continue
            terminal = f"{name}_{index}"
            level = levels[node]
            drive = " ac 1" if index == driven_terminal(model, mapped) else ""
            lines.append(f"v{terminal} {terminal} 0 dc {level:.6g}{drive}")
            terminals.append(terminal)
        settings = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines.append(f"{name} {' '.join(terminals)} {model} {settings}")
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for name, nodes, model, parameters, mapped in elements:
        terminal = f"v{name}_{driven_terminal(model, mapped)}"
        lines += [f"let g_{name} = real(i({terminal}))", f"let b_{name} = imag(i({terminal}))",
                  f'echo "g_{name} = $&g_{name}"', f'echo "b_{name} = $&b_{name}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def driven_terminal(model, mapped):
    """The terminal that carries the signal: a MOS capacitor's gate, otherwise the first terminal."""
    if "fet" in model:
        return 1
    return 0


GAIN_PATH = {
    "csa": [r"xcf"],
    "shaper": [r"xcz\d+", r"xc1[a-z]*", r"xr1", r"xr2[abc]", r"xr3[ab]", r"xc3", r"xca\d+", r"xcb"],
}


def gain_path(netlist):
    """The passives of the gain path, each with its nodes mapped onto the chain's names."""
    chosen = []
    for cell, patterns in GAIN_PATH.items():
        ports, elements = subcircuit(netlist, cell)
        instance = f"x{cell}"
        for name, nodes, model, parameters in elements:
            if any(re.fullmatch(pattern, name) for pattern in patterns):
                mapped = [top_node(node, ports, instance) for node in nodes]
                chosen.append((name, nodes, model, parameters, mapped))
    for pattern in sum(GAIN_PATH.values(), []):
        if not any(re.fullmatch(pattern, entry[0]) for entry in chosen):
            raise MeasurementError(f"no element of the gain path matches {pattern}")
    return chosen


def element_values(output, elements):
    """Capacitance or resistance of each element from its AC admittance, and each resistor's end capacitance."""
    names = [f"{kind}_{entry[0]}" for entry in elements for kind in ("g", "b")]
    admittance = figures(output, names, limit=1.0)
    values, ends = {}, {}
    for name, nodes, model, parameters, mapped in elements:
        if "res" in model:
            conductance = abs(admittance[f"g_{name}"])
            if conductance <= 0:
                raise MeasurementError(f"{name} shows no conductance")
            values[name] = 1 / conductance
            ends[name] = abs(admittance[f"b_{name}"]) / (2 * np.pi * FREQUENCY)
        else:
            values[name] = abs(admittance[f"b_{name}"]) / (2 * np.pi * FREQUENCY)
            if values[name] <= 0:
                raise MeasurementError(f"{name} shows no capacitance")
    return values, ends


def total(values, pattern):
    """Sum of the element values whose names match pattern."""
    return sum(value for name, value in values.items() if re.fullmatch(pattern, name))


def model_gain(values, ends, ac_path):
    """The model's held gain, its shaper and its stage gains, from the element values and the stages' AC.

    The poly resistors' own capacitance, measured at one end with the other held, loads the ladder's
    nodes and stage 2's inverting input. Each amplifier stage's closed-loop gain is its measured
    transfer over its ideal one between 30 and 65 kHz, and its own response is a second-order
    section fitted to that ratio up to 2 MHz. The two stages are the charge amplifier with stage 1,
    from the input current to s1, and stage 2, from s1 to vsh. The compression of large pulses and
    the peak detector's error are left out.
    """
    c1 = total(values, r"xc1[a-z]*")
    cz = total(values, r"xcz\d+")
    cf = values["xcf"]
    plain = channel.Shaper(
        tau_d=values["xr1"] * c1, r2a=values["xr2a"],
        c_mid=total(values, r"xca\d+") + ends["xr2a"] + ends["xr2b"], r2b=values["xr2b"],
        c_plus=values["xcb"] + ends["xr2b"] + ends["xr3a"], r3a=values["xr3a"],
        r2c=values["xr2c"], r3b=values["xr3b"], c3=values["xc3"], c_minus=ends["xr2c"] + ends["xr3b"])

    # compare each stage's transfer with its ideal one
    table = rawfile.vectors(ac_path, "ac")
    frequency = np.real(rawfile.vector(table, "frequency", ac_path))
    s1 = rawfile.vector(table, "v(xshaper.s1)", ac_path)
    vsh = rawfile.vector(table, "v(vsh)", ac_path)
    omega = 2 * np.pi * frequency
    ratios = [s1 / ((cz / cf) * values["xr1"] / (1 + 1j * omega * plain.tau_d)),
              vsh / s1 / channel.stage2_transfer(plain, frequency)]
    low = (frequency >= LOOP_GAIN_BAND[0]) & (frequency <= LOOP_GAIN_BAND[1])
    band = (frequency >= SECTION_BAND[0]) & (frequency <= SECTION_BAND[1])
    if np.count_nonzero(low) < 3 or np.count_nonzero(band) < 10:
        raise MeasurementError("the AC sweep does not cover the bands of the stage fits")
    gains = tuple(float(np.abs(ratio[low]).mean()) for ratio in ratios)
    sections = tuple(channel.fit_section(frequency[band], ratio[band], gain) for ratio, gain in zip(ratios, gains))
    shaper = channel.Shaper(**{**plain.__dict__, "sections": sections})
    return channel.held_gain(cf, cz, c1, shaper, gains), shaper, gains, cz / c1


def chain_events(path):
    """Each event of the chain's raw file: its charge, shaper baseline, amplitude and curvature, Chold
    before the read and pdo during it, in volts and 1/s^2."""
    table = rawfile.vectors(path, "transient")
    time = rawfile.vector(table, "time", path)
    vsh = rawfile.vector(table, "v(vsh)", path)
    pdo = rawfile.vector(table, "v(pdo)", path)
    hold = rawfile.vector(table, "v(xpd.hold)", path)
    events = []
    for charge, start, read in zip(CHARGES_FC, EVENT_US, READ_US):
        amplitude, curvature = measure.peak_curvature(time, vsh, start * 1e-6, (start + 3) * 1e-6, CURVATURE_SPAN)
        baseline = measure.level(time, vsh, (start - 0.2) * 1e-6, start * 1e-6)
        kept = measure.level(time, hold, (read - 0.4) * 1e-6, (read - 0.05) * 1e-6)
        held = measure.level(time, pdo, (read + 0.6) * 1e-6, (read + 0.95) * 1e-6)
        if abs(held - baseline - amplitude) > 0.05:
            raise MeasurementError(f"the {charge} fC event was not held: pdo {held:.4f} V against a peak "
                                   f"of {baseline + amplitude:.4f} V")
        events.append({"charge": charge, "baseline": baseline, "amplitude": amplitude, "curvature": curvature,
                       "kept": kept, "held": held})
    return events


def transistor_gain(events):
    """Held gain of the chain (the slope of the two read levels) and the shaper's own, in mV/fC."""
    span = events[1]["charge"] - events[0]["charge"]
    return ((events[1]["held"] - events[0]["held"]) / span * 1e3,
            (events[1]["amplitude"] - events[0]["amplitude"]) / span * 1e3)


def model_peak_errors(events):
    """The write loop's lead and the read residual from the chain's events, and the model's held error
    of each event in volts.

    The write error is Chold before the read against the shaper's peak, and the read residual pdo
    during the read against Chold before it, averaged over the events. The error of each event is
    then the model's, from one lead for all amplitudes.
    """
    amplitudes = [event["amplitude"] for event in events]
    curvatures = [event["curvature"] for event in events]
    writes = [event["kept"] - event["baseline"] - event["amplitude"] for event in events]
    residual = float(np.mean([event["held"] - event["kept"] for event in events]))
    lead = channel.fit_write_lead(amplitudes, curvatures, writes)
    errors = [channel.held_peak_error(amplitude, curvature, lead, residual)
              for amplitude, curvature in zip(amplitudes, curvatures)]
    return lead, residual, errors


def front_end_noise(path, capacitance):
    """Series white, 1/f and parallel coefficients of the front end, from its input-referred noise.

    The chain's .noise run refers the shaper output's noise to the input current, so the fit lumps
    the charge amplifier, stage 1 (R1, Mz and the baseline holder's injection) and stage 2 into
    three equivalent sources at the input. The fit covers NOISE_BAND. Below it the baseline
    holder's loop lifts the input-referred noise, and above it stage 2's own noise rises as the
    shaper's gain falls, and both are left out.
    """
    table = rawfile.vectors(path)
    frequency = np.real(rawfile.vector(table, "frequency", path))
    density = np.real(rawfile.vector(table, "inoise_spectrum", path)) ** 2
    band = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    if np.count_nonzero(band) < 10:
        raise MeasurementError("the noise run does not cover the band of the noise fit")
    return channel.fit_input_noise(frequency[band], density[band], capacitance)


def environment(names):
    """The named SIGNOFF_* variables, or MeasurementError naming those that are missing."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} must be set")
    return [os.environ[name] for name in names]


def main():
    try:
        header, netlist, folder, vdd, temperature = environment(
            ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
        folder = Path(folder)
        vdd = float(vdd)
        kelvin = float(temperature) + 273.15
        elements = gain_path(Path(netlist).read_text())

        # run the chain, then measure the elements at its operating point
        output = run(folder, "chain", chain_deck(header, netlist, vdd), "model")
        levels = {"vdd": vdd}
        names = ["in", "vcsa", "vcsa_ref", "vcsa_ref2", "vgf", "blh", "vsh", "vbl"]
        found = figures(output, [f"op_{node}" for node in names + SHAPER_NODES], limit=vdd + 0.1)
        levels.update({node: found[f"op_{node}"] for node in names})
        levels.update({f"xshaper.{node}": found[f"op_{node}"] for node in SHAPER_NODES})
        device = figures(output, ["op_input_cgg", "op_input_gm", "vsh_noise_v"], limit=1.0)
        missing = sorted({node for entry in elements for node in entry[4] if node != "0" and node not in levels})
        if missing:
            raise MeasurementError(f"no operating point for {', '.join(missing)}")
        output = run(folder, "elements", element_deck(header, elements, levels), "model")
        values, ends = element_values(output, elements)

        # hold a peak in the detector alone and force Chold through its levels
        output = run(folder, "hold", hold_deck(header, netlist, vdd, levels["vsh"]), "model")
        chold, leakages = hold_leakage(output, vdd)

        # compare the model with the transistors
        gain, shaper, gains, ratio = model_gain(values, ends, folder / "chain_ac.raw")
        events = chain_events(folder / "chain.raw")
        measured, shaper_gain = transistor_gain(events)
        lead, residual, peak_errors = model_peak_errors(events)

        # fit the front end's noise and take the chain's own ENC
        capacitance = SENSOR_F + INPUT_WIRE_F + values["xcf"] + device["op_input_cgg"]
        white, flicker, parallel = front_end_noise(folder / "chain_noise.raw", capacitance)
        enc = channel.enc(shaper, capacitance, white, flicker, parallel)
        volts_per_electron = events[0]["amplitude"] / (events[0]["charge"] * 1e-15 / channel.ELECTRON)
        enc_transistors = device["vsh_noise_v"] / volts_per_electron
    except (MeasurementError, rawfile.RawFileError, measure.MeasurementError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    height, peaking = channel.peak(shaper)
    taus = ", ".join(f"{tau * 1e6:.3f}" for tau in shaper.time_constants())
    print(f"model: Cf {values['xcf'] * 1e15:.2f} fF, Cz/C1 {ratio:.4f}, R3/R2 {shaper.stage2_gain():.4f}, "
          f"time constants {taus} us", flush=True)
    print(f"model: stage gains {gains[0]:.4f} and {gains[1]:.4f} against ideal, sections "
          + ", ".join(f"a1 {a1 * 1e9:.1f} ns a2 {a2 * 1e18:.0f} ns^2" for a1, a2 in shaper.sections), flush=True)
    device_white = channel.series_white(device["op_input_gm"], kelvin)
    print(f"model: input {capacitance * 1e15:.1f} fF, white {white:.4g} V^2/Hz ({device_white:.4g} from the input "
          f"device's gm alone), 1/f {flicker:.4g} V^2, parallel {parallel:.4g} A^2/Hz", flush=True)
    print(f"model: Chold {chold * 1e12:.3f} pF in hold, leakage "
          + ", ".join(f"{leak * 1e12:.3f}" for leak in leakages) + " pA at "
          + ", ".join(f"{level * 1e3:.0f}" for level in HOLD_LEVELS) + " mV above the baseline", flush=True)
    print(f"cf_ff = {values['xcf'] * 1e15:.5g}")
    print(f"front_loop_gain = {gains[0]:.5g}")
    print(f"stage2_loop_gain = {gains[1]:.5g}")
    print(f"peak_factor = {channel.peak_factor(shaper):.5g}")
    print(f"peaking_model_us = {peaking * 1e6:.5g}")
    print(f"shaper_gain_transistors_mv_per_fc = {shaper_gain:.5g}")
    print(f"gain_model_mv_per_fc = {gain:.5g}")
    print(f"gain_transistors_mv_per_fc = {measured:.5g}")
    print(f"gain_error_pct = {abs(gain - measured) / measured * 100:.4g}")

    # print the noise figures
    print(f"input_capacitance_ff = {capacitance * 1e15:.5g}")
    print(f"input_gm_us = {device['op_input_gm'] * 1e6:.5g}")
    print(f"white_v2_per_hz = {white:.5g}")
    print(f"flicker_v2 = {flicker:.5g}")
    print(f"parallel_a2_per_hz = {parallel:.5g}")
    print(f"enc_e = {enc:.4g}")
    print(f"enc_transistors_e = {enc_transistors:.4g}")

    # print the droop over 20 us at the worst level
    worst, index = measure.worst([channel.droop(leak, chold, DROOP_TIME) for leak in leakages])
    print(f"chold_pf = {chold * 1e12:.5g}")
    print(f"leakage_pa = {leakages[index] * 1e12:.4g}")
    print(f"droop_mv = {worst * 1e3:.4g}")

    # print the held-peak errors beside the chain's own
    print(f"write_lead_ns2 = {lead * 1e18:.5g}")
    print(f"read_residual_mv = {residual * 1e3:.4g}")
    for event, error in zip(events, peak_errors):
        label = str(event["charge"]).replace(".", "p")
        print(f"curvature_{label}fc_per_us2 = {event['curvature'] * 1e-12:.5g}")
        print(f"write_error_{label}fc_mv = {(event['kept'] - event['baseline'] - event['amplitude']) * 1e3:.4g}")
        print(f"read_residual_{label}fc_mv = {(event['held'] - event['kept']) * 1e3:.4g}")
        print(f"held_error_{label}fc_mv = {(event['held'] - event['baseline'] - event['amplitude']) * 1e3:.4g}")
        print(f"peak_error_{label}fc_mv = {error * 1e3:.4g}")
    print(f"peak_error_mv = {measure.worst(peak_errors)[0] * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
