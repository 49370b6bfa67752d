#!/usr/bin/env python3
"""Maupil duty cycle bench"""

import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from common import BAND, DIVIDE, EDGE, PUMP, TRIM, Corner, code_sources, pick_bands  # noqa: E402
from maupil import measure, spice  # noqa: E402

RATIOS = (6, 8, 10)
ERROR = 40e-12
MAX_STEP = 25e-12
REF_LOAD = 0.1e-9
SETTLED = 1.2e-9
AIM = 2.0e-9
PROBE_AFTER = 1.2e-9
EARLIEST_REF = 1.0e-9
PLACEMENT = 8e-12
MATCH = 1e-12
CYCLES_AFTER = 2.5

# The injector's delay line and the reference load the shared bias in the duty
# decks only, which slows the ring by some tenths of a percent against its tuning
# run, so the probe is timed for a ring at 0.95 of the tuned rate.
SLOW = 0.95


def say(text):
    print(f"[duty] {text}", flush=True)


def probe_time(frequency):
    """Time of the free run's reference edge, late enough for the ring's own edge
    after AIM and for two whole periods after SETTLED, for a ring at SLOW times
    its measured rate."""
    if not frequency > 0:
        raise measure.MeasureError(f"no probe time for a ring at {frequency} Hz")
    period = 1 / (SLOW * frequency)
    return max(AIM + period, SETTLED + 2 * period)


def cycle_duties(rises, falls):
    """High time of every whole cycle as a share of its own period, rise to rise."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < 2:
        raise measure.MeasureError("fewer than two rising edges, so no whole cycle")
    shares = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise measure.MeasureError(f"cycle at {start:.4e} s holds {inside.size} falling edges")
        shares.append((inside[0] - start) / (stop - start))
    return np.array(shares)


def first_after(edges, time):
    later = np.asarray(edges, dtype=float)
    later = later[later > time]
    if later.size == 0:
        raise measure.MeasureError(f"no edge after {time:.4e} s")
    return float(later[0])


def reference_start(own_edge, error, delay, lag):
    """PWL start of the reference ramp that puts the injected edge error ahead of
    the ring's own edge; positive error means the ring's edge comes late."""
    return own_edge - error - delay - lag


def run(corner, ratio, deck, params, waves):
    """Write the parameter file beside the circuit, run one deck and keep its waves
    under the ratio's name."""
    shutil.copyfile(ROOT / "benches/duty_circuit.cir", corner.folder / "duty_circuit.cir")
    (corner.folder / "duty_params.spice").write_text("\n".join(params) + "\n")
    corner.run(deck, f"n{ratio}_{deck}")
    for name in waves:
        (corner.folder / f"{name}.txt").replace(corner.folder / f"n{ratio}_{name}.txt")


def parameters(corner, band, ratio, ref_first, ref_period, stop, early_first=0.0):
    vdd = corner.vdd
    lines = [f".include {corner.header}", f".include {corner.netlist}", f".include {ROOT / 'spice/core.spice'}",
             f".param edge={EDGE:g} v_control={vdd / 2:g} ref_load={REF_LOAD:g}",
             f".param ref_first={ref_first:.6e} ref_period={ref_period:.6e}",
             f".csparam stop_time={stop:.6e} max_step={MAX_STEP:g} early_first={early_first:.6e}"]
    lines += code_sources(BAND, band, vdd) + code_sources(DIVIDE, ratio, vdd)
    lines += code_sources(TRIM, 0, vdd) + code_sources(PUMP, 8, vdd)
    lines += code_sources(["inj_en"], 1, vdd)
    return lines


def read(path, half):
    wave = spice.read_table(path, ["time", "v(ref)", "v(pulse)", "v(x0)", "v(clk_out)"])
    time = wave["time"]
    return {"ref": measure.crossings(time, wave["v(ref)"], half, "rise"),
            "pulse": measure.crossings(time, wave["v(pulse)"], half, "rise"),
            "x0": measure.crossings(time, wave["v(x0)"], half, "fall"),
            "rise": measure.crossings(time, wave["v(clk_out)"], half, "rise"),
            "fall": measure.crossings(time, wave["v(clk_out)"], half, "fall"),
            "stop": time[-1]}


def one_ratio(corner, ratio, band, rate):
    label = f"n{ratio}"
    half = corner.vdd / 2

    # Run the ring free, with one late reference edge for the injector delay
    probe_at = probe_time(rate)
    run(corner, ratio, "duty_free", parameters(corner, band, ratio, probe_at, 10e-9, probe_at + PROBE_AFTER), ["free"])
    free = read(corner.folder / f"{label}_free.txt", half)
    ring = free["x0"][(free["x0"] > SETTLED) & (free["x0"] < probe_at)]
    if ring.size < 2:
        raise measure.MeasureError("fewer than two ring edges in the free run")
    period = float(np.mean(np.diff(ring)))
    probe = free["ref"][free["ref"] > probe_at]
    if probe.size == 0:
        raise measure.MeasureError("no reference edge in the free run")
    lag = probe[0] - probe_at
    delay = first_after(free["pulse"], probe[0]) - probe[0]
    own = first_after(ring, AIM)
    say(f"{label}: band {band}, ring {1e-6 / period:.1f} MHz, injector delay {1e12 * delay:.1f} ps, "
        f"own x0 edge at {1e9 * own:.4f} ns")
    late_first = reference_start(own, ERROR, delay, lag)
    early_first = reference_start(own, -ERROR, delay, lag)
    if late_first < EARLIEST_REF or own > probe_at:
        raise measure.MeasureError(f"own edge at {own:.4e} s leaves no room for the reference edge")

    # Inject once before and once after that edge, the reference at the ring's rate over N
    stop = own + CYCLES_AFTER * period
    run(corner, ratio, "duty", parameters(corner, band, ratio, late_first, ratio * period, stop, early_first),
        ["late", "early"])
    shares = []
    results = {}
    for name, error in (("late", ERROR), ("early", -ERROR)):
        injected = read(corner.folder / f"{label}_{name}.txt", half)
        pulse = first_after(injected["pulse"], SETTLED)
        placed = own - pulse
        if abs(placed - error) > PLACEMENT:
            raise measure.MeasureError(f"N = {ratio} {name}: injected edge {1e12 * placed:.1f} ps from the ring's own")

        # The run must repeat the free ring up to the reference edge
        before = injected["x0"][injected["x0"] < pulse]
        reference = free["x0"][:before.size]
        if before.size == 0 or np.max(np.abs(before - reference)) > MATCH:
            raise measure.MeasureError(f"N = {ratio} {name}: ring edges differ from the free run before injection")
        rises = injected["rise"][injected["rise"] > SETTLED]
        duties = 100 * cycle_duties(rises, injected["fall"])
        shares.extend(duties)
        results[name] = (placed, duties)
        say(f"{label}: {name}, injected edge {1e12 * placed:+.1f} ps from the ring's own, duty "
            + " ".join(f"{value:.2f}" for value in duties) + " %")
    return period, results, shares


def main():
    corner = Corner("duty")
    every = []
    try:
        # Pick each ratio's band from the ring's own tuning at v_mid
        bands, rates = pick_bands(corner, "duty_tuning", RATIOS)
        for ratio in RATIOS:
            band = bands[ratio]
            say(f"n{ratio}: band {band} runs at {rates[band] / 1e6:.1f} MHz at v_mid in the tuning run")
            print(f"band_n{ratio} = {band}")
            period, results, shares = one_ratio(corner, ratio, band, rates[band])
            every.extend(shares)
            print(f"ring_n{ratio}_mhz = {1e-6 / period:.2f}")
            for name, (placed, duties) in results.items():
                print(f"error_n{ratio}_{name}_ps = {1e12 * placed:.1f}")
                print(f"min_n{ratio}_{name}_pct = {duties.min():.3f}")
                print(f"max_n{ratio}_{name}_pct = {duties.max():.3f}")
        print(f"min_pct = {measure.worst(every, 'min'):.3f}")
        print(f"max_pct = {measure.worst(every, 'max'):.3f}")
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"duty bench failed: {error}")
    print(f"cpu_s = {sum(corner.cpu.values()):.1f}")


if __name__ == "__main__":
    main()
