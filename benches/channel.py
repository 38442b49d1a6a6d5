"""Usage: python3 benches/channel.py loop|gain|offset, as a sign-off command bench.

SIGNOFF_IPH, set by signoff sim --at iph=..., sets the loop bench's photocurrent (make convert). SIGNOFF_RANGE_HI
selects the full-scale range (0 for 1 uA, 1 for 8 uA).
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cuspa import netlist, post  # noqa: E402
from cuspa.residue import RANGES, ReadoutError, SummingNode  # noqa: E402

GAIN_INPUTS_NA = [20, 60, 200, 500, 900]
IMAGES = ("cuspa_ctrl.vvp", "cuspa_ctrl_fast.vvp")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
BUILT_RANGES = (0, 1)
SCALE = {0: 1, 1: 8}


class BenchError(Exception):
    pass


def layout(text):
    """Where the integrator sits in the cells netlist's text: (cell, instance path, prefix of its inner nets).

    The channel drawn as one macro is extracted flat, so the integrator's inner nets are nets of the macro itself,
    named xintegrator_NET.
    """
    if netlist.defines(text, "cuspa_channel"):
        _, body = netlist.cell_lines(text, "cuspa_channel")
        if not any(line.split()[-1].lower() == "integrator" for line in body):
            return "cuspa_channel", "xchannel", "xintegrator_"
    return "integrator", "xchannel.xintegrator", ""


def deck(name, header, cells, params=None, replace=None):
    """A bench deck with the sign-off header and cells, absolute includes and the run's own controller."""
    title, *body = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    text = "\n".join(body)
    cells_text = Path(cells).read_text()
    if netlist.defines(cells_text, "cuspa_channel"):
        text = re.sub(r"^\.include spice/cuspa_channel\.spice\n", "", text, flags=re.M)
    if layout(cells_text)[2]:
        text = text.replace("xchannel.xintegrator.", "xchannel.xintegrator_")
    text = re.sub(r"^\.include benches/lib/controller\.spice$", ".include controller.spice", text, flags=re.M)
    text = re.sub(r"^\.include (benches|spice)/", lambda match: f".include {ROOT}/{match.group(1)}/", text, flags=re.M)
    for key, value in (params or {}).items():
        text, found = re.subn(rf"^\.param {key}=\S+$", f".param {key}={value}", text, flags=re.M)
        if found != 1:
            raise BenchError(f"{name}.sp has no single .param {key}")
    for old, new in (replace or {}).items():
        if old not in text:
            raise BenchError(f"{name}.sp has no {old}")
        text = text.replace(old, new)
    return f"{title}\n.include {header}\n.include {cells}\n{text}\n"


def prepare(folder):
    # ngspice lowercases the sim_args path, so the run links the images under lowercase names beside the deck
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    text = (ROOT / "benches" / "lib" / "controller.spice").read_text()
    for image in IMAGES:
        target = ROOT / "build" / "rtl" / image
        if not target.is_file():
            raise BenchError(f"{target} is missing; run make rtl")
        link = folder / image
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target)
        text = text.replace(f"$ROOT/build/rtl/{image}", f"./{image}")
    (folder / "controller.spice").write_text(text)


def simulate(folder, name, text):
    """Runs one deck in the folder and returns its log; any failure of ngspice is an error."""
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"channel: {name}.sp took {used:.1f} s of user CPU", file=sys.stderr, flush=True)
    log = log_path.read_text()
    if status or re.search(r"^\s*error", log, flags=re.M | re.I):
        raise BenchError(f"ngspice failed on {name}.sp (exit {status}); see {log_path}")
    return log


def input_cap_log(folder, header, cells, range_hi=0):
    """Log of the C_IN deck, with C_F taken from the capacitors between IN and VINT in the netlist.

    The deck measures C_IN with the bank out. For the 8 uA range, where the closed T-switch ties the bank's bottom
    plate net and the switch's middle net to IN, the C_F that it prints adds the bank's capacitors to VINT, and the
    C_IN that it prints adds their capacitors to every other net, read from the extracted netlist.
    """
    text = Path(cells).read_text()
    cell, path, inner = layout(text)
    feedback = netlist.capacitors_between(text, cell, "in", "vint", path)
    ranged, loading = list(feedback), ["0"]
    if range_hi:
        ranged += netlist.capacitors_between(text, cell, "vint", f"{inner}bank", path, internal=True)
        loading += netlist.capacitors_leaving(text, cell, [f"{inner}bank", f"{inner}kmid"], ["in", "vint"], path)
    text = deck("input_cap", header, cells, replace={"range_feedback_capacitance": " + ".join(ranged),
                                                      "feedback_capacitance": " + ".join(feedback),
                                                      "range_input_capacitance": " + ".join(loading)})
    return simulate(folder, "input_cap", text)


def input_capacitance(folder, header, cells, range_hi=0):
    """C_IN at this corner and sample, checked against a known 1 pF."""
    return checked_capacitance(dict(FIGURE.findall(input_cap_log(folder, header, cells, range_hi))))


def checked_capacitance(figures):
    try:
        c_in, c_test = float(figures["c_in_range_pf"]), float(figures["c_test_pf"])
    except (KeyError, ValueError):
        raise BenchError("input_cap.sp printed no C_IN or no check") from None
    if not 0.99 < c_test < 1.01:
        raise BenchError(f"a known 1 pF at IN read {c_test:.4g} pF, so the C_IN method is wrong")
    if not 0 < c_in < 2:
        raise BenchError(f"C_IN of {c_in:.4g} pF is outside any plausible range")
    return c_in


def loop(folder, header, cells, node, range_hi=0):
    iph = os.environ.get("SIGNOFF_IPH", f"{500 * SCALE[range_hi]}n")
    simulate(folder, "loop", deck("loop", header, cells, params={"iph": iph, "range_hi": range_hi}))
    return post.loop(folder, float(os.environ["SIGNOFF_VDD"]), node, RANGES[range_hi][0])


def gain(folder, header, cells, node, range_hi=0):
    # one process at a time: d_cosim serves one simulation a process, and a bench holds one core
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures, errors = {}, []
    for current_na in (current * SCALE[range_hi] for current in GAIN_INPUTS_NA):
        name = f"gain_{current_na}na"
        text = deck("gain", header, cells, params={"iph": f"{current_na}n", "range_hi": range_hi},
                    replace={"wrdata gain.txt": f"wrdata {name}.txt"})
        simulate(folder, name, text)
        error_pct, result = post.gain(folder / f"{name}.txt", vdd, current_na, node, RANGES[range_hi][0])
        figures[f"error_pct_{current_na}na"] = error_pct
        figures[f"count_{current_na}na"] = result["count"]
        figures[f"start_offset_{current_na}na_mv"] = result["start_offset_mv"]
        errors.append(error_pct)
    figures["error_pct"] = abs(max(errors, key=abs))
    return figures


def offset(folder, header, cells, node, range_hi=0):
    # the 8 uA range's offset comes from the model bench
    if range_hi:
        raise BenchError("the offset bench runs in the 1 uA range only")
    simulate(folder, "offset", deck("offset", header, cells))
    return post.offset(folder, float(os.environ["SIGNOFF_VDD"]), node)


def range_change(folder, header, cells, node, range_hi=0):
    # the run starts in the 1 uA range whatever the parameter says; the 8 uA range's C_IN adds the bank's nets
    if range_hi:
        raise BenchError("the range-change bench starts in the 1 uA range, so it takes range_hi = 0 only")
    c_in_high = input_capacitance(folder, header, cells, 1)
    print(f"c_in_high_pf = {c_in_high:.6g}", flush=True)
    nodes = {0: node, 1: SummingNode(feedback=RANGES[1][1], input=c_in_high * 1e-12)}
    simulate(folder, "range_change", deck("range_change", header, cells))
    return post.range_change(folder, float(os.environ["SIGNOFF_VDD"]), nodes)


BENCHES = {"loop": loop, "gain": gain, "offset": offset, "range_change": range_change}


def environment(bench):
    """The sign-off's header, cell netlist and run folder, or None after saying which is missing."""
    try:
        header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"{bench}: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR or SIGNOFF_VDD missing or wrong ({error})",
              file=sys.stderr)
        return None
    return header, cells, folder


def full_scale_range():
    """The range that SIGNOFF_RANGE_HI selects; a range that the benches do not build yet is an error."""
    text = os.environ.get("SIGNOFF_RANGE_HI", "0")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_RANGE_HI={text} is not a number") from None
    if value not in BUILT_RANGES:
        raise BenchError(f"range_hi = {text} is not built in the channel benches yet")
    return int(value)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 benches/channel.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    found = environment("channel")
    if found is None:
        return 2
    header, cells, folder = found
    try:
        range_hi = full_scale_range()
        prepare(folder)
        c_in = input_capacitance(folder, header, cells, range_hi)
        print(f"c_in_pf = {c_in:.6g}", flush=True)
        node = SummingNode(feedback=RANGES[range_hi][1], input=c_in * 1e-12)
        figures = BENCHES[argv[1]](folder, header, cells, node, range_hi)
    except (BenchError, ReadoutError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
