"""Block simulations for the model's parameters"""

import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from rapsic.mismatch import bit_weights, comparator_offset, held_by_code, strobe_decisions
from rapsic.waveform import read_wrdata

ROOT = Path(__file__).resolve().parents[1]

# the model's parameters, in SI units and per side
PARAMETERS = (
    "gm", "vrange",
    "c_ca", "c_cb", "c_oa_a", "c_oa_b", "c_ob_a", "c_ob_b", "c_f", "c_in", "c_gm",
    "a0", "offset", "comparator_offset",
    "dac_bit0", "dac_bit1", "dac_bit2", "dac_bit3", "dac_bit4", "dac_half",
)

# top plate of each grounded capacitor, by parameter name
PLATES = {"c_ca": "ca", "c_cb": "cb", "c_oa_a": "oaa", "c_oa_b": "oab", "c_ob_a": "oba", "c_ob_b": "obb"}

# capacitors read with each read phase
READS = {"rd_a": ("ca", "oab", "oba"), "rd_b": ("cb", "obb", "oaa")}

SWITCHES = ("int_oa", "int_ca", "int_ob", "int_cb", "rd_a", "rd_b", "rs_a", "rs_b", "cfr")

# The capacitance probe runs far above the off switches' leakage corners and far below the read
# switches' RC corners. The OTA probe runs far below its first pole, about 450 Hz at tt.
PROBE_FREQUENCY = 100e3
OTA_FREQUENCY = 1e-3
# The transconductor's output node is probed where its own output conductance is small against
# the node's capacitance.
NODE_FREQUENCY = 1e6

# transconductor sweep, differential volts: start, stop, step
GM_SWEEP = (-0.2, 0.2, 5e-3)
GM_MIN_SPAN = 0.15

FAILURE = re.compile(
    r"^\s*(?:error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|timestep too small|no such command|"
    r"is not a valid .* line|undefined parameter|unable to open|measure.*failed|cannot evaluate",
    re.I,
)


class SimulationError(RuntimeError):
    """An ngspice run that failed or left a figure unmeasured."""


def run_ngspice(deck, folder, name):
    """Run one deck in batch mode and return its log; any error line fails the run.

    ngspice takes its start-up settings (set num_threads=1 among them) from
    SPICE_USERINIT_DIR, which signoff sets for a command and which must be
    passed on.
    """
    init = os.environ.get("SPICE_USERINIT_DIR")
    if not init or not (Path(init) / ".spiceinit").is_file():
        raise SimulationError("SPICE_USERINIT_DIR names no folder with a .spiceinit, so ngspice would miss its start-up settings")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    print(f"running ngspice on {folder / name}.sp", flush=True)
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    print(f"{name} took {time.monotonic() - start:.1f} s", flush=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{folder / name}.sp: ngspice exit {result.returncode}, {errors[:3]}")
    return log


def assemble(title, header, netlist, body):
    """A deck of a title line, the sign-off header and netlist, then the bench's own lines."""
    if not header.strip() or not netlist.strip():
        raise ValueError("the sign-off header or netlist is empty")
    return f"{title}\n{header.rstrip()}\n{netlist.rstrip()}\n{body.strip()}\n"


def bench_deck(name):
    """Title and body of a bench deck, which must bring no models or cells of its own."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith(("*", ".")):
        raise ValueError(f"benches/{name}.sp has no title line")
    included = [line for line in lines if re.match(r"\s*\.(include|lib)\b", line, re.I)]
    if included:
        raise ValueError(f"benches/{name}.sp includes {included[0]!r}, which the sign-off netlist must supply")
    return lines[0], "\n".join(lines[1:])


def expose_nodes(netlist, cell, nodes):
    """The netlist with inner nodes of one subcircuit added to its ports.

    Every node must appear in the subcircuit's body, so a renamed node
    fails here instead of leaving a floating port.
    """
    lines = netlist.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", line, re.I)]
    if len(starts) != 1:
        raise ValueError(f"expected one .subckt {cell} in the netlist, found {len(starts)}")
    start = starts[0]
    end = next((k for k in range(start, len(lines)) if re.match(r"\s*\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise ValueError(f".subckt {cell} has no .ends")
    header_end = start + 1
    while header_end < end and lines[header_end].lstrip().startswith("+"):
        header_end += 1
    body = set(" ".join(lines[header_end:end]).split())
    missing = [node for node in nodes if node not in body]
    if missing:
        raise ValueError(f"{cell} has no nodes {missing}")
    return "\n".join(lines[:header_end] + ["+ " + " ".join(nodes)] + lines[header_end:])


def read_ac(path, names):
    """Complex vectors of an ngspice wrdata file from an AC analysis.

    Each vector takes three columns: frequency, real part, imaginary part.
    """
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * len(names):
        raise ValueError(f"{path}: expected {3 * len(names)} columns for {len(names)} vectors, got {data.shape[1]}")
    frequency = data[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(data[:, 3 * k], frequency):
            raise ValueError(f"{path}: the vectors do not share one frequency axis")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not a finite number")
    return frequency, {name: data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k, name in enumerate(names)}


def probed_capacitance(frequency, currents, driven, conductance=0.05):
    """Capacitance of driven probes to every other node, and of each other probe to them.

    The in-phase current may be at most `conductance` of the quadrature one.

    Every probe is a voltage source from its node to ground, and the
    driven ones carry 1 V of AC. ngspice counts a source's current from
    its positive node through the source, so a capacitance C to ground
    draws -j w C and a capacitance C from a driven node into an undriven
    probe pushes +j w C. Returns the total and a dict of couplings.
    """
    if not (frequency > 0 and math.isfinite(frequency)):
        raise ValueError(f"bad probe frequency {frequency}")
    unknown = [name for name in driven if name not in currents]
    if not driven or unknown:
        raise ValueError(f"no current for the driven probes {unknown or driven}")
    omega = 2 * math.pi * frequency
    drawn = sum(complex(currents[name]) for name in driven)
    if not (math.isfinite(drawn.real) and math.isfinite(drawn.imag)):
        raise ValueError("a probe current is not a finite number")

    # a conducting path would show as a real part and spoil the figure
    if abs(drawn.real) > conductance * abs(drawn.imag):
        raise ValueError(f"the driven node draws {drawn.real:.3g} A in phase with its drive, not a capacitance alone")
    total = -drawn.imag / omega
    if total <= 0:
        raise ValueError(f"the driven node shows {total:.3g} F, not a positive capacitance")
    couplings = {name: complex(current).imag / omega for name, current in currents.items() if name not in driven}
    return total, couplings


def fit_tanh(voltages, currents, min_span=GM_MIN_SPAN):
    """Slope at zero and range of i = gm vrange tanh(v / vrange) from a DC sweep.

    The odd part of the curve is fitted, so an offset and even-order terms
    leave both figures alone. gm is the slope of the odd part at zero,
    extrapolated from the two sweep points nearest it; vrange is the
    least-squares fit with gm held. Returns gm, vrange and the RMS residual of the fit.
    """
    v = np.asarray(voltages, dtype=float)
    i = np.asarray(currents, dtype=float)
    if v.shape != i.shape or v.ndim != 1 or v.size < 7:
        raise ValueError("the sweep needs matching voltage and current vectors of at least 7 points")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ValueError("the sweep holds a non-finite value")
    order = np.argsort(v)
    v, i = v[order], i[order]
    if np.any(np.diff(v) <= 0):
        raise ValueError("the sweep repeats a voltage")
    if v[0] > -min_span or v[-1] < min_span:
        raise ValueError(f"the sweep covers {v[0]:.3f} to {v[-1]:.3f} V, less than +-{min_span} V")

    # odd part on the positive half
    # A sweep through zero can land a hair off it (1e-17 V), which is no point to take a slope from.
    positive = v[(v > 1e-6 * (v[-1] - v[0])) & (v <= -v[0])]
    odd = (np.interp(positive, v, i) - np.interp(-positive, v, i)) / 2

    # slope at zero, its v^2 term removed between the two points nearest zero
    slopes = odd[:2] / positive[:2]
    squares = positive[:2] ** 2
    gm = (slopes[0] * squares[1] - slopes[1] * squares[0]) / (squares[1] - squares[0])
    if gm == 0:
        raise ValueError("the current does not move with the voltage")

    def residual(vrange):
        return float(np.sum((odd - gm * vrange * np.tanh(positive / vrange)) ** 2))

    # scan, then refine by golden section in log(vrange)
    low, high = math.log(1e-3), math.log(1e3)
    grid = np.linspace(low, high, 601)
    errors = [residual(math.exp(x)) for x in grid]
    best = int(np.argmin(errors))
    if best == grid.size - 1:
        raise ValueError("the sweep shows no compression, so no tanh fits it")
    if best == 0:
        raise ValueError("the curve compresses faster than any tanh of the sweep's scale")
    a, b = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(100):
        c, d = b - ratio * (b - a), a + ratio * (b - a)
        if residual(math.exp(c)) < residual(math.exp(d)):
            b = d
        else:
            a = c
    vrange = math.exp((a + b) / 2)
    rms = math.sqrt(residual(vrange) / positive.size)
    return gm, vrange, rms


def transconductor(header, netlist, folder):
    """gm and vrange of the transconductor, its outputs held at VCMI."""
    start, stop, step = GM_SWEEP
    body = f"""
* supply and bias
Vdd vdd 0 {{vdd}}
Iref vdd iref 1u
Xbias vdd 0 iref vcmin vcmi vcmo ib_gm ib_ota ib_dac bias
Vota ib_ota vdd 0
Vdac ib_dac vdd 0

* differential input about 0.6 V through the source impedance
Vdiff vdiff 0 0
Bin_p in_p_src 0 V=0.6+0.5*v(vdiff)
Bin_n in_n_src 0 V=0.6-0.5*v(vdiff)
Rin_p in_p_src inp 10k
Rin_n in_n_src inn 10k

* input connected, calibration short open
Vser ser 0 {{vdd}}
Vserb ser_b 0 0
Vsh sh 0 0
Vshb sh_b 0 {{vdd}}

* transconductor, its common-mode loop closed, outputs held at VCMI
Xgm vdd 0 inp inn outp outn vcmin vcmi ib_gm ser ser_b sh sh_b gm_cm gm_cm gm
Vhold_p outp vcmi dc 0 ac 0.5
Vhold_n outn vcmi dc 0 ac 0.5 180

.control
dc vdiff {start} {stop} {step}
wrdata gm_sweep.txt i(vhold_p) i(vhold_n)
ac lin 1 {NODE_FREQUENCY:g} {NODE_FREQUENCY:g}
wrdata gm_node.txt i(vhold_p) i(vhold_n)
.endc
.end
"""
    folder = Path(folder)
    run_ngspice(assemble("Transconductor DC transfer, outputs held at VCMI", header, netlist, body), folder, "gm")
    voltage, currents = read_wrdata(folder / "gm_sweep.txt", ["outp", "outn"])

    # current out of each output into its hold source
    gm, vrange, rms = fit_tanh(voltage, currents["outp"] - currents["outn"])
    if gm <= 0:
        raise ValueError(f"outp's current falls as inp rises (gm {gm:.3g} S)")

    # output capacitance of each side, driven differentially so that the common-mode loop stays still
    # The outputs are current sources whose output conductance (about 19 nS a side at tt with 200 kOhm
    # under the sinks) draws 5% of the capacitive current at 1 MHz. A higher probe frequency reads the
    # sink stacks' inner nodes as well (137 against 129 fF at 4 MHz), so the probe stays at 1 MHz and
    # takes the quadrature part, with up to a quarter of it in phase.
    frequency, node = read_ac(folder / "gm_node.txt", ["outp", "outn"])
    drives = {"outp": 0.5, "outn": -0.5}
    outputs = [probed_capacitance(frequency[0], {"out": node[side][0] / drive}, ["out"], conductance=0.25)[0]
               for side, drive in drives.items()]
    return {"gm": gm, "vrange": vrange, "vrange_fit_rms": rms, "c_gm_cell": sum(outputs) / 2}


def _capacitance_deck(netlist):
    """Deck and probe list for the sampler's node capacitances."""
    plates = [f"{plate}_{side}" for side in "pn" for plate in PLATES.values()] + ["cfo_p", "cfo_n"]
    netlist = expose_nodes(netlist, "sampler", plates)
    held_at_vcmi = ["gp", "gn", "sump", "sumn", "hold_vcmi"] + [f"{plate}_{side}" for side in "pn" for plate in PLATES.values()]
    held_at_vcmo = ["outp", "outn", "hold_vcmo", "cfo_p", "cfo_n"]
    probes = held_at_vcmi + held_at_vcmo
    ports = ["vdd", "0", "gp", "gn", "sump", "sumn", "outp", "outn", "hold_vcmi", "hold_vcmo"]
    ports += [name for switch in SWITCHES for name in (switch, f"{switch}_b")]

    lines = [
        "* supply and bias levels",
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref 1u",
        "Xbias vdd 0 iref vcmin vcmi vcmo ib_gm ib_ota ib_dac bias",
        "Vgm ib_gm vdd 0",
        "Vota ib_ota vdd 0",
        "Vdac ib_dac vdd 0",
        "",
        "* switch drives, every switch open",
        *(f"V{switch} {switch} 0 0\nV{switch}_b {switch}_b 0 {{vdd}}" for switch in SWITCHES),
        "",
        "* sampler with its plates brought out, every node held by a probe",
        "Xsmp " + " ".join(ports + plates) + " sampler",
        *(f"Vprobe_{node} {node} 0 dc 0 ac 0" for node in probes),
        "",
        ".control",
        "* hold every node at its level in the channel",
        "* The levels go into variables, since the vectors of the operating point leave with its plot.",
        "op",
        "set level_vcmi = $&v(vcmi)",
        "set level_vcmo = $&v(vcmo)",
        "set level_vdd = $&v(vdd)",
        *(f"alter vprobe_{node} dc = $level_vcmi" for node in held_at_vcmi),
        *(f"alter vprobe_{node} dc = $level_vcmo" for node in held_at_vcmo),
    ]
    currents = " ".join(f"i(vprobe_{node})" for node in probes)

    def measure(name, driven, closed=()):
        steps = [f"* {name}"]
        steps += [f"alter v{switch} dc = $level_vdd\nalter v{switch}_b dc = 0" for switch in closed]
        steps += [f"alter @vprobe_{node}[acmag] = 1" for node in driven]
        steps += [f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}", f"wrdata {name}.txt {currents}"]
        steps += [f"alter @vprobe_{node}[acmag] = 0" for node in driven]
        steps += [f"alter v{switch} dc = 0\nalter v{switch}_b dc = $level_vdd" for switch in closed]
        return steps

    # Cf's output plate is switched to its output, so the two are driven together
    runs = {}
    for side, output in (("p", "outn"), ("n", "outp")):
        for plate in PLATES.values():
            runs[f"{plate}_{side}"] = ((f"{plate}_{side}",), ())
        runs[f"feedback_{side}"] = ((f"cfo_{side}", output), ())
    for side in "pn":
        for read, capacitors in READS.items():
            runs[f"{read}_{side}"] = ((f"sum{side}", *(f"{capacitor}_{side}" for capacitor in capacitors)), (read,))
        runs[f"input_{side}"] = ((f"g{side}",), ())
    for name, (driven, closed) in runs.items():
        lines += measure(name, driven, closed)
    lines += [".endc", ".end"]
    return "\n".join(lines), probes, runs, netlist


def sampler_capacitances(header, netlist, folder):
    """Each capacitor of the sampler per side, from AC probes of the sampler's netlist.

    A grounded capacitor (c_ca to c_ob_b) is everything on its top plate with
    its switches open: the MIM at the corner, its wiring, and the junction
    and overlap capacitance of its integrate, read and reset switches. c_f is
    what couples the summing node to its output: Cf's MIM, the wiring across
    its plates and the wiring from the output itself. c_in is the rest of
    the summing node in a readout, so that Cf, the three read capacitors and
    c_in make up the whole node (summing-node wiring, the read switches'
    channels, the Cf-reset switch). Each figure is the mean of the two sides,
    c_in also of the two readouts.
    """
    body, probes, runs, exposed = _capacitance_deck(netlist)
    folder = Path(folder)
    run_ngspice(assemble("Sampler capacitances from AC probes", header, exposed, body), folder, "caps")

    measured = {}
    for name, (driven, _) in runs.items():
        frequency, currents = read_ac(folder / f"{name}.txt", probes)
        if not np.isclose(frequency[0], PROBE_FREQUENCY):
            raise ValueError(f"{name}.txt is at {frequency[0]:g} Hz, not {PROBE_FREQUENCY:g} Hz")
        try:
            measured[name] = probed_capacitance(frequency[0], {node: currents[node][0] for node in probes}, driven)
        except ValueError as error:
            raise ValueError(f"{name}.txt: {error}") from None

    figures = {}
    for side in "pn":
        for parameter, plate in PLATES.items():
            figures[f"{parameter}_{side}"] = measured[f"{plate}_{side}"][0]
        figures[f"c_f_{side}"] = measured[f"feedback_{side}"][1][f"sum{side}"]
        inputs = []
        for read, capacitors in READS.items():
            island = measured[f"{read}_{side}"][0]
            reads = sum(measured[f"{capacitor}_{side}"][0] for capacitor in capacitors)
            inputs.append(island - figures[f"c_f_{side}"] - reads)
        figures[f"c_in_{side}"] = sum(inputs) / len(inputs)
        figures[f"c_gm_sampler_{side}"] = measured[f"input_{side}"][0]
    for parameter in (*PLATES, "c_f", "c_in", "c_gm_sampler"):
        figures[parameter] = (figures[f"{parameter}_p"] + figures[f"{parameter}_n"]) / 2
    if figures["c_f"] <= 0:
        raise ValueError("no capacitance across Cf")
    return figures


def ota_gain(header, netlist, folder):
    """DC open-loop differential gain of the OTA in a readout, loaded as in the channel."""
    body = f"""
* supply and bias
Vdd vdd 0 {{vdd}}
Iref vdd iref 1u
Xbias vdd 0 iref vcmin vcmi vcmo ib_gm ib_ota ib_dac bias
Vgm ib_gm vdd 0

* trim DAC at code 16 with the half-LSB unit on
Vt0 t0 0 0
Vt0b t0_b 0 {{vdd}}
Vt1 t1 0 0
Vt1b t1_b 0 {{vdd}}
Vt2 t2 0 0
Vt2b t2_b 0 {{vdd}}
Vt3 t3 0 0
Vt3b t3_b 0 {{vdd}}
Vt4 t4 0 {{vdd}}
Vt4b t4_b 0 0
Vhalf half 0 {{vdd}}
Vhalfb half_b 0 0
Xdac vdd 0 ib_dac t0 t0_b t1 t1_b t2 t2_b t3 t3_b t4 t4_b half half_b trimp trimn trimdac

* OTA, CMFB in its refresh phase
Vcm1 cm1 0 {{vdd}}
Vcm1b cm1_b 0 0
Vcm2 cm2 0 0
Vcm2b cm2_b 0 {{vdd}}
Xota vdd 0 sump sumn outp outn vcmo ib_ota trimp trimn cm1 cm1_b cm2 cm2_b ota

* sampler reading CB, OB.b and OA.a while CA integrates, the transconductor side at VCMI
Vint_ca int_ca 0 {{vdd}}
Vint_ca_b int_ca_b 0 0
Vrd_b rd_b 0 {{vdd}}
Vrd_b_b rd_b_b 0 0
Voff off 0 0
Voff_b off_b 0 {{vdd}}
Xsmp vdd 0 vcmi vcmi sump sumn outp outn vcmi vcmo off off_b int_ca int_ca_b off off_b off off_b
+ off off_b rd_b rd_b_b off off_b off off_b off off_b sampler

* comparator and SAR model on the outputs, the SAR's gate closed
Vstb stb 0 0
Xcmp vdd 0 outp outn stb q comparator
XSARNP outp vdd sar_p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSARPP outp 0 sar_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XSARNN outn vdd sar_n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSARPN outn 0 sar_n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XSARCP sar_p 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XSARCN sar_n 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* wire loads of the core
Cw_sump sump 0 30f
Cw_sumn sumn 0 30f
Cw_outp outp 0 50f
Cw_outn outn 0 50f
Cw_trimp trimp 0 20f
Cw_trimn trimn 0 20f

* bench-only DC paths
* The summing nodes follow the opposite output shifted to VCMI, and the CMFB node follows the
* switched-capacitor steady state, each through 1e12 H. The gain is the ratio of the OTA's own
* output and input phasors, so these paths and the drive in them leave it alone.
Eshift_p shift_p 0 vol='v(outn) + v(vcmi) - v(vcmo)'
Vdrive_p drive_p shift_p dc 0 ac 0.5
Lpath_p drive_p sump 1e12
Eshift_n shift_n 0 vol='v(outp) + v(vcmi) - v(vcmo)'
Vdrive_n drive_n shift_n dc 0 ac 0.5 180
Lpath_n drive_n sumn 1e12
Ectl ctl 0 vol='v(xota.vbn) + (v(outp) + v(outn))/2 - v(vcmo)'
Lctl ctl xota.ctrl 1e12

.control
ac lin 1 {OTA_FREQUENCY:g} {OTA_FREQUENCY:g}
let out_d = v(outp) - v(outn)
let in_d = v(sump) - v(sumn)
wrdata ota_gain.txt out_d in_d
.endc
.end
"""
    folder = Path(folder)
    run_ngspice(assemble("OTA open-loop gain in a readout", header, netlist, body), folder, "ota")
    _, vectors = read_ac(folder / "ota_gain.txt", ["out", "in"])
    return {"a0": open_loop_gain(vectors["out"][0], vectors["in"][0])}


def open_loop_gain(output, drive):
    """Real DC gain from the OTA's differential output and input phasors.

    outp rises with sump, so the gain is positive; at DC it has no phase.
    """
    if drive == 0 or not np.isfinite(output) or not np.isfinite(drive):
        raise ValueError("no input phasor to divide by")
    gain = complex(output) / complex(drive)
    if gain.real <= 0:
        raise ValueError(f"the output moves against the input (gain {gain:.3g})")
    if abs(gain.imag) > 0.01 * gain.real:
        raise ValueError(f"the gain {gain:.3g} still has phase, so the probe is above the OTA's first pole")
    return gain.real


def comparator_threshold(header, netlist, folder):
    """Comparator input offset and hysteresis from the comparator_offset bench's ramps."""
    folder = Path(folder)
    title, body = bench_deck("comparator_offset")
    run_ngspice(assemble(title, header, netlist, body), folder, "comparator_offset")
    vdd = supply(header)
    instants, waves = read_wrdata(folder / "comparator_offset.txt", ["vdiff", "stb", "q"])
    inputs, decisions = strobe_decisions(instants, waves["vdiff"], waves["stb"], waves["q"], vdd)
    figures = comparator_offset(inputs, decisions)
    return {"comparator_offset": figures["offset"], "comparator_hysteresis": figures["hysteresis"]}


def trim_dac(header, netlist, folder):
    """Trim bit weights, the half-LSB unit and the offset at code 16, from the dac_bits deck."""
    folder = Path(folder)
    title, body = bench_deck("dac_bits")
    run_ngspice(assemble(title, header, netlist, body), folder, "dac_bits")
    vdd = supply(header)
    bits = [f"t{k}" for k in range(5)]
    instants, waves = read_wrdata(folder / "dac_bits.txt", ["vout", "cfr", *bits, "half"])
    held = held_by_code(instants, waves["vout"], waves["cfr"], [waves[bit] for bit in bits], waves["half"], vdd)
    if (16, True) not in held:
        raise ValueError("no held output at code 16 with the half-LSB unit on")
    figures = bit_weights(held)

    # cal_sar clears the trial bit on a high comparator, so each bit must raise the output
    weights = figures["bits"]
    if min(weights) <= 0:
        raise ValueError(f"a trim bit lowers the output ({[f'{w * 1e3:.3f}' for w in weights]} mV)")
    result = {f"dac_bit{k}": weight for k, weight in enumerate(weights)}
    result["dac_half"] = figures["half"]
    result["offset"] = held[(16, True)]
    result["dac_step"] = figures["step"]
    return result


def supply(header):
    """The corner's supply from the header's vdd parameter."""
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header)
    if len(found) != 1:
        raise ValueError(f"the header sets vdd {len(found)} times, expected once")
    return float(found[0])


def core_wire_load(node):
    """The wire-load estimate that rapsic_core puts on one of its nodes, in farads."""
    found = re.findall(rf"(?im)^Cw_{node}\s+{node}\s+vss\s+(\d+(?:\.\d+)?)f\s*$", (ROOT / "cells/rapsic_core.spice").read_text())
    if len(found) != 1:
        raise ValueError(f"rapsic_core has {len(found)} wire loads on {node}, expected one")
    return float(found[0]) * 1e-15


def transconductor_node(figures):
    """Capacitance that stays on the transconductor's output through every window, per side.

    The transconductor's own output, the sampler's input side with every switch open, and the
    wire load of rapsic_core on gp and gn.
    """
    return figures["c_gm_cell"] + figures["c_gm_sampler"] + (core_wire_load("gp") + core_wire_load("gn")) / 2


def model_parameters(header, netlist, folder):
    """Every parameter of the model at the header's corner, each from its block simulation."""
    folder = Path(folder)
    figures = {}
    for block in (transconductor, sampler_capacitances, ota_gain, comparator_threshold, trim_dac):
        figures.update(block(header, netlist, folder / block.__name__))
    figures["c_gm"] = transconductor_node(figures)
    missing = [name for name in PARAMETERS if name not in figures]
    if missing:
        raise ValueError(f"no figure for {missing}")
    return {name: float(figures[name]) for name in PARAMETERS}
