#!/usr/bin/env python3
import fnmatch
import os
import re
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["integrator", "idac", "bias", "delay_chain", "phase_det"]
PARAMS = ["vgs", "vds", "vth", "vdsat"]
VDD = 1.6
LIMIT = 0.05
EDGE = 200e-9
DECIDE = 450e-9
WORKERS = 3

# key: (label, vint or None in reset, dac_en high)
CHANNEL_STATES = {
    "vint_0p55_dac_low": ("VINT 0.55 V, DAC_EN low", 0.55, False),
    "vint_0p55_dac_high": ("VINT 0.55 V, DAC_EN high", 0.55, True),
    "vint_1p25_dac_low": ("VINT 1.25 V, DAC_EN low", 1.25, False),
    "vint_1p25_dac_high": ("VINT 1.25 V, DAC_EN high", 1.25, True),
    "reset_dac_low": ("reset, DAC_EN low", None, False),
    "reset_dac_high": ("reset, DAC_EN high", None, True),
}
CHAIN_STATES = {
    "discharge_0p55": ("discharge, VCTRL 0.55 V", 0.55),
    "discharge_1p25": ("discharge, VCTRL 1.25 V", 1.25),
}
SCOPES = {
    "static": list(CHANNEL_STATES),
    "dac_high": [key for key, state in CHANNEL_STATES.items() if state[2]],
    "dac_low": [key for key, state in CHANNEL_STATES.items() if not state[2]],
    "discharge": list(CHAIN_STATES),
}

# instance paths of each cell in the two kinds of deck
CHANNEL_PLACES = {"integrator": ["xchannel.xintegrator"], "idac": ["xchannel.xidac"], "bias": ["xchannel.xbias"],
                  "delay_chain": ["xchannel.xchain_a", "xchannel.xchain_b"], "phase_det": ["xchannel.xphase"]}
CHAIN_PLACES = {"delay_chain": ["xchain_a", "xchain_b"]}

# Each stack runs from VDD to VSS or to a signal node and lists its devices as (glob, kind, scope).
# A long device is a series stack of equal-gate parts. Only its drain-side part is saturated, and the
# others work in their linear region as kind "series".
STACKS = {
    "integrator": [
        ("VDD, bias diode, IBOTA", [("XMBD", "saturated", "static")]),
        ("VDD, tail source, tail, input device at VCM, outa, load, VSS",
         [("XMBT*", "saturated", "static"), ("XMPP*", "saturated", "static"), ("XMLP*", "saturated", "static")]),
        ("tail, input device at IN, mirror, diode load, VSS",
         [("XMPN*", "saturated", "static"), ("XMLN*", "saturated", "static")]),
        ("VDD, output source, VINT, output sink, VSS",
         [("XMBO*", "saturated", "static"), ("XMO*", "saturated", "static")]),
        ("VINT, reset switch, mid, reset switch, IN",
         [("XMRO", "switch", "static"), ("XMRI", "switch", "static")]),
        ("mid, clamp switch, VCM", [("XMRM", "switch", "static")]),
        ("reset drivers", [("XMDP*", "switch", "static"), ("XMDN*", "switch", "static")]),
        ("comp, reset compensation switch, compr", [("XMCS", "switch", "static")]),
    ],
    "idac": [
        ("IDAC, cascode, STEER, steering switch, OUT (IN) or DUMP",
         [("XMCAS", "saturated", "static"), ("XMSWOUT", "switch", "dac_high"), ("XMSWDUMP", "switch", "dac_low")]),
        ("enable buffers", [("XMINP*", "switch", "static"), ("XMINN*", "switch", "static")]),
        ("make-before-break NOR pair", [("XMNOR*", "switch", "static")]),
    ],
    "bias": [
        ("VDD, reference diode (2 units of 3), REFD, reference cascode, IREF",
         [("XMREF_*_[12]", "series", "static"), ("XMREF_*_3", "saturated", "static"),
          ("XMCASREF", "saturated", "static")]),
        ("VDD, DAC units (25 of 3), IDAC",
         [("XMDAC_*_[12]", "series", "static"), ("XMDAC_*_3", "saturated", "static")]),
        ("VDD, leg B (3), NBD, NMOS diode, VSS",
         [("XMLEGB_*_[12]", "series", "static"), ("XMLEGB_*_3", "saturated", "static"),
          ("XMNB", "saturated", "static")]),
        ("VDD, VCASP diode (2), VCASP, VCASP sink, VSS",
         [("XMVCASP_1", "series", "static"), ("XMVCASP_2", "saturated", "static"),
          ("XMNVCASP_*", "saturated", "static")]),
        ("IBOTA, OTA bias sink, VSS", [("XMIBOTA_*", "saturated", "static")]),
        ("VDD, leg P (3), NPD, pedestal diodes (10), VSS",
         [("XMLEGP_*_[12]", "series", "static"), ("XMLEGP_*_3", "saturated", "static"),
          ("XMPEDD_*", "saturated", "static")]),
        ("VDD, pmos diode, PPD, pedestal divider, VSS",
         [("XMPEDP_1", "saturated", "static"), ("XMPEDN", "saturated", "static")]),
        ("VDD, pmos mirror, NPE, second pedestal diodes, VSS",
         [("XMPEDP_2", "saturated", "static"), ("XMPEDE_*", "saturated", "static")]),
        ("IN, pedestal output, VSS", [("XMPEDS", "saturated", "static")]),
        ("start-up sense and boost", [("XMSENSE", "switch", "static"), ("XMBOOST", "off", "static")]),
        ("array dummies", [("XMDUM_*", "off", "static")]),
    ],
    "delay_chain": [
        ("clock buffers", [("XMPCK*", "switch", "static"), ("XMNCK*", "switch", "static")]),
        ("VDD, precharge, tim, discharge switch, stv, starving device, VSS",
         [("XMPRST", "switch", "static"), ("XMNSW", "switch", "discharge"), ("XMNSTV", "saturated", "discharge")]),
        ("VDD, detector, det, detector, detn, clear, VSS",
         [("XMPDET", "switch", "static"), ("XMNDET", "switch", "static"), ("XMNDETC", "switch", "static")]),
        ("tim, regeneration, regn, clear, VSS", [("XMNREG", "switch", "static"), ("XMNREGC", "switch", "static")]),
        ("det, keeper (3), VSS", [("XMNKEEP*", "switch", "static")]),
        ("output buffers", [("XMPOB*", "switch", "static"), ("XMNOB*", "switch", "static")]),
    ],
    "phase_det": [
        ("clock buffers", [("XMPCK*", "switch", "static"), ("XMNCK*", "switch", "static")]),
        ("arbiter NAND A", [("XMPARA*", "switch", "static"), ("XMNARA*", "switch", "static")]),
        ("arbiter NAND B", [("XMPARB*", "switch", "static"), ("XMNARB*", "switch", "static")]),
        ("winner inverters", [("XMPW*", "switch", "static"), ("XMNW*", "switch", "static")]),
        ("set NAND", [("XMPSET*", "switch", "static"), ("XMNSET*", "switch", "static")]),
        ("clear NAND", [("XMPCLR*", "switch", "static"), ("XMNCLR*", "switch", "static")]),
        ("hold latch", [("XMPLQ*", "switch", "static"), ("XMNLQ*", "switch", "static")]),
        ("PD driver", [("XMPOUT", "switch", "static"), ("XMNOUT", "switch", "static")]),
    ],
}


def header():
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    files = ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_high.spice",
             "continuous/parameters_cap_high.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/ss.spice",
             "corners/ss/specialized_cells.spice", "rescap/res_high__cap_high.spice",
             "rescap/res_high__cap_high__lin.spice"]
    for name in files:
        if not (models / name).is_file():
            raise SystemExit(f"headroom: {models / name} is missing")

    # the ss section of the combined library, with the res and cap high files in place of the typical ones
    lines = ["* ss, res high, cap high, 0 C"]
    lines += [f".param {name}={value}" for name, value in
              [("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
               ("mismatch_factor", 1)]]
    lines += [f".include {models / name}" for name in files]
    lines += [".option seed=1", ".temp 0"]
    return "\n".join(lines) + "\n"


def read_cells():
    text, devices = [], {}
    for cell in CELLS:
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.is_file():
            raise SystemExit(f"headroom: {path} is missing (make netlists)")
        devices[cell] = {}
        for line in path.read_text().replace("\n+", " ").splitlines():
            if line.startswith("**.subckt") or line.startswith("**.ends"):
                line = line[2:]
            elif line.strip() == ".end":
                continue
            text.append(line)
            words = line.split()
            if len(words) > 5 and words[0][0] in "Xx" and re.match(r"sky130_fd_pr__[np]fet", words[5]):
                devices[cell][words[0].upper()] = words[5]
    return "\n".join(text) + "\n", devices


def vector(path, name, model, param):
    return f"@m.{path}.{name.lower()}.m{model}[{param}]"


def save_lines(places, devices, extra):
    names = list(extra)
    for cell, paths in places.items():
        for path in paths:
            for name, model in devices[cell].items():
                names += [vector(path, name, model, param) for param in PARAMS]
    return "\n".join("save " + " ".join(names[start:start + 16]) for start in range(0, len(names), 16))


CHANNEL_DECK = """\
Cuspa headroom, {label}
.include header.spice
.include cells.spice
.include {root}/spice/cuspa_channel.spice
.include {root}/benches/lib/photodiode.spice

vdd vdd 0 {vdd}
vss vss 0 0
vcm_source vcm_source 0 0.6
rcm vcm_source vcm 1k
vdump_source vdump_source 0 0.6
rdump vdump_source vdump 100
vref_source vref_source 0 0.9
rref vref_source vref 10k
iref iref 0 100n
vclk clk_source 0 {vdd}
rclk clk_source clk 1k
vrst rst_source 0 {reset}
rrst rst_source int_rst 1k
ven en_source 0 {dac_en}
ren en_source dac_en 1k
vrange_hi range_hi_source 0 0
rrange_hi range_hi_source range_hi 1k

xchannel vdd vss vcm vdump vref iref clk in vint dac_en int_rst pd range_hi cuspa_channel
xphotodiode in vcm photodiode
{hold}
* The PD latch holds its decision while CLK is high, and ngspice drops a .nodeset during gmin
* stepping. These resistors steer it to the decision of this VINT and carry only leakage there.
rsteer_q xchannel.xphase.q {q} 10k
rsteer_qb xchannel.xphase.qb {qb} 10k

.control
set num_threads=1
set filetype=ascii
{saves}
op
write {key}.raw
.endc
.end
"""

# C_F is open in the operating point, so a transconductance from VINT into the summing node holds VINT
HOLD = """\
vhold hold_level 0 {vint}
ghold 0 in vint hold_level 1m"""

CHAIN_DECK = """\
Cuspa headroom, {label}
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk_source 0 pulse({vdd} 0 {edge} 2n 2n 498n 1u)
rclk clk_source clk 1k
cwire_clk clk vss 40f

* chain A on a held VINT, chain B on VREF, as in the comparator bench
vvint vint_source 0 {vctrl}
rvint vint_source vint 10k
cvint vint vss 5p
vvref vref_source 0 0.9
rvref vref_source vref 10k

xchain_a vdd vss clk vint arrival_a delay_chain
xchain_b vdd vss clk vref arrival_b delay_chain
xphase vdd vss arrival_a arrival_b clk pd phase_det
cwire_a arrival_a vss 5f
cwire_b arrival_b vss 5f
cwire_pd pd vss 10f

.control
set num_threads=1
set filetype=ascii
{saves}
* stv has almost no capacitance, and with the default trtol it overshoots VDD by more than a volt
* at the clock edge. The overshoot goes away with smaller steps, and trtol=1 removes it cheaply.
option trtol=1
tran 0.2n {stop} 0 0.2n
write {key}.raw
.endc
.end
"""


def write_decks(folder, devices):
    decks = {}
    for key, (label, vint, dac_en) in CHANNEL_STATES.items():
        pd_high = vint is not None and vint > 0.9
        saves = save_lines(CHANNEL_PLACES, devices, ["v(vint)", "v(in)", "v(pd)"])
        decks[key] = CHANNEL_DECK.format(
            label=label, root=ROOT, vdd=VDD, reset=0 if vint is not None else VDD, dac_en=VDD if dac_en else 0,
            hold=HOLD.format(vint=vint) if vint is not None else "", q="vdd" if pd_high else "vss",
            qb="vss" if pd_high else "vdd", saves=saves, key=key)
    for key, (label, vctrl) in CHAIN_STATES.items():
        extra = ["v(clk)", "v(arrival_a)", "v(arrival_b)"]
        extra += [f"v({path}.{node})" for path in CHAIN_PLACES["delay_chain"] for node in ("clkb", "det")]
        decks[key] = CHAIN_DECK.format(label=label, vdd=VDD, edge=EDGE, vctrl=vctrl,
                                       saves=save_lines(CHAIN_PLACES, devices, extra), stop=EDGE + DECIDE, key=key)
    for key, text in decks.items():
        (folder / f"{key}.sp").write_text(text)
    return list(decks)


def run(folder, key):
    with open(folder / f"{key}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{key}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / f"{key}.log").read_text()
    bad = re.search(r"^.*(error|aborted|singular|timestep too small|no such vector).*$", text, flags=re.M | re.I)
    if status or bad:
        raise SystemExit(f"headroom: ngspice failed on {key} (exit {status}): "
                         f"{bad.group(0).strip() if bad else ''} ({folder / key}.log)")
    return key, read_raw(folder / f"{key}.raw")


def read_raw(path):
    if not path.is_file():
        raise SystemExit(f"headroom: {path} was not written")
    head, values = path.read_text().split("Values:\n")
    names = re.findall(r"^\t\d+\t(\S+)\t", head, flags=re.M)
    names = [re.sub(r"^v\((@.*)\)$", r"\1", name).lower() for name in names]
    table = np.array(values.split(), dtype=float).reshape(-1, len(names) + 1)[:, 1:]
    return {name: table[:, index] for index, name in enumerate(names)}


def crossing(time, wave, level, after):
    index = np.nonzero((time > after) & (wave > level))[0]
    return time[index[0]] if len(index) else np.inf


def windows(data):
    # The window opens 3 ns after the discharge switch closes, once stv has charged from tim, and it
    # closes at the first arrival or when this chain's detector trips, before regeneration pulls tim
    # to ground.
    time, half = data["time"], VDD / 2
    decided = min(crossing(time, data["v(arrival_a)"], half, EDGE), crossing(time, data["v(arrival_b)"], half, EDGE),
                  EDGE + DECIDE)
    result = {}
    for path in CHAIN_PLACES["delay_chain"]:
        start = crossing(time, data[f"v({path}.clkb)"], half, EDGE) + 3e-9
        stop = min(decided, crossing(time, data[f"v({path}.det)"], half, EDGE))
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 10:
            raise SystemExit(f"headroom: no discharge window for {path} ({start * 1e9:.1f} to {stop * 1e9:.1f} ns)")
        result[path] = inside
    return result


def check_state(key, data):
    vint, pd = float(data["v(vint)"][0]), float(data["v(pd)"][0])
    target = CHANNEL_STATES[key][1] or 0.6
    if abs(vint - target) > 0.02 or (pd > VDD / 2) != (target > 0.9):
        raise SystemExit(f"headroom: {key} settled at VINT = {vint:.3f} V and PD = {pd:.3f} V")


def records(results, devices):
    found = []
    for key, data in results.items():
        if key in CHAIN_STATES:
            places, inside = CHAIN_PLACES, windows(data)
        else:
            places, inside = CHANNEL_PLACES, None
            check_state(key, data)
        for cell, paths in places.items():
            for path in paths:
                for name, model in devices[cell].items():
                    samples = {}
                    for param in PARAMS:
                        wave = data.get(vector(path, name, model, param))
                        if wave is None:
                            raise SystemExit(f"headroom: {key} has no {vector(path, name, model, param)}")
                        samples[param] = wave[inside[path]] if inside else wave
                    where = name if len(paths) == 1 else f"{path.split('.')[-1]} {name}"
                    found.append({"cell": cell, "name": name, "where": where, "state": key, **samples})
    return found


def region(point):
    if point["kind"] in ("switch", "off") and not point["closed"]:
        return "off"
    saturated = "sat" if point["vds"] >= point["vdsat"] else "lin"
    return saturated if point["closed"] else f"weak {saturated}"


def judge(cell, glob, kind, scope, found):
    states = SCOPES[scope]
    chosen = [item for item in found if item["cell"] == cell and item["state"] in states
              and fnmatch.fnmatchcase(item["name"], glob)]
    if not chosen:
        raise SystemExit(f"headroom: no device of {cell} matches {glob} in scope {scope}")
    points = []
    for item in chosen:
        index = int(np.argmin(item["vds"] - item["vdsat"])) if kind in ("saturated", "series") else -1
        point = {param: float(item[param][index]) for param in PARAMS}
        points.append({**point, "kind": kind, "where": item["where"], "state": item["state"],
                       "margin": point["vds"] - point["vdsat"], "drop": abs(point["vds"]),
                       "closed": point["vgs"] >= point["vth"]})

    # worst case of the group and whether it is a finding
    if kind == "saturated":
        worst = min(points, key=lambda point: point["margin"])
        problem = worst["margin"] < LIMIT and f"margin {worst['margin'] * 1e3:.0f} mV ({region(worst)})"
    elif kind == "series":
        worst = min(points, key=lambda point: point["vds"])
        problem = None
    elif kind == "switch":
        closed = [point for point in points if point["closed"]]
        if closed:
            worst = max(closed, key=lambda point: point["drop"])
        else:
            worst = max(points, key=lambda point: point["vgs"] - point["vth"])
        saturated = [point for point in closed if point["state"] in CHANNEL_STATES and point["vds"] >= point["vdsat"]]
        problem = saturated and f"closed switch saturated, drop {saturated[0]['drop'] * 1e3:.0f} mV"
    else:
        worst = max(points, key=lambda point: point["vgs"] - point["vth"])
        problem = worst["closed"] and f"should be off, vgs {worst['vgs']:.3f} V above vth {worst['vth']:.3f} V"
    count = len({item["name"] for item in chosen})
    return {**worst, "glob": glob, "kind": kind, "count": count, "problem": problem or None}


def evaluate(found, devices):
    rows = {cell: [] for cell in CELLS}
    for cell, stacks in STACKS.items():
        covered = {}
        for stack, parts in stacks:
            for glob, kind, scope in parts:
                for name in devices[cell]:
                    if fnmatch.fnmatchcase(name, glob):
                        covered[name] = covered.get(name, 0) + 1
                rows[cell].append((stack, judge(cell, glob, kind, scope, found)))
        wrong = sorted(name for name in devices[cell] if covered.get(name) != 1)
        if wrong:
            raise SystemExit(f"headroom: {cell} devices not in exactly one stack row: {', '.join(wrong)}")
    return rows


def label(state):
    return (CHANNEL_STATES.get(state) or CHAIN_STATES[state])[0]


def table(header_cells, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header_cells] + body:
        lines += [f"   {'*' if column == 0 else ' '} - {cell}" for column, cell in enumerate(row)]
    return lines + [""]


def document(rows, command):
    prose = ["Every MOSFET of the five leaf cells is listed here in its stack, with the operating point of the "
             "state that is worst for it. The decks use the ss models of the combined SKY130 library with the res "
             "and cap high corners, at 0 C and VDD = 1.6 V. The channel runs with VCM and VDUMP at 0.6 V, VREF at "
             "0.9 V and IREF at 100 nA, and CLK is high, so the chains are in reset and the phase detector holds.",
             "In the normal-mode states a transconductance of 1 mS from VINT into the summing node holds VINT at 0.55 "
             "V or 1.25 V. In reset INT_RST is high and the T-switch closes the OTA around itself. The delay chain is "
             "simulated apart, as chains A and B with the phase detector, for one falling edge of CLK, which starts "
             "the race, with chain A on VCTRL = 0.55 V or 1.25 V and chain B on VREF. Its discharge window opens 3 ns "
             "after the discharge switch closes and ends when the chain's own detector trips or the race is decided, "
             "and at most 450 ns after the edge.",
             "The controller keeps DAC_EN low in reset, and the reset state with DAC_EN high is kept as a bound.",
             "A saturated device must keep vds - vdsat of at least 50 mV in every state of its row, and the row "
             "shows its state of least margin. A long device is a series stack of parts with one gate. Only the "
             "drain-side part is saturated, the others work in their linear region, and such a row shows its state "
             "of lowest vds. A switch is closed when vgs is above vth, and its row shows its largest drop. A closed "
             "switch must be in its linear region in the static states. Switch drops in the discharge states are "
             "read at the end of the window. A device is weak when vgs is below vth. PMOS voltages are given as "
             "magnitudes, as ngspice reports them."]
    lines = [f".. Generated by ``{command}``. Edit tools/headroom.py, not this file.", "",
             "Device headroom at ss_cold and 1.6 V", "====================================", ""]
    for paragraph in prose:
        kept = re.sub(r"(\d) (?=[a-zA-Z]{1,2}\b)", "\\1\xa0", paragraph)
        lines += [line.replace("\xa0", " ") for line in textwrap.wrap(kept, 115)] + [""]

    states = [(key, label(key)) for key in list(CHANNEL_STATES) + list(CHAIN_STATES)]
    lines += ["States", "------", ""] + table(["state", "deck"], [[text, f"``{key}.sp``"] for key, text in states])

    summary, findings = [], []
    for cell in CELLS:
        saturated = [row for _, row in rows[cell] if row["kind"] == "saturated"]
        if saturated:
            worst = min(saturated, key=lambda row: row["margin"])
            summary.append([f"``{cell}``", f"{worst['margin'] * 1e3:.0f}", worst["where"], label(worst["state"])])
        else:
            summary.append([f"``{cell}``", "switches only", "", ""])
        findings += [[f"``{cell}``", row["where"], label(row["state"]), row["problem"]]
                     for _, row in rows[cell] if row["problem"]]
    lines += ["Worst margin per block", "----------------------", ""]
    lines += table(["block", "margin (mV)", "device", "state"], summary)
    lines += ["Findings", "--------", ""]
    if findings:
        lines += ["These devices have less than 50 mV of margin or work in the wrong region.", ""]
        lines += table(["block", "device", "state", "finding"], findings)
    else:
        lines += ["No device has less than 50 mV of margin or works in the wrong region.", ""]

    for cell in CELLS:
        lines += [f"``{cell}``", "-" * (len(cell) + 4), ""]
        body = []
        previous = None
        for stack, row in rows[cell]:
            devices = f"{row['glob']} ({row['count']})" if row["count"] > 1 else row["glob"]
            shown, previous = ("" if stack == previous else stack), stack
            value = ""
            if row["kind"] == "saturated":
                value = f"{row['margin'] * 1e3:.0f}"
            elif row["kind"] == "switch":
                value = f"drop {row['drop'] * 1e3:.1f}" if row["closed"] else "open in every state"
            body.append([shown, devices, row["kind"], row["where"], label(row["state"]), region(row),
                         f"{row['vgs']:.3f}", f"{row['vth']:.3f}", f"{row['vds']:.3f}", f"{row['vdsat']:.3f}", value])
        lines += table(["stack", "devices", "kind", "worst device", "state", "region", "vgs (V)", "vth (V)",
                        "vds (V)", "vdsat (V)", "margin or drop (mV)"], body)
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 tools/headroom.py RUN_FOLDER")
    folder = Path(sys.argv[1]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    text, devices = read_cells()
    (folder / "cells.spice").write_text(text)
    (folder / "header.spice").write_text(header())
    keys = write_decks(folder, devices)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(pool.map(lambda key: run(folder, key), keys))

    rows = evaluate(records(results, devices), devices)
    (ROOT / "doc" / "headroom.rst").write_text(document(rows, f"python3 tools/headroom.py {sys.argv[1]}"))
    print(f"headroom: {len(keys)} decks in {time.time() - started:.0f} s, wrote doc/headroom.rst")


if __name__ == "__main__":
    main()
