#!/usr/bin/env python3
"""Loop-gain bench."""

import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from komet import arrays, code, crystal, loopgain, spice  # noqa: E402

ROOT = spice.ROOT
CODES = {"centre": (32, 512), "low": (0, 0), "high": (63, 1023)}
TONE_CODES = ["centre", "low"]
NOMINAL_CODES = ["centre", "low"]
CRYSTAL_SWEEP = (25.99e6, 26.01e6, 4001)
HIGH_PASS_SWEEP = (0.5e6, 20e6, 100)
TONE_HZ = crystal.NOMINAL_HZ
# A 10 uA tone pulled the high-pass mode by 30 degrees where it ran near 26/3 MHz, and at 0.3 uA the
# integration noise moved the reading by 8 % over the window, so the tone is 1 uA.
TONE_VOLTS = 1.0
TONE_OHMS = 1e6
TONE_START = 1.2e-6
SETTLED = 1.4e-6
# A 3.2 us window keeps its 80 % sub-windows within the 2.4 to 3.2 us over which readings agreed within 4 %
STOP = 4.6e-6
STEP = 1.0 / (TONE_HZ * 40)
AGREEMENT, FLOOR = 0.2, 0.3
OPEN, SHORT = 1e12, 1.0
# Every tone code and sign is its own single-thread ngspice job
# A tone deck peaks near 1.8 GB and the sign-off runs the three corners beside the whole bench, so two at a time
WORKERS = 2
JOB_TIMEOUT_S = 3000
SIGNS = ("plus", "minus")
# The crystal is also read where the running mode's third harmonic lies nearest 26 MHz. Short runs of the
# mode alone at SCAN_CODES, with the tone runs at codes 0,0 and 32,512, place that code, and two runs with
# the motional arm seeded to 20 uA rms read the power that the pins deliver to it from 1 us, over whole
# beats of the mode's third harmonic with the arm.
SCAN_CODES = (16,)
SCAN_STOP = 1.6e-6
SCAN_FROM = 1.0e-6
START_FINE = 512
START_SEED_A = 20e-6 * math.sqrt(2)
START_FROM = 1.0e-6
START_STOP = 4.6e-6
# Where the mode runs at fewer than two codes read, the crystal is read at the lightest code of the core's
# full start-up tail, where the mode runs fastest, and at the heaviest code under its ceiling, where the
# pair gives the least conductance for the load
START_FALLBACK = ((56, 0), (55, 1023))


def open_core(text):
    """The core with both gates brought out, drive and sense apart.

    Each half's pair gate becomes gate_drive_p or gate_drive_n and its
    coupling network ends on gate_sense_p or gate_sense_n. The bias node and
    the tail node come out as ports for the test source and the replicas.
    """
    lines = spice.subcircuit(text, "xtal_core")
    ports = lines[0].split()[2:]
    halves = [index for index, line in enumerate(lines) if line.split()[-1:] == ["xtal_core_half"]]
    if len(halves) != 2:
        raise spice.SimulationError(f"xtal_core holds {len(halves)} halves, expected 2")
    bias, tail = set(), set()
    for index, side in zip(halves, ("p", "n")):
        tokens = lines[index].split()
        if tokens[5] != tokens[6]:
            raise spice.SimulationError(f"{tokens[0]} has its gate open in xtal_core")
        tokens[5], tokens[6] = f"gate_drive_{side}", f"gate_sense_{side}"
        tail.add(tokens[7])
        bias.add(tokens[8])
        lines[index] = " ".join(tokens)
    if len(bias) != 1 or len(tail) != 1:
        raise spice.SimulationError("the halves of xtal_core do not share their bias and tail nodes")
    gates = ["gate_drive_p", "gate_sense_p", "gate_drive_n", "gate_sense_n"]
    lines[0] = " ".join([".subckt", "xtal_core_open"] + ports + gates + [bias.pop(), tail.pop()])
    lines[-1] = ".ends xtal_core_open"
    return "\n".join(lines)


def pair_device(text):
    """Model and sizes of the pair device in xtal_core_half."""
    for line in spice.subcircuit(text, "xtal_core_half"):
        tokens = line.split()
        if tokens and tokens[0].lower() == "xpair":
            return " ".join(tokens[5:])
    raise spice.SimulationError("xpair is not in xtal_core_half")


def gate_fixture(side, pin, text):
    """Test drive, loop switch and replica gate load of one half.

    The replica's drain and source follow the pin and the tail through
    unity-gain sources, so it draws its current from the bench and still
    loads gate_sense with the pair device's Cgs and Miller Cgd.
    """
    return [
        f"rdrive{side} gate_test_{side} gate_drive_{side} {SHORT}",
        f"rclose{side} gate_drive_{side} gate_sense_{side} {OPEN}",
        f"edrain{side} replica_drain_{side} 0 {pin} 0 1",
        f"etail{side} replica_tail_{side} 0 tail 0 1",
        f"rreplica{side} gate_sense_{side} replica_gate_{side} {SHORT}",
        f"xreplica{side} replica_drain_{side} replica_gate_{side} replica_tail_{side} 0 {pair_device(text)}",
    ]


def line_sources(levels, vdd):
    return [f"v{name} {name} 0 {vdd if level else 0}" for name, level in levels.items()]


def alter_codes(levels, vdd):
    return [f"alter v{name} dc = {vdd if level else 0}" for name, level in levels.items()]


def sweep_control(vdd):
    """Open-loop sweeps at each code pair."""
    control = []
    for label, (coarse, fine_code) in CODES.items():
        start, stop, points = CRYSTAL_SWEEP
        control += alter_codes(code.lines(coarse, fine_code), vdd)
        control += [
            "op",
            "let tail_ua = 1e6*(@m.xcore.xtail0.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail1.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail2.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail3.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail4.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail5.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail6.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xtail7.msky130_fd_pr__nfet_01v8[id])",
            f'echo "tail_{label}_ua = $&tail_ua"',
            f"ac lin {points} {start} {stop}",
            "let loop = (v(gate_sense_p) - v(gate_sense_n))/(v(gate_drive_p) - v(gate_drive_n))",
            "let loop_re = real(loop)",
            "let loop_im = imag(loop)",
            f"wrdata crystal_{label}.txt loop_re loop_im",
            f"ac dec {HIGH_PASS_SWEEP[2]} {HIGH_PASS_SWEEP[0]} {HIGH_PASS_SWEEP[1]}",
            "let loop = (v(gate_sense_p) - v(gate_sense_n))/(v(gate_drive_p) - v(gate_drive_n))",
            "let loop_re = real(loop)",
            "let loop_im = imag(loop)",
            f"wrdata high_pass_{label}.txt loop_re loop_im",
        ]
    return control


def closed_loop():
    """Close the loop, let the detector drive vpeak and kick the pins through 1 Mohm."""
    return [
        f"alter rdrivep {OPEN}", f"alter rclosep {SHORT}", f"alter rreplicap {OPEN}",
        f"alter rdriven {OPEN}", f"alter rclosen {SHORT}", f"alter rreplican {OPEN}",
        f"alter rhold {OPEN}", f"alter rsense {SHORT}", f"alter rkick {TONE_OHMS}",
    ]


def tone_control(label, sign):
    """High-pass mode with the tone in one sign."""
    return closed_loop() + [
        # Open the motional arm
        f"alter @r.xcrystal.r1[resistance] = {OPEN}",
        f"alter r{sign}p {TONE_OHMS}", f"alter r{sign}n {TONE_OHMS}",
        f"tran {STEP} {STOP} 0 {STEP}",
        "linearize",
        "let vdiff = v(xp) - v(xn)",
        f"let itone = (v{sign}n#branch - v{sign}p#branch)/2",
        f"wrdata tone_{label}_{sign}.txt vdiff itone v(vpeak) v(xcore.reg)",
    ]


def mode_control(coarse):
    """High-pass mode alone, no tone and no motional arm."""
    return closed_loop() + [
        f"alter @r.xcrystal.r1[resistance] = {OPEN}",
        f"tran {STEP} {SCAN_STOP} 0 {STEP}",
        "linearize",
        "let vdiff = v(xp) - v(xn)",
        f"wrdata scan_{coarse}.txt vdiff",
    ]


def start_control(coarse):
    """High-pass mode beside the seeded motional arm."""
    return closed_loop() + [
        f"tran {STEP} {START_STOP} 0 {STEP}",
        "linearize",
        "let vdiff = v(xp) - v(xn)",
        "let iarm = v.xcrystal.vseed#branch",
        f"wrdata start_{coarse}.txt vdiff iarm v(vpeak) v(xcore.reg)",
    ]


def running_mode(time_s, vdiff, start_s, stop_s):
    """Swing and frequency of the high-pass mode, frequency None where it does not run."""
    running = time_s >= start_s
    swing = float(np.max(np.abs(vdiff[running] - np.mean(vdiff[running]))))
    if swing < 0.1:
        return swing, None
    return swing, loopgain.oscillation_frequency(time_s, vdiff, start_s, stop_s)


def deck(vdd, text, codes, control, saved, seed=0.0):
    csel = " ".join(f"csel{j}" for j in range(63))
    fine = " ".join([f"full{k}" for k in range(31)] + [f"sub{k}" for k in range(160)])
    first = code.lines(*codes)
    pad = "sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3"
    return f"""Loop gain of the oscillator core
{chr(10).join(spice.header_lines())}
.param vdd={vdd}
.include {ROOT}/benches/crystal_26m.spice
{open_core(text)}

* Supplies and static controls
vdd vdd 0 {vdd}
vpd pd 0 0
vsq sq_pd 0 0
vh0 hp_sel0 0 0
vh1 hp_sel1 0 0
{chr(10).join(line_sources(first, vdd))}

* Blocks on the pins
xbias vdd 0 pd ibias gm_bias
xcore vdd 0 xp xn ibias vpeak_core pd hp_sel0 hp_sel1 ready csel7 csel15 csel23 csel31 csel39 csel47 csel55 gate_drive_p gate_sense_p gate_drive_n gate_sense_n
+ bias tail xtal_core_open
xcoarsep xp 0 {csel} coarse_array
xcoarsen xn 0 {csel} coarse_array
xfinep xp 0 {fine} fine_array
xfinen xn 0 {fine} fine_array
xsquarer vdd 0 xp xn sq_pd clk_out squarer
xdetector vdd 0 xp xn pd ready vpeak amp_detector
xloadclk clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
xloadready ready 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Pads, pin wiring and the crystal
xpadp xp 0 {pad}
xpadn xn 0 {pad}
xwirep xp 0 {arrays.WIRE_MIM}
xwiren xn 0 {arrays.WIRE_MIM}
xcrystal xp xn crystal_26m vseed={seed:.6g}

* Break the loop at both gates
* The cross-coupled pair's oscillations are differential. Breaking one gate alone
* mixes in the common mode and folds a loop gain above 2 through infinity to 180 degrees,
* so both gates are driven in antiphase. The resistors are bench switches, set by alter.
vtestp gate_test_p bias dc 0 ac 0.5
vtestn gate_test_n bias dc 0 ac 0.5 180
{chr(10).join(gate_fixture("p", "xp", text))}
{chr(10).join(gate_fixture("n", "xn", text))}

* Hold the regulator at its rail for the sweeps. READY is low at rest, so the tail is each code's start-up ceiling
rhold vpeak_core 0 {SHORT}
rsense vpeak vpeak_core {OPEN}

* Kick and test tone through 1 Mohm
vkick kick 0 pwl(0 0 1n 10 20n 10 21n 0)
rkick kick xp {OPEN}
vplusp tone_plus_p 0 sin(0 {TONE_VOLTS} {TONE_HZ} {TONE_START})
vplusn tone_plus_n 0 sin(0 {TONE_VOLTS} {TONE_HZ} {TONE_START} 0 180)
vminusp tone_minus_p 0 sin(0 {TONE_VOLTS} {TONE_HZ} {TONE_START} 0 180)
vminusn tone_minus_n 0 sin(0 {TONE_VOLTS} {TONE_HZ} {TONE_START})
rplusp tone_plus_p xp {OPEN}
rplusn tone_plus_n xn {OPEN}
rminusp tone_minus_p xp {OPEN}
rminusn tone_minus_n xn {OPEN}

.options method=trap
.control
set num_threads=1
save {saved}
{chr(10).join(control)}
.endc
.end
"""


def read_complex(path):
    frequency, (real, imag) = spice.read_wrdata(path, 2)
    return frequency, real + 1j * imag


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise spice.SimulationError("SIGNOFF_NETLIST must be set (run through signoff)")
    model = crystal.load_model()
    directory = Path(spice.work_dir())
    text = spice.netlist_text(netlist)

    # Build the sweep deck and one deck a tone code and sign
    sweep_saved = "gate_sense_p gate_sense_n gate_drive_p gate_drive_n"
    jobs = {}
    for label in TONE_CODES:
        for sign in SIGNS:
            saved = f"xp xn v{sign}p#branch v{sign}n#branch vpeak xcore.reg"
            jobs[f"loopgain_tone_{label}_{sign}"] = deck(vdd, text, CODES[label], tone_control(label, sign), saved)
    jobs["loopgain_sweep"] = deck(vdd, text, CODES["centre"], sweep_control(vdd), sweep_saved)
    for coarse in SCAN_CODES:
        jobs[f"loopgain_scan_{coarse}"] = deck(vdd, text, (coarse, START_FINE), mode_control(coarse), "xp xn")

    # Run the jobs in parallel, the long tone runs first
    began = time.time()

    def run(name):
        started = time.time()
        log = spice.run(jobs[name], name, directory=directory, timeout_s=JOB_TIMEOUT_S)
        print(f"loopgain: {name} took {(time.time() - started) / 60:.1f} min", flush=True)
        return log

    with ThreadPoolExecutor(WORKERS) as pool:
        logs = dict(zip(jobs, pool.map(run, jobs)))
    peak_mb = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    print(f"loopgain: {len(jobs)} ngspice jobs on {WORKERS} workers took {(time.time() - began) / 60:.1f} min, "
          f"largest peak {peak_mb:.0f} MB", flush=True)
    values = spice.figures(logs["loopgain_sweep"])

    # Take each mode's gain at its own 0-degree point
    ratios = {}
    for label in CODES:
        tail = values.get(f"tail_{label}_ua")
        if tail is None:
            raise spice.SimulationError(f"tail current at the {label} codes was not printed")
        frequency, gain = read_complex(directory / f"crystal_{label}.txt")
        crystal_hz, crystal_gain = loopgain.zero_degree_gain(frequency, gain)
        frequency, gain = read_complex(directory / f"high_pass_{label}.txt")
        high_pass_hz, high_pass_gain = loopgain.zero_degree_gain(frequency, gain)
        ratios[label] = loopgain.mode_ratio(crystal_gain, high_pass_gain)
        print(f"loopgain: {label} codes {CODES[label]}, tail {tail:.0f} uA, crystal mode {crystal_gain:.3f} "
              f"at {crystal_hz / 1e6:.6f} MHz, high-pass mode {high_pass_gain:.3f} at {high_pass_hz / 1e6:.3f} MHz",
              flush=True)
        print(f"crystal_gain_{label} = {crystal_gain:.4f}")
        print(f"hp_gain_{label} = {high_pass_gain:.4f}")
        print(f"hp_freq_{label}_mhz = {high_pass_hz / 1e6:.4f}")
        print(f"ratio_{label} = {ratios[label]:.4f}")

    _, ratio = loopgain.smallest(ratios)
    print(f"mode_ratio = {ratio:.4f}", flush=True)
    # The crystal caps the ratio below 4 at codes 63,1023, so the nominal codes have their own row
    _, nominal = loopgain.smallest({label: ratios[label] for label in NOMINAL_CODES})
    print(f"nominal_mode_ratio = {nominal:.4f}", flush=True)

    # Take the incremental resistance at the tone with the high-pass mode running, or at rest where it does not start
    resistances = {}
    mode_hz = {}
    omega = 2 * math.pi * TONE_HZ
    for label in TONE_CODES:
        time_plus, (voltage_plus, current_plus, _, _) = spice.read_wrdata(directory / f"tone_{label}_plus.txt", 4)
        time_minus, (voltage_minus, current_minus, vpeak, regulator) = spice.read_wrdata(
            directory / f"tone_{label}_minus.txt", 4)
        if time_plus.shape != time_minus.shape or not np.allclose(time_plus, time_minus):
            raise spice.SimulationError("the runs with the tone in each sign do not share a time grid")

        # Time the high-pass mode
        swing, high_pass_hz = running_mode(time_plus, (voltage_plus + voltage_minus) / 2, SETTLED, STOP)
        mode_hz[CODES[label][0]] = high_pass_hz
        if high_pass_hz is None:
            print(f"loopgain: {label} codes, no high-pass mode ({swing:.3f} V differential), "
                  "so the tone reads the core at rest", flush=True)
        else:
            pull = loopgain.mode_pull(time_plus, voltage_plus, voltage_minus, SETTLED, STOP)
            print(f"loopgain: {label} codes, the tone pulls the high-pass mode by {math.degrees(pull):.2f} degrees",
                  flush=True)

        # Read the tone over the settled span and over its first and last 80 %, and take the smallest
        readings = loopgain.window_resistances(time_plus, voltage_plus, current_plus, voltage_minus, current_minus,
                                               TONE_HZ, model.c0, SETTLED, STOP, high_pass_hz is not None)
        windows = loopgain.tone_windows(SETTLED, STOP)
        for name, (chip, reading) in readings.items():
            start, stop = windows[name]
            print(f"loopgain: {label} codes, {name} window {start * 1e6:.2f} to {stop * 1e6:.2f} us, "
                  f"R_neg {reading:.1f} ohm", flush=True)
            print(f"crystal_rneg_under_hp_{label}_{name}_ohm = {reading:.2f}")
        first, second = readings["first"][1], readings["last"][1]
        if abs(first - second) > max(AGREEMENT * max(abs(first), abs(second)), FLOOR * model.r1):
            raise spice.SimulationError(f"the tone reading at the {label} codes differs between the first "
                                        f"and last 80 % of the window ({first:.1f} and {second:.1f} ohm)")
        weakest, resistances[label] = loopgain.window_figure(readings)
        chip = readings["full"][0]
        mode_text = "no mode" if high_pass_hz is None else f"at {high_pass_hz / 1e6:.3f} MHz"
        print(f"loopgain: {label} codes, R_neg {resistances[label]:.1f} ohm from the {weakest} window", flush=True)
        print(f"loopgain: {label} codes, high-pass mode {swing:.3f} V differential {mode_text}, "
              f"vpeak {vpeak[-1]:.3f} V, reg {regulator[-1]:.3f} V, chip {chip.real * 1e3:.3f} mS, "
              f"{chip.imag / omega * 1e12:.3f} pF", flush=True)
        print(f"hp_swing_{label}_v = {swing:.4f}")
        print(f"crystal_rneg_under_hp_{label}_ohm = {resistances[label]:.2f}")

    _, resistance = loopgain.smallest(resistances)
    print(f"crystal_rneg_under_hp_ohm = {resistance:.2f}")

    # Place the code whose running mode lies nearest 26/3 MHz
    for coarse in SCAN_CODES:
        scan_time, (scan_vdiff,) = spice.read_wrdata(directory / f"scan_{coarse}.txt", 1)
        swing, mode_hz[coarse] = running_mode(scan_time, scan_vdiff, SCAN_FROM, SCAN_STOP)
        mode_text = "no mode" if mode_hz[coarse] is None else f"mode at {mode_hz[coarse] / 1e6:.3f} MHz"
        print(f"loopgain: coarse {coarse}, fine {START_FINE}: {mode_text}, {swing:.3f} V differential", flush=True)
    nearest = loopgain.nearest_third_code(mode_hz, TONE_HZ)
    if nearest is None:
        start_codes = START_FALLBACK
        print(f"loopgain: the high-pass mode runs at fewer than two codes read, so the crystal is read at "
              f"{start_codes}", flush=True)
    else:
        start_codes = ((nearest, START_FINE), (nearest - 1 if nearest > 0 else 1, START_FINE))
        print(f"loopgain: coarse {nearest} places the running mode nearest 26/3 MHz", flush=True)

    # Read the seeded crystal there with the mode running
    seed = START_SEED_A / (2 * math.pi * TONE_HZ * model.c1)
    starts = {}
    for codes in start_codes:
        saved = "xp xn v.xcrystal.vseed#branch vpeak xcore.reg"
        starts[f"loopgain_start_{codes[0]}"] = deck(vdd, text, codes, start_control(codes[0]), saved, seed)
    jobs = starts
    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(run, starts))
    arms = {}
    for codes in start_codes:
        coarse = codes[0]
        start_time, (vdiff, iarm, vpeak, regulator) = spice.read_wrdata(directory / f"start_{coarse}.txt", 4)
        swing, hz = running_mode(start_time, vdiff, START_FROM, START_STOP)
        begin, end, beats = START_FROM, START_STOP, 0
        if hz is not None:
            begin, end, beats = loopgain.arm_beat_window(start_time, vdiff, iarm, START_FROM, START_STOP)
        arms[coarse] = loopgain.arm_resistance(start_time, vdiff, iarm, begin, end)
        inside = start_time >= START_FROM
        level = float(np.sqrt(np.mean(iarm[inside] ** 2)))
        mode_text = "no mode" if hz is None else (f"pins at {hz / 1e6:.3f} MHz (x3 {3 * hz / 1e6:.2f} MHz), "
                                                  f"{beats} whole beats of the third harmonic with the arm")
        print(f"loopgain: codes {codes[0]},{codes[1]} with the seeded crystal, {mode_text}, {swing:.3f} V "
              f"differential, arm {level * 1e6:.1f} uA rms, reg {regulator[-1]:.3f} V; R_neg {arms[coarse]:.1f} ohm "
              f"from {begin * 1e6:.2f} to {end * 1e6:.2f} us", flush=True)
        print(f"crystal_start_rneg_{coarse}_ohm = {arms[coarse]:.2f}")
    _, weakest_arm = loopgain.smallest(arms)
    print(f"crystal_start_rneg_ohm = {weakest_arm:.2f}")
    return 0


if __name__ == "__main__":
    spice.exit_with("loopgain", main)
