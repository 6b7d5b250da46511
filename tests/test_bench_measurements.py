"""Measurements of the macro benches, run on a stub macro with known answers."""
import importlib.util
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("generate", ROOT / "benches" / "generate.py")
generate = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(generate)

VDD = 1.8
BITS = generate.BITS
edge_ns = generate.edge_ns

# dout ramps are timed at their 90 % point of swing, so a falling bit timed
# at 90 % of the supply instead of 10 % reads 0.8 * RAMP_NS early
RAMP_NS = 0.5
CLOCK_50_NS = 0.05
SAE_NS = 0.6


# stub macro

def source(points, scale=1.0):
    if len(points) == 1:
        return f"dc {points[0][1] * scale:.12g}"
    return "pwl(" + " ".join(f"{t:.12g}n {value * scale:.12g}" for t, value in points) + ")"


def swing(points, cross_ns, level):
    """Ramps to a new logic level, passing 90 % of the swing at cross_ns."""
    if points[-1][1] == level:
        return
    start = cross_ns - 0.9 * RAMP_NS
    points += [(start, points[-1][1]), (start + RAMP_NS, level)]


def clock(stop_ns):
    points = [(0.0, 0.0)]
    edge = 0
    while edge_ns(edge) < stop_ns:
        t = edge_ns(edge)
        points += [(t, 0.0), (t + 0.1, VDD), (t + 10.0, VDD), (t + 10.1, 0.0)]
        edge += 1
    return points


def measurement_lines(bench):
    lines = generate.BENCHES[bench]()
    start = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    return lines[start + 1:lines.index(".endc")]


def stub_deck(bench, stop_ns, step_ns, dout=None, sleep=None, sae=None, columns=None,
              vddp=None, supply_ua=None, load_ua=None, inner=None):
    """inner: more waveforms of nets inside the macro, by name."""
    dout = dout or [[(0.0, 0.0)]] * BITS
    columns = columns or [([(0.0, VDD)], [(0.0, VDD)])] * BITS
    lines = [f"* stub macro for the {bench} measurements",
             f"vsup vdd 0 {VDD}",
             f"isup vdd 0 {source(supply_ua or [(0.0, 0.0)], 1e-6)}",
             f"vclk clk 0 {source(clock(stop_ns))}",
             f"vsleep sleep 0 {source(sleep or [(0.0, 0.0)])}"]
    for bit in range(BITS):
        lines += [f"vdout{bit} dout{bit} 0 {source(dout[bit])}",
                  f"vm_dout{bit} dout{bit} load{bit} 0",
                  f"iload{bit} load{bit} 0 {source(load_ua[bit] if load_ua else [(0.0, 0.0)], 1e-6)}"]
    lines += ["xdut vdd dut", "", ".subckt dut vdd",
              f"vsae sae 0 {source(sae or [(0.0, 0.0)])}",
              f"vvddp vddp 0 {source(vddp or [(0.0, VDD)])}"]
    lines += [f"v{name} {name} 0 {source(points)}" for name, points in (inner or {}).items()]
    lines += [f"xcol{bit} vdd column{bit}" for bit in range(BITS)]
    lines.append(".ends dut")
    for bit, (bl, blb) in enumerate(columns):
        lines += [f".subckt column{bit} vdd", f"vbl bl 0 {source(bl)}",
                  f"vblb blb 0 {source(blb)}", f".ends column{bit}"]
    lines += ["", ".control", "set num_threads=1", f"tran {step_ns:g}n {stop_ns:g}n"]
    lines += measurement_lines(bench)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def simulate(folder, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (folder / "stub.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "stub.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=60)
    output = run.stdout + run.stderr
    figures = {match.group(1): float(match.group(2)) for match in
               re.finditer(r"^(\w+)\s+=\s+(\S+)\s*$", output, re.MULTILINE)}
    return output, figures


def assert_no_figure(output, figures, name):
    assert "Error" in output
    assert name not in figures, output


def bit(value, index):
    return (value >> index) & 1


# read check (macro)

MACRO_READS = generate.macro_schedule().reads
MACRO_STOP_NS = edge_ns(MACRO_READS[-1][0] + 1) + 1


def read_waveforms(reads, settle_ns, overrides=None):
    """Every dout passes its read's level settle_ns after the edge."""
    overrides = overrides or {}
    waveforms = []
    for index in range(BITS):
        points = [(0.0, 0.0)]
        for edge, _addr, expected in reads:
            level = overrides.get((edge, index), bit(expected, index) * VDD)
            swing(points, edge_ns(edge) + settle_ns, level)
        waveforms.append(points)
    return waveforms


def test_read_check_counts_no_error_on_late_but_settled_data(tmp_path):
    # data settles 0.7 ns before the sample and changes 19.2 ns after the
    # next edge, so only a sample near the end of the cycle matches
    dout = read_waveforms(MACRO_READS, 19.2)
    output, figures = simulate(tmp_path, stub_deck("macro", MACRO_STOP_NS, 0.5, dout=dout))
    assert figures["bit_errors"] == 0, output


def test_read_check_counts_one_wrong_bit(tmp_path):
    edge, _addr, expected = MACRO_READS[20]
    wrong = {(edge, 9): (1 - bit(expected, 9)) * VDD}
    dout = read_waveforms(MACRO_READS, 5.0, wrong)
    output, figures = simulate(tmp_path, stub_deck("macro", MACRO_STOP_NS, 0.5, dout=dout))
    assert figures["bit_errors"] == 1, output


def test_read_check_counts_every_bit_when_nothing_is_read(tmp_path):
    dout = [[(0.0, VDD / 2)]] * BITS
    output, figures = simulate(tmp_path, stub_deck("macro", MACRO_STOP_NS, 0.5, dout=dout))
    assert figures["bit_errors"] == len(MACRO_READS) * BITS, output


def test_read_check_counts_every_bit_when_the_run_stops_early(tmp_path):
    stop = edge_ns(MACRO_READS[0][0])
    dout = read_waveforms(MACRO_READS, 5.0)
    output, figures = simulate(tmp_path, stub_deck("macro", stop, 0.5, dout=dout))
    assert "Error" in output
    assert figures["bit_errors"] == len(MACRO_READS) * BITS, output


# access time and bitline split

ACCESS_READS = generate.access_schedule().reads
MEASURED = ACCESS_READS[1:]
ACCESS_STOP_NS = edge_ns(generate.FIRST_ACCESS_EDGE + 5) + 1


def access_waveforms(delays_ns, missing=()):
    """delays_ns maps (edge, bit) to clk at 50 % to the bit at its 10 % / 90 % point."""
    waveforms = []
    for index in range(BITS):
        points = [(0.0, (1 - bit(ACCESS_READS[0][2], index)) * VDD)]
        for edge, _addr, expected in ACCESS_READS:
            if (edge, index) in missing:
                continue
            delay = delays_ns.get((edge, index), 1.0)
            swing(points, edge_ns(edge) + CLOCK_50_NS + delay, bit(expected, index) * VDD)
        waveforms.append(points)
    return waveforms


def split_waveforms(splits_mv, sae_missing=()):
    """splits_mv maps (edge, column) to |bl - blb| when sae passes 50 %.

    The falling line ramps from 0.1 ns after the edge, so a split sampled at
    any other time reads a different value. A stored one pulls blb down and a
    stored zero pulls bl down, so the difference takes both signs.
    """
    sae = [(0.0, 0.0)]
    columns = [([(0.0, VDD)], [(0.0, VDD)]) for _ in range(BITS)]
    for edge, _addr, expected in ACCESS_READS:
        t = edge_ns(edge)
        if edge not in sae_missing:
            sae += [(t + SAE_NS - 0.05, 0.0), (t + SAE_NS + 0.05, VDD),
                    (t + 5.0, VDD), (t + 5.1, 0.0)]
        for column in range(BITS):
            split = splits_mv.get((edge, column), 200.0) * 1e-3
            slope = split / (SAE_NS - 0.1)
            low = VDD - slope * 1.9
            line = columns[column][bit(expected, column)]
            line += [(t + 0.1, VDD), (t + 2.0, low), (t + 10.0, low), (t + 10.5, VDD)]
    return sae, columns


def access_deck(delays_ns=None, splits_mv=None, missing=(), sae_missing=(), columns=None, wl1=None):
    sae, split_columns = split_waveforms(splits_mv or {}, sae_missing)
    return stub_deck("access", ACCESS_STOP_NS, 0.1, dout=access_waveforms(delays_ns or {}, missing),
                     sae=sae, columns=columns or split_columns, inner={"wl1": wl1 or [(0.0, 0.0)]})


LATE_BITS = [
    # (read, bit): read 0 is the first measured read
    pytest.param(0, 0, id="first-read-bit0"),
    pytest.param(0, 15, id="first-read-bit15"),
    pytest.param(1, 0, id="second-read-bit0"),
    pytest.param(1, 15, id="second-read-bit15"),
]


@pytest.mark.parametrize("read, late_bit", LATE_BITS)
def test_access_time_is_the_latest_bit(tmp_path, read, late_bit):
    # the other read has its own late bit at 1.5 ns, in the opposite corner
    late_edge = MEASURED[read][0]
    other_edge = MEASURED[1 - read][0]
    delays = {(late_edge, late_bit): 2.0, (other_edge, 15 - late_bit): 1.5}
    output, figures = simulate(tmp_path, access_deck(delays))
    assert figures["access_ns"] == pytest.approx(2.0, abs=0.003), output


def test_access_time_of_a_falling_bit_is_taken_at_ten_percent(tmp_path):
    edge, _addr, expected = MEASURED[0]
    falling = next(index for index in range(BITS) if not bit(expected, index))
    output, figures = simulate(tmp_path, access_deck({(edge, falling): 2.5}))
    assert figures["access_ns"] == pytest.approx(2.5, abs=0.003), output


LEAST_SPLITS = [
    pytest.param(0, 0, id="first-read-column0"),
    pytest.param(0, 15, id="first-read-column15"),
    pytest.param(1, 0, id="second-read-column0"),
    pytest.param(1, 15, id="second-read-column15"),
]


@pytest.mark.parametrize("read, column", LEAST_SPLITS)
def test_bitline_split_is_the_least_column(tmp_path, read, column):
    least_edge = MEASURED[read][0]
    other_edge = MEASURED[1 - read][0]
    splits = {(least_edge, column): 80.0, (other_edge, 15 - column): 120.0,
              (least_edge, 7): 300.0}
    output, figures = simulate(tmp_path, access_deck(splits_mv=splits))
    assert figures["bitline_split_mv"] == pytest.approx(80.0, abs=0.5), output
    assert figures["access_ns"] == pytest.approx(1.0, abs=0.003), output


@pytest.mark.parametrize("read", [0, 1], ids=["first-read", "second-read"])
def test_access_time_fails_when_a_bit_never_switches(tmp_path, read):
    output, figures = simulate(tmp_path, access_deck(missing={(MEASURED[read][0], 6)}))
    assert_no_figure(output, figures, "access_ns")


@pytest.mark.parametrize("read", [0, 1], ids=["first-read", "second-read"])
def test_bitline_split_fails_when_sae_never_rises(tmp_path, read):
    output, figures = simulate(tmp_path, access_deck(sae_missing={MEASURED[read][0]}))
    assert_no_figure(output, figures, "bitline_split_mv")


@pytest.mark.parametrize("deeper", ["bl", "blb"])
def test_bitline_swing_is_the_critical_columns_deepest_dip(tmp_path, deeper):
    first = edge_ns(ACCESS_READS[0][0])
    dips = {"bl": 1.25, "blb": 1.45} if deeper == "bl" else {"bl": 1.45, "blb": 1.25}
    columns = [([(0.0, VDD)], [(0.0, VDD)]) for _ in range(BITS)]
    # another column dips deeper, and column 15 dips deeper still before the reads
    columns[3] = ([(0.0, VDD), (first + 5, VDD), (first + 6, 0.2), (first + 8, VDD)], [(0.0, VDD)])
    critical = []
    for line in ("bl", "blb"):
        points = [(0.0, VDD), (first - 30, VDD), (first - 29, 0.1), (first - 25, VDD),
                  (first + 21, VDD), (first + 22, dips[line]), (first + 23, VDD)]
        critical.append(points)
    columns[generate.CRITICAL_COLUMN] = tuple(critical)
    output, figures = simulate(tmp_path, access_deck(columns=columns))
    assert figures["bitline_swing_mv"] == pytest.approx(550.0, abs=1.0), output


def test_wordline_to_sae_is_taken_on_the_last_read(tmp_path):
    edge = ACCESS_READS[-1][0]
    t = edge_ns(edge)
    # sae rises at t + SAE_NS; an earlier wordline pulse on another read must not count
    wl1 = [(0.0, 0.0), (edge_ns(edge - 2), 0.0), (edge_ns(edge - 2) + 0.1, VDD),
           (edge_ns(edge - 2) + 2, VDD), (edge_ns(edge - 2) + 2.1, 0.0),
           (t + 0.2, 0.0), (t + 0.3, VDD), (t + 2, VDD), (t + 2.1, 0.0)]
    output, figures = simulate(tmp_path, access_deck(wl1=wl1))
    assert figures["wl_sae_ns"] == pytest.approx(SAE_NS - 0.25, abs=0.01), output


# wake-up

WAKE_RELEASE_NS = edge_ns(generate.WAKE_SLEEP_EDGE)
WAKE_STOP_NS = edge_ns(generate.WAKE_SLEEP_EDGE + 8)
WAKE_ONES = [index for index in range(BITS) if bit(generate.WAKE_DATA, index)]


def wake_deck(delays_ns=None, stuck=(), stray=(), stop_ns=WAKE_STOP_NS, sleep_falls=True,
              supply_ua=None, inner=None, vddp=None):
    """Every one of WAKE_DATA rises 30 ns after sleep falls unless delays_ns says otherwise."""
    delays_ns = delays_ns or {}
    sleep = [(0.0, VDD)]
    if sleep_falls:
        sleep += [(WAKE_RELEASE_NS, VDD), (WAKE_RELEASE_NS + 0.1, 0.0)]
    dout = []
    for index in range(BITS):
        points = [(0.0, 0.0)]
        if (index in WAKE_ONES and index not in stuck) or index in stray:
            cross = WAKE_RELEASE_NS + CLOCK_50_NS + delays_ns.get(index, 30.0)
            swing(points, cross, VDD)
        dout.append(points)
    return stub_deck("wakeup", stop_ns, 0.25, dout=dout, sleep=sleep, supply_ua=supply_ua,
                     inner=inner, vddp=vddp)


@pytest.mark.parametrize("last_bit", [WAKE_ONES[0], WAKE_ONES[-1]])
def test_wake_time_is_the_last_rising_bit(tmp_path, last_bit):
    first_bit = WAKE_ONES[-1] if last_bit == WAKE_ONES[0] else WAKE_ONES[0]
    output, figures = simulate(tmp_path, wake_deck({last_bit: 45.0, first_bit: 12.0}))
    assert figures["wake_ns"] == pytest.approx(45.0, abs=0.003), output
    assert figures["wake_bit_errors"] == 0, output


def test_wake_counts_a_wrong_bit(tmp_path):
    zero = next(index for index in range(BITS) if index not in WAKE_ONES)
    output, figures = simulate(tmp_path, wake_deck(stray={zero}))
    assert figures["wake_ns"] == pytest.approx(30.0, abs=0.003), output
    assert figures["wake_bit_errors"] == 1, output


def test_wake_time_fails_when_a_bit_never_rises(tmp_path):
    output, figures = simulate(tmp_path, wake_deck(stuck={WAKE_ONES[3]}))
    assert_no_figure(output, figures, "wake_ns")
    assert figures["wake_bit_errors"] == 1, output


def test_wake_time_fails_when_sleep_never_falls(tmp_path):
    output, figures = simulate(tmp_path, wake_deck(sleep_falls=False))
    assert_no_figure(output, figures, "wake_ns")


ACCESS_EDGE_NS = WAKE_RELEASE_NS + 70


def inrush_deck(peaks_ma, access=True):
    """Current pulses after sleep falls, 5 mA at the first access edge (pclk
    rising), and 8 mA before sleep falls."""
    supply = [(0.0, 0.0), (WAKE_RELEASE_NS - 20, 0.0), (WAKE_RELEASE_NS - 19.9, 8000.0),
              (WAKE_RELEASE_NS - 19, 8000.0), (WAKE_RELEASE_NS - 18.9, 0.0)]
    for start, peak in peaks_ma:
        supply += [(WAKE_RELEASE_NS + start, 0.0), (WAKE_RELEASE_NS + start + 0.5, peak * 1e3),
                   (WAKE_RELEASE_NS + start + 1.0, 0.0)]
    supply += [(ACCESS_EDGE_NS, 0.0), (ACCESS_EDGE_NS + 0.3, 5000.0), (ACCESS_EDGE_NS + 1.0, 0.0)]
    pclk = [(0.0, 0.0)]
    if access:
        pclk += [(ACCESS_EDGE_NS - 0.05, 0.0), (ACCESS_EDGE_NS + 0.05, VDD)]
    large = [(0.0, VDD), (WAKE_RELEASE_NS + 40, VDD), (WAKE_RELEASE_NS + 40.1, 0.0)]
    vddp = [(0.0, 0.0), (WAKE_RELEASE_NS + 20, 0.0), (WAKE_RELEASE_NS + 40, 1.71),
            (WAKE_RELEASE_NS + 41, VDD)]
    return wake_deck(supply_ua=supply, vddp=vddp, inner={"pclk": pclk, "hdr_large_n": large})


@pytest.mark.parametrize("peaks", [[(25, 1.5), (45, 0.8)], [(25, 0.8), (45, 1.5)]],
                         ids=["peak-first", "peak-last"])
def test_inrush_is_the_peak_before_the_first_access(tmp_path, peaks):
    output, figures = simulate(tmp_path, inrush_deck(peaks))
    assert figures["inrush_ma"] == pytest.approx(1.5, abs=0.01), output
    # vddp is 1.7145 V of 1.8 when the large header's gate passes half the supply
    assert figures["vddp_short_pct"] == pytest.approx(100 * (1 - 1.7145 / VDD), abs=0.02), output


def test_inrush_fails_when_no_access_follows(tmp_path):
    output, figures = simulate(tmp_path, inrush_deck([(25, 1.5)], access=False))
    assert_no_figure(output, figures, "inrush_ma")


# retention current

RETENTION_END_NS = edge_ns(generate.RETENTION_SLEEP_EDGE + generate.RETENTION_DOWN_CYCLES) - 1
RETENTION_STOP_NS = RETENTION_END_NS + 400


def retention_deck(stop_ns=RETENTION_STOP_NS):
    # 50 uA outside the 1 us window and a ramp from 1 to 3 uA across it
    start = RETENTION_END_NS - 1000
    supply = [(0.0, 50.0), (start - 10, 50.0), (start - 9, 1.0), (start, 1.0),
              (RETENTION_END_NS, 3.0), (RETENTION_END_NS + 9, 3.0), (RETENTION_END_NS + 10, 50.0)]
    vddp = [(0.0, VDD), (start, VDD), (RETENTION_END_NS, 0.42)]
    return stub_deck("retention", stop_ns, 1.0, supply_ua=supply, vddp=vddp)


def test_standby_current_is_the_mean_over_the_window(tmp_path):
    output, figures = simulate(tmp_path, retention_deck())
    assert figures["standby_ua"] == pytest.approx(2.0, abs=1e-3), output
    assert figures["vddp_end"] == pytest.approx(0.42, abs=1e-3), output


@pytest.mark.parametrize("short_ns", [2000, 500], ids=["before-window", "inside-window"])
def test_standby_current_fails_when_the_run_stops_short(tmp_path, short_ns):
    # avg over a window past the end of the run gives 0 without an error, so
    # only the failed vddp_end keeps standby_ua from being printed
    output, figures = simulate(tmp_path, retention_deck(stop_ns=RETENTION_END_NS - short_ns))
    assert_no_figure(output, figures, "standby_ua")


# power

POWER_START_NS = edge_ns(generate.FIRST_ACCESS_EDGE)
POWER_STOP_NS = edge_ns(generate.FIRST_ACCESS_EDGE + generate.POWER_CYCLES)
SUPPLY_UA = 100.0
LOAD_F = generate.LOAD_WIRE_F + generate.LOAD_READER_F
EDGE_NS = 0.2


def step(points, start_ns, level):
    points += [(start_ns, points[-1][1]), (start_ns + EDGE_NS, level)]


def power_deck(stop_ns=POWER_STOP_NS + 1):
    """Every dout rises once inside the window, and falls again.

    Bit 1 falls first, so only a positive part taken bit by bit sees one rise
    for it. A rise before the window and 1 mA of supply current outside it
    must not count. The load is charged from the pin's voltage, not from the
    meter's current, whose sign alternates from step to step under
    trapezoidal integration.
    """
    supply = [(0.0, 1000.0), (POWER_START_NS - 2, 1000.0), (POWER_START_NS - 1, SUPPLY_UA),
              (POWER_STOP_NS + 0.5, SUPPLY_UA), (POWER_STOP_NS + 0.6, 1000.0)]
    dout = []
    for index in range(BITS):
        points = [(0.0, 0.0)]
        step(points, POWER_START_NS - 40, VDD)
        step(points, POWER_START_NS - 20, 0.0)
        start = POWER_START_NS + 10 + 15 * index
        step(points, start, VDD)
        step(points, start + 10, 0.0)
        dout.append(points)
    dout[1] = [(0.0, VDD)]
    step(dout[1], POWER_START_NS + 10, 0.0)
    step(dout[1], POWER_START_NS + 40, VDD)
    return stub_deck("power", stop_ns, 0.05, dout=dout, supply_ua=supply)


def test_power_excludes_the_load_charge(tmp_path):
    output, figures = simulate(tmp_path, power_deck())
    charge = BITS * LOAD_F * VDD
    window = (POWER_STOP_NS - POWER_START_NS) * 1e-9
    expected = VDD * (SUPPLY_UA * 1e-6 - charge / window) * 1e6
    assert figures["power_uw"] == pytest.approx(expected, rel=1e-3), output


def test_power_fails_when_the_run_stops_short(tmp_path):
    output, figures = simulate(tmp_path, power_deck(stop_ns=POWER_START_NS + 100))
    assert_no_figure(output, figures, "power_uw")
