#!/usr/bin/env python3
"""Maupil static phase error bench"""

import json
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from maupil import measure, model, spice  # noqa: E402
from common import CODE_OHMS, DIVIDE, EDGE, PUMP, REF_HZ, Corner, bits, code_sources, pick_bands  # noqa: E402
from pump import cycle_charges  # noqa: E402

RATIO = 8
ICP = 8
MAX_STEP = 25e-12
REF_LOAD = 0.1e-9

# Detector sweep, fb minus ref. Mismatch puts the balance point as far as
# 70 ps either side, and the charge is close to linear in the offset, so the
# sweep reads -120 to +120 ps in 40 ps steps. Interpolating three tt runs' 30 ps
# sweeps over 60 ps spans instead moved the balance by 1.6 ps at most.
OFFSET_FIRST = -160e-12
OFFSET_STEP = 40e-12
DETECTOR_CYCLES = 8
DETECTOR_SKIP = 1
DETECTOR_STEP = 20e-12

# Free ring and injector table
SETTLED = 1.2e-9
TABLE_FIRST = 1e-9
TABLE_STEP = 50e-12
COARSE = [coarse << 5 for coarse in range(8)]
FINE = [1 << bit for bit in range(5)] + [31]

# Each code is held for two cycles and read in the second, because the first cycle
# of the run and the first after a code change ran up to 16 ps off the delay of
# later cycles at tt. The table closes on the walk code, so code 0 read early and
# last shows the delay's drift over the run.
TABLE_CODES = [0] + FINE + COARSE[1:]
HOLD = 2
SCHEDULE = [code for code in TABLE_CODES for _ in range(HOLD)] + [0]

# The table's reference is high long enough for the latest pulse at ss (code 224,
# about 3 ns). It stays low for 3.6 ns, because at ss the coarse ramp takes some
# 2 ns to reset with five or more coarse units switched in, and a 1.6 ns low time
# cut the delays of codes 160 to 224 by up to 550 ps. A table cycle then takes
# 7 ns instead of the 10 ns of the running reference.
TABLE_PERIOD = 7e-9
TABLE_HIGH = 3.4e-9

# Sampler walk: the reference runs at a third of the ring's rate and slow by
# WALK_OFFSET, so the injected edge moves later against the ring by about 10 ps
# a cycle. The reference and the injector's delay line load the shared bias and
# slow the ring by up to 0.2%, so the free run measures the ring's period over one
# whole reference cycle with the reference already running at the walk's rate.
# The walk is aimed at the first ring edge after the aim point, which the free
# run makes before its reference starts at the probe point; both are set from
# the ring's tuned period after SETTLED. It starts WALK_START above the injected
# edge and walks down past it to about 55 ps below, since the samplers decide
# about 10 ps before the injected edge at tt, ss and ff and mismatch moves that
# by up to 20 ps.
WALK_RATIO = 3
WALK_OFFSET = 2.7e-3
WALK_START = 30e-12
WALK_CYCLES = 10
AIM_PERIODS = 0.8
PROBE_PERIODS = 1.1
LOADED_CYCLES = 1

# The model bench takes the decision point alone, so its table run holds the
# walk code twice, for the delay line to pulse delay
SAMPLER_SCHEDULE = (0, 0)
WALK_SCHEDULE = (0,)

def say(text):
    print(f"[spe] {text}", flush=True)


def trim_sources(schedule, first, period, vdd):
    """Trim inputs stepped a quarter period after each reference rising edge, so the
    flops take the next code on the falling edge. Every level is scaled by the
    table parameter, so the other runs keep code 0."""
    lines = []
    for position in range(7, -1, -1):
        level = [(code >> position) & 1 for code in schedule]
        points = [f"0 {{table * {vdd * level[0]:g}}}"]
        for cycle in range(1, len(schedule)):
            at = first + (cycle - 1) * period + period / 4
            points.append(f"{at:.6e} {{table * {vdd * level[cycle - 1]:g}}}")
            points.append(f"{at + EDGE:.6e} {{table * {vdd * level[cycle]:g}}}")
        lines.append(f"vcode_trim{position} trim{position}_s 0 pwl({' '.join(points)})")
        lines.append(f"rcode_trim{position} trim{position}_s trim{position} {CODE_OHMS}")
    return lines


# Measurements

def held_charges(time, current, ref, period):
    """Charge into v_int in each cycle, from the current of the source that holds it.
    That source takes the pump's charge in at its plus node, where the pump bench's
    sensing source gives it out, so the pump bench's sign turns."""
    return -cycle_charges(time, current, ref, period)


def balance_offset(offsets, charges):
    """Offset at which the net charge changes sign, linear between the two
    neighbouring points; the charge must rise with the offset."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 2 or offsets.shape != charges.shape:
        raise measure.MeasureError("need two or more offsets with a charge each")
    if np.any(np.diff(offsets) <= 0):
        raise measure.MeasureError("offsets must ascend")
    crossings = np.nonzero((charges[:-1] < 0) & (charges[1:] >= 0))[0]
    if crossings.size != 1:
        raise measure.MeasureError(f"net charge changes sign {crossings.size} times from below; no single balance point")
    k = crossings[0]
    return float(offsets[k] - charges[k] * (offsets[k + 1] - offsets[k]) / (charges[k + 1] - charges[k]))


def trim_table(measured):
    """Delay of every trim code from the coarse codes and the fine codes measured at
    coarse code 0. The fine units are equal and hang on the coarse ramp, so a fine
    code's delay follows the count of units switched in, which is the code itself.
    It is interpolated between the counts measured, and the ramp's curvature makes
    that nearer the truth than adding up the lone bits."""
    missing = [code for code in TABLE_CODES if code not in measured]
    if missing:
        raise measure.MeasureError(f"no delay for trim codes {missing}")
    counts = [0] + FINE
    fine = [measured[count] - measured[0] for count in counts]
    if np.any(np.diff(fine) <= 0):
        raise measure.MeasureError("the fine delay does not rise with the code")
    return [measured[code & 0xE0] + float(np.interp(code & 31, counts, fine)) for code in range(256)]


def fine_coarse_ratio(delays):
    """Fine range at coarse code 0 over the largest coarse step, from the trim table."""
    from maupil.model import fine_coarse_ratio as least_ratio
    try:
        return least_ratio({code: delays[code] for code in COARSE + [31]})[0]
    except ValueError as error:
        raise measure.MeasureError(str(error)) from None


def pulse_delays(ref, pulse, codes, window):
    """Delay from each reference rising edge to the one pulse that follows it
    within the window."""
    ref = np.asarray(ref, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if ref.size < len(codes):
        raise measure.MeasureError(f"{ref.size} reference edges for {len(codes)} codes")
    delays = {}
    for edge, code in zip(ref, codes):
        found = pulse[(pulse > edge) & (pulse < edge + window)]
        if found.size != 1:
            raise measure.MeasureError(f"trim code {code}: {found.size} pulses in its reference cycle")
        delays[code] = float(found[0] - edge)
    return delays


def decision_point(errors, late):
    """Ring edge position (own x0 falling edge minus injected edge) that parts the
    samples reading late0 = 1 (later ring edges) from those reading 0, midway in
    the gap between them. Both readings must occur, and no 0 may lie above a 1."""
    errors = np.asarray(errors, dtype=float)
    late = np.asarray(late, dtype=int)
    if errors.size < 2 or errors.shape != late.shape:
        raise measure.MeasureError("need two or more cycles with a sample each")
    if not np.all((late == 0) | (late == 1)):
        raise measure.MeasureError("late0 must read 0 or 1")
    ones, zeros = errors[late == 1], errors[late == 0]
    if ones.size == 0 or zeros.size == 0:
        raise measure.MeasureError(f"late0 reads {''.join(map(str, late))}; the walk missed the decision point")
    if zeros.max() >= ones.min():
        raise measure.MeasureError("late0 reads 0 for a ring edge later than one that reads 1")
    return float((zeros.max() + ones.min()) / 2)


def edge_to_edge(starts, ends):
    """For each end edge, the time since the latest start edge before it."""
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    before = np.searchsorted(starts, ends) - 1
    keep = before >= 0
    if not np.any(keep):
        raise measure.MeasureError("no start edge before any end edge")
    return ends[keep] - starts[before[keep]]


def mean_period(edges, start, stop):
    """Mean spacing of the edges between start and stop; two or more are needed."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size < 2:
        raise measure.MeasureError(f"{inside.size} edges between {start:.4e} and {stop:.4e} s")
    steps = np.diff(inside)
    if np.any(steps <= 0):
        raise measure.MeasureError("edges must ascend")
    return float(np.mean(steps))


# Runs

@dataclass
class FreeRing:
    """The free run's ring and the table run's injector, as the walk takes them."""
    x0: np.ndarray
    period: float
    lag: float
    walk_delay: float
    cutter: float
    lines: list
    aim: float
    probe: float


def probe_points(rate):
    """Aim and probe times of the free run for a ring at the tuned rate."""
    if not rate > 0:
        raise measure.MeasureError(f"no probe point for a ring at {rate} Hz")
    aim = SETTLED + AIM_PERIODS / rate
    return aim, aim + PROBE_PERIODS / rate


def copy_circuit(corner):
    shutil.copyfile(ROOT / "benches/spe_circuit.cir", corner.folder / "spe_circuit.cir")


def detector(corner):
    vdd = corner.vdd
    period = 1 / REF_HZ
    stop = 2e-9 + (DETECTOR_CYCLES + 0.6) * period
    params = corner.includes()
    params += [f".param edge={EDGE:g} ref_first=2e-9 ref_period={period:g} v_hold={vdd / 2:g}",
               f".param offset_first={OFFSET_FIRST:g} offset_step={OFFSET_STEP:g}",
               f".csparam detector_stop={stop:.6e} detector_step={DETECTOR_STEP:g}"]
    params += code_sources(PUMP, ICP, vdd) + code_sources(["loop_en"], 1, vdd)
    corner.run("spe_detector", "spe_detector", params)
    wave = spice.read_table(corner.folder / "detector.txt", ["time", "v(ref)", "v(fb)", "i(vhold)"])
    half = corner.vdd / 2
    ref = measure.crossings(wave["time"], wave["v(ref)"], half, "rise")
    fb = measure.crossings(wave["time"], wave["v(fb)"], half, "rise")
    if ref.size < DETECTOR_CYCLES or fb.size < DETECTOR_CYCLES:
        raise measure.MeasureError("too few detector cycles")
    ref, fb = ref[DETECTOR_SKIP:DETECTOR_CYCLES], fb[DETECTOR_SKIP:DETECTOR_CYCLES]
    offsets = fb - ref

    charges = held_charges(wave["time"], wave["i(vhold)"], ref, period)
    say(f"{corner.name}: detector charge (fC) by offset (ps): "
        + " ".join(f"{1e12 * o:.0f}:{1e15 * q:.2f}" for o, q in zip(offsets, charges)))
    return balance_offset(offsets, charges)


def ring_params(corner, band, ref_first, ref_period, schedule, extra):
    """Parameters of the ring deck. The switch is on (inj_en) only in the table run."""
    vdd = corner.vdd
    params = corner.includes()
    params += [f".param edge={EDGE:g} v_control={vdd / 2:g} ref_load={REF_LOAD:g} table=0",
               f".param ref_first={ref_first:.6e} ref_period={ref_period:.6e} ref_high={ref_period / 2 - EDGE:.6e}",
               *extra]
    for position, bit in zip(range(3, -1, -1), bits(band, 4)):
        params.append(f"vcode_band{position} band{position}_s 0 dc {{table > 0.5 ? {vdd:g} : {vdd * bit:g}}}")
        params.append(f"rcode_band{position} band{position}_s band{position} {CODE_OHMS}")
    params += code_sources(DIVIDE, RATIO, vdd) + code_sources(PUMP, ICP, vdd)
    params.append(f"vcode_inj_en inj_en_s 0 dc {{table * {vdd:g}}}")
    params.append(f"rcode_inj_en inj_en_s inj_en {CODE_OHMS}")
    params += trim_sources(schedule, TABLE_FIRST, TABLE_PERIOD, vdd)
    return params


def free_and_table(corner, band, rate, schedule=SCHEDULE):
    """The free ring with the reference at the walk's rate from the probe point on,
    then one trim code of the schedule a reference cycle with the ring starved."""
    aim, probe_at = probe_points(rate)
    walk_period = WALK_RATIO / rate * (1 + WALK_OFFSET)
    free_stop = probe_at + (LOADED_CYCLES + 1.2) * walk_period
    table_stop = TABLE_FIRST + (len(schedule) - 0.2) * TABLE_PERIOD
    extra = [f".csparam free_stop={free_stop:.6e} max_step={MAX_STEP:g} table_first={TABLE_FIRST:.6e}",
             f".csparam table_stop={table_stop:.6e} table_step={TABLE_STEP:g}",
             f".csparam table_period={TABLE_PERIOD:.6e} table_high={TABLE_HIGH - EDGE:.6e}"]
    copy_circuit(corner)
    corner.run("spe_free", "spe_free", ring_params(corner, band, probe_at, walk_period, schedule, extra))
    half = corner.vdd / 2

    # One code a reference cycle
    wave = spice.read_table(corner.folder / "table.txt", ["time", "v(ref)", "v(pulse)", "v(xinjector.edge)"])
    ref = measure.crossings(wave["time"], wave["v(ref)"], half, "rise")
    pulse = measure.crossings(wave["time"], wave["v(pulse)"], half, "rise")
    edge = measure.crossings(wave["time"], wave["v(xinjector.edge)"], half, "rise")
    ref = ref[ref > TABLE_FIRST - 0.2e-9]
    if ref.size < len(schedule):
        raise measure.MeasureError(f"{ref.size} reference edges in the table run for {len(schedule)} codes")
    # Take each code's delay at the delay line's edge, and add the cutter's mean
    # delay to the pulse: the pulse edge alone moves by a few ps with the level
    # of x0 under the switch, which the starved ring leaves to chance. The walk
    # needs the cutter's delay too, because its switch is off and no pulse is cut.
    cycles = range(len(schedule))
    pulses = pulse_delays(ref, pulse, cycles, TABLE_HIGH)
    lines = pulse_delays(ref, edge, cycles, TABLE_HIGH)
    cutter = float(np.mean([pulses[cycle] - lines[cycle] for cycle in cycles]))

    # Free ring, then the reference at the walk's rate from the probe point on
    wave = spice.read_table(corner.folder / "free.txt", ["time", "v(ref)", "v(x0)", "v(xinjector.edge)"])
    ref = measure.crossings(wave["time"], wave["v(ref)"], half, "rise")
    line = measure.crossings(wave["time"], wave["v(xinjector.edge)"], half, "rise")
    x0 = measure.crossings(wave["time"], wave["v(x0)"], half, "fall")
    probe = ref[ref > probe_at - EDGE]
    if probe.size == 0:
        raise measure.MeasureError("the free run lacks its probe edge")
    lag = probe[0] - probe_at
    after = line[line > probe[0]]
    if after.size == 0:
        raise measure.MeasureError("no delay line edge after the probe edge")
    walk_delay = after[0] - probe[0] + cutter
    loaded = mean_period(x0, probe_at + 0.9 * walk_period, probe_at + (LOADED_CYCLES + 1.1) * walk_period)
    return FreeRing(x0=x0, period=loaded, lag=lag, walk_delay=walk_delay, cutter=cutter,
                    lines=[lines[cycle] for cycle in cycles], aim=aim, probe=probe_at)


def injector_table(corner, free):
    """Delay of every trim code from the table run of SCHEDULE, and the delay line's
    drift from the first cycle to the last, which repeats the walk code."""
    measured = {code: free.lines[HOLD * index + HOLD - 1] + free.cutter for index, code in enumerate(TABLE_CODES)}
    drift = free.lines[-1] - free.lines[HOLD - 1]
    say(f"{corner.name}: injector delay (ps) by code: "
        + " ".join(f"{code}:{1e12 * delay:.1f}" for code, delay in measured.items())
        + f"; walk code at the line {1e12 * free.lines[-1]:.1f} last;"
        + f" line to pulse {1e12 * free.cutter:.1f} mean")
    return trim_table(measured), drift


def walk(corner, band, free):
    """The ring runs free with the switch off while the reference, slow by
    WALK_OFFSET, moves the injected edge later each cycle. Returns the samplers'
    decision point, the walk's mean step and the divider delay from x2 and x0."""
    x0, ring_period = free.x0, free.period
    own = x0[(x0 > free.aim) & (x0 < free.probe)]
    if own.size == 0:
        raise measure.MeasureError("no free ring edge to aim the walk at")
    ref_period = WALK_RATIO * ring_period * (1 + WALK_OFFSET)
    first = own[0] - WALK_START - free.walk_delay - free.lag
    stop = first + (WALK_CYCLES - 0.4) * ref_period
    extra = [f".csparam walk_stop={stop:.6e} max_step={MAX_STEP:g}"]
    copy_circuit(corner)
    corner.run("spe_walk", "spe_walk", ring_params(corner, band, first, ref_period, WALK_SCHEDULE, extra))
    names = ["time", "v(ref)", "v(x0)", "v(xosc.x2)", "v(fb)", "v(late0)", "v(xinjector.edge)"]
    wave = spice.read_table(corner.folder / "walk.txt", names)
    half = corner.vdd / 2
    time = wave["time"]
    ref = measure.crossings(time, wave["v(ref)"], half, "rise")
    ref = ref[ref > first - EDGE]
    x0 = measure.crossings(time, wave["v(x0)"], half, "fall")
    lines = measure.crossings(time, wave["v(xinjector.edge)"], half, "rise")
    errors, late = [], []
    for edge in ref:
        read_at = edge + ref_period / 2
        if read_at > time[-1]:
            break
        found = lines[(lines > edge) & (lines < read_at)]
        if found.size != 1:
            raise measure.MeasureError(f"{found.size} delay line edges in the walk cycle at {edge:.4e} s")
        injected = found[0] + free.cutter
        nearest = x0[np.argmin(np.abs(x0 - injected))]
        errors.append(nearest - injected)
        late.append(int(np.interp(read_at, time, wave["v(late0)"]) > half))
    say(f"{corner.name}: walk, own edge minus injected edge (ps) and late0: "
        + " ".join(f"{1e12 * e:.1f}:{bit}" for e, bit in zip(errors, late)))
    if len(errors) < 2:
        raise measure.MeasureError(f"{len(errors)} walk cycles read")
    step = float(np.mean(np.diff(errors)))
    sampler = decision_point(errors, late)

    # Divider delay from the ring's own edges
    fb = measure.crossings(time, wave["v(fb)"], half, "rise")
    x2 = measure.crossings(time, wave["v(xosc.x2)"], half, "rise")
    fb = fb[fb > SETTLED + ring_period]
    from_x2 = float(np.mean(edge_to_edge(x2, fb)))
    from_x0 = float(np.mean(edge_to_edge(x0, fb)))
    return sampler, step, from_x2, from_x0


def plant_divider_delay(period, from_x0):
    """The divider delay that puts the plant's x0 edge where the walk found it. The
    plant places x0's falling edge a sixth of a ring period after x2 rises, while
    the extracted ring's x0 falls some 25 ps later than that."""
    if not period > 0:
        raise measure.MeasureError(f"no divider delay for a ring period of {period}")
    return period * model.X0_FALL + from_x0


@dataclass
class NominalRuns:
    """The bench's band pick, its free run with the whole table, and its walk, at
    N = RATIO. The model and loop benches take the same runs, which the run store
    keeps once for all three."""
    band: int
    rate: float
    free: FreeRing
    sampler: float
    step: float
    from_x2: float
    from_x0: float

    @property
    def divider_delay(self):
        return plant_divider_delay(self.free.period, self.from_x0)


def nominal_runs(corner):
    """Pick the band from the ring's own tuning at v_mid, then run the free ring with
    the whole table and the walk in it."""
    bands, rates = pick_bands(corner, "spe_tuning", [RATIO])
    band = bands[RATIO]
    say(f"{corner.name}: band {band} runs at {rates[band] / 1e6:.1f} MHz at v_mid in the tuning run")
    free = free_and_table(corner, band, rates[band])
    sampler, step, from_x2, from_x0 = walk(corner, band, free)
    return NominalRuns(band, rates[band], free, sampler, step, from_x2, from_x0)


def sampler_offset(corner, band, rate):
    """The samplers' decision point alone, for the model bench: a free run with a
    short table for the cutter's delay, then the walk."""
    free = free_and_table(corner, band, rate, SAMPLER_SCHEDULE)
    sampler, step, _, _ = walk(corner, band, free)
    say(f"{corner.name}: sampler decision point {1e12 * sampler:.2f} ps, walk step {1e12 * step:.2f} ps, "
        f"line to pulse {1e12 * free.cutter:.1f} ps")
    return sampler


def search(corner, params):
    """The logic's own search against the measured tables, through its bench."""
    script = ROOT / "benches/logic.py"
    if not script.is_file():
        raise SystemExit("spe bench: benches/logic.py is missing, so there is no after-trim figure")
    done = subprocess.run([sys.executable, str(script), "search", str(params)], capture_output=True, text=True)
    (corner.folder / "search.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"spe bench: the logic's search failed; see {corner.folder / 'search.log'}")
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in ("after_trim_ps", "before_trim_ps", "cpu_s"):
            figures[name] = float(value)
    if "after_trim_ps" not in figures or "before_trim_ps" not in figures:
        raise SystemExit("spe bench: the logic's search printed no after_trim_ps or before_trim_ps")
    return figures


def after_trim(corner, offset, divider_delay, delays, sampler):
    """Keep the measured tables, then hand them to the logic's search through the
    model's parameter file."""
    measured = {"corner": corner.name, "detector_offset": offset, "divider_delay": divider_delay,
                "injector_delay": delays, "sampler_offset": sampler}
    (corner.folder / "measured.json").write_text(json.dumps(measured, indent=1) + "\n")
    try:
        from maupil.model import Params
    except ImportError:
        raise SystemExit("spe bench: maupil.model is missing, so the logic's search can't run")
    params = Params.typical()
    for name, value in measured.items():
        setattr(params, name, value)
    try:
        params.check()
    except ValueError as error:
        raise SystemExit(f"spe bench: the measured tables make no parameter set: {error}")
    path = corner.folder / "params.json"
    params.save(path)
    return search(corner, path)


def main():
    corner = Corner("spe")
    try:
        runs = nominal_runs(corner)
        print(f"band = {runs.band}")
        offset = detector(corner)
        print(f"detector_offset_ps = {1e12 * offset:.2f}")
        free = runs.free
        delays, drift = injector_table(corner, free)
        print(f"ring_mhz = {1e-6 / free.period:.2f}")
        print(f"injector_code0_ps = {1e12 * delays[0]:.1f}")
        print(f"injector_fine_step_ps = {1e12 * (delays[31] - delays[0]) / 31:.2f}")
        print(f"injector_coarse_step_ps = {1e12 * (delays[224] - delays[0]) / 7:.1f}")
        print(f"injector_fine_coarse_ratio = {fine_coarse_ratio(delays):.3f}")
        print(f"injector_drift_ps = {1e12 * drift:.1f}")
        print(f"walk_step_ps = {1e12 * runs.step:.2f}")
        print(f"sampler_offset_ps = {1e12 * runs.sampler:.2f}")
        print(f"divider_delay_ps = {1e12 * runs.from_x2:.1f}")
        print(f"x0_to_fb_ps = {1e12 * runs.from_x0:.1f}")
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"spe bench failed: {error}")
    print(f"cpu_s = {sum(corner.cpu.values()):.1f}")

    divider_delay = runs.divider_delay
    print(f"plant_divider_delay_ps = {1e12 * divider_delay:.1f}")
    figures = after_trim(corner, offset, divider_delay, delays, runs.sampler)
    print(f"after_trim_ps = {figures['after_trim_ps']:.2f}")
    print(f"before_trim_ps = {figures['before_trim_ps']:.2f}")
    if "cpu_s" in figures:
        print(f"logic_cpu_s = {figures['cpu_s']:.1f}")


if __name__ == "__main__":
    main()
