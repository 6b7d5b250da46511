#!/usr/bin/env python3
"""Types out the macro-level benches (macro, access, write, wakeup, retention, power)."""

import argparse
import pathlib
import sys

WORDS = 16
BITS = 16
PERIOD_NS = 20.0
FIRST_EDGE_NS = 10.0
CHECKER = 0x5555
# dout load: wire, and the reader flip-flop's D pin (1.68 fF in the kit's typical Liberty)
LOAD_WIRE_F = 10e-15
LOAD_READER_F = 1.68e-15
# kit cells of the sequencer and of the benches' flip-flops, with junctions, from make sequencer
KIT_CELLS = "build/sequencer/sky130_fd_sc_hd_cells.spice"
INIT_NS = 3.0
# operating point from a 2 ns ramp of the supplies: gmin stepping over the whole
# macro took about 7 minutes a run and gave the same figures
OPTRAN = "optran 0 0 0 100p 2n 0"

# cycle at which accesses may start after reset: three wake-up steps, a
# two-flop reset release and one spare
FIRST_ACCESS_EDGE = 7


def edge_ns(index):
    return FIRST_EDGE_NS + PERIOD_NS * index


def checkerboard(word, inverse=False):
    value = CHECKER if word % 2 == 0 else CHECKER ^ 0xFFFF
    return value ^ 0xFFFF if inverse else value


class Schedule:
    """Cycle-by-cycle inputs; entry i is what the macro samples at edge i."""

    def __init__(self, edges):
        self.edges = edges
        self.ce = [0] * edges
        self.we = [0] * edges
        self.addr = [0] * edges
        self.din = [0] * edges
        self.sleep = [0] * edges
        self.reads = []

    def write(self, edge, addr, data):
        self.ce[edge], self.we[edge] = 1, 1
        self.addr[edge], self.din[edge] = addr, data

    def read(self, edge, addr, expected):
        self.ce[edge], self.we[edge] = 1, 0
        self.addr[edge] = addr
        self.reads.append((edge, addr, expected))

    def hold_sleep(self, first, last, level):
        for edge in range(first, min(last, self.edges)):
            self.sleep[edge] = level

    def levels(self, name):
        if name == "ce":
            return self.ce
        if name == "we":
            return self.we
        if name == "sleep":
            return self.sleep
        if name.startswith("a"):
            bit = int(name[1:])
            return [(value >> bit) & 1 for value in self.addr]
        bit = int(name[3:])
        return [(value >> bit) & 1 for value in self.din]


def pwl_for_flop(levels):
    """PWL on a bench flop's D: the level for edge i is set mid-cycle before edge i-1."""
    points = [(0.0, levels[1] if len(levels) > 1 else 0)]
    for edge in range(1, len(levels) - 1):
        nxt = levels[edge + 1]
        if nxt != points[-1][1]:
            t = edge_ns(edge) - PERIOD_NS / 2
            points.append((t, points[-1][1]))
            points.append((t + 0.1, nxt))
    text = " ".join(f"{t:g}n {{{level}*vdd}}" for t, level in points)
    return f"pwl({text})"


def pwl_direct(levels):
    """PWL on an input driven straight from a source: the level for edge i is set mid-cycle before it."""
    points = [(0.0, levels[0] if levels else 0)]
    for edge in range(1, len(levels)):
        if levels[edge] != points[-1][1]:
            t = edge_ns(edge) - PERIOD_NS / 2
            points.append((t, points[-1][1]))
            points.append((t + 0.1, levels[edge]))
    text = " ".join(f"{t:g}n {{{level}*vdd}}" for t, level in points)
    return f"pwl({text})"


MACRO_PORTS = ("clk ce we a0 a1 a2 a3 " + " ".join(f"din{i}" for i in range(BITS)) + " "
               + " ".join(f"dout{i}" for i in range(BITS)) + " sleep rst_n ready vdd 0")


def header(title, schedule, stop_ns, saves, discharge=None, step_ns=0.5, dut=None,
           flops=None):
    """flops: the inputs that come from the pipeline's flip-flops on clk, every one
    when None; the others come from sources.
    discharge: None, or a list of (start, end) windows in ns, beyond the
    operating point, in which vddp is pulled to ground."""
    names = ["ce", "we"] + [f"a{i}" for i in range(4)] + [f"din{i}" for i in range(BITS)] + ["sleep"]
    flops = names if flops is None else flops
    if dut is None:
        dut = [".include cells/linestore.spice"], ["xdut " + MACRO_PORTS + " linestore"]
    includes, instances = dut
    lines = [f"* {title} (typed out by benches/generate.py)",
             ".include cells/column.spice"] + includes + [
             f".include {KIT_CELLS}",
             "",
             "* supplies" + ("; the bench's own flip-flops run from vbench" if flops else ""),
             "vsup vdd 0 {vdd}"] + (["vbench vbench 0 {vdd}"] if flops else []) + [
             "",
             "* clock, 50 MHz, 100 ps edges through 50 ohm",
             f"vclk clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE_NS:g}n 100p 100p {PERIOD_NS / 2 - 0.1:g}n {PERIOD_NS:g}n)",
             "rclk clk_src clk 50",
             "",
             "* reset, released mid-cycle",
             "vrst rst_src 0 pwl(0 0 15n 0 15.1n {vdd})",
             "rrst rst_src rst_n 1k",
             "",
             ]
    if flops:
        lines.append("* inputs from the pipeline's flip-flops on clk")
        for name in flops:
            lines.append(f"vd_{name} d_{name} 0 {pwl_for_flop(schedule.levels(name))}")
            lines.append(f"xff_{name} clk d_{name} 0 0 vbench vbench {name} sky130_fd_sc_hd__dfxtp_1")
    driven = [name for name in names if name not in flops]
    if driven:
        # The input latches' hold time is the store-and-return bench's, so the
        # other benches drive these from sources to keep their device count down.
        lines.append("* inputs through 50 ohm, 100 ps edges, settled half a cycle before their edge")
        for name in driven:
            lines.append(f"vd_{name} d_{name} 0 {pwl_direct(schedule.levels(name))}")
            lines.append(f"rd_{name} d_{name} {name} 50")
    lines += ["", "* dout loads: 10 fF of wire and the reader's flip-flop, through a 0 V meter",
              "* the reader is its D pin, 1.68 fF in the kit's typical Liberty, to keep the run short"]
    for bit in range(BITS):
        lines.append(f"vm_dout{bit} dout{bit} load{bit} 0")
        lines.append(f"cw_dout{bit} load{bit} 0 {LOAD_WIRE_F * 1e15:g}f")
        lines.append(f"c_reader{bit} load{bit} 0 {LOAD_READER_F * 1e15:g}f")
    lines += [""] + instances
    # The transient operating point ignores .ic and .nodeset, so vddp is pulled
    # to ground by a bench device while it runs, and again in any later window.
    if discharge is not None:
        points = " ".join(f"{start:g}n 0 {start + 0.1:g}n {{vdd}} {end:g}n {{vdd}} {end + 0.1:g}n 0"
                          for start, end in discharge)
        lines += ["", "* vddp discharged, a bench device",
                  f"vdischarge discharge 0 pwl(0 {{vdd}} {INIT_NS:g}n {{vdd}} {INIT_NS + 0.1:g}n 0 {points})",
                  "xdischarge xdut.vddp discharge 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 "
                  "ad=2.9 as=2.9 pd=20.58 ps=20.58"]
    # bypass skips devices whose terminals have not moved: a third off the run time
    lines += ["", ".option klu bypass=1", "", ".control", "set num_threads=1", OPTRAN,
              "save " + " ".join(["clk", "vdd", "sleep"] + [f"dout{bit}" for bit in range(BITS)] + saves),
              f"tran {step_ns:g}n {stop_ns:g}n", "let half = v(vdd)[0]/2", "set halfv = $&half"]
    return lines


def read_check(schedule, sample_offset_ns=PERIOD_NS - 0.5):
    """Counts matching bits of every read, sampled just before the next edge."""
    lines = ["let matched = 0"]
    for edge, _addr, expected in schedule.reads:
        t = edge_ns(edge) + sample_offset_ns
        for bit in range(BITS):
            name = f"r{edge}b{bit}"
            lines.append(f"meas tran {name} find v(dout{bit}) at={t:g}n")
            test = "gt" if (expected >> bit) & 1 else "lt"
            lines.append(f"let matched = matched + ({name} {test} half)")
    lines.append(f"let bit_errors = {len(schedule.reads) * BITS} - matched")
    lines.append("print bit_errors")
    return lines


def macro_schedule():
    edge = FIRST_ACCESS_EDGE
    schedule = Schedule(FIRST_ACCESS_EDGE + 4 * WORDS + 2)
    for inverse in (False, True):
        for word in range(WORDS):
            schedule.write(edge, word, checkerboard(word, inverse))
            edge += 1
        for word in range(WORDS):
            schedule.read(edge, word, checkerboard(word, inverse))
            edge += 1
    return schedule


def macro():
    """Store and return: checkerboard and its inverse, every word, at 50 MHz."""
    schedule = macro_schedule()
    stop = edge_ns(schedule.reads[-1][0] + 1) + 1
    lines = header("store and return, checkerboard and inverse, 50 MHz", schedule, stop, [],
                   discharge=[], step_ns=1.0)
    lines += read_check(schedule)
    return lines + [".endc", ".end"]


def access_lines(schedule, edges):
    """Access time to the last dout bit within 10% of its rail, and bitline split at sae."""
    lines = ["let lowv = v(vdd)[0]*0.1", "set lowvv = $&lowv",
             "let highv = v(vdd)[0]*0.9", "set highvv = $&highv"]
    for bit in range(BITS):
        lines.append(f"let split{bit} = abs(v(xdut.xcol{bit}.bl) - v(xdut.xcol{bit}.blb))")
    # A failed meas leaves its vector undefined, and a let that reads it fails
    # and keeps the old value. Every step of the running worst therefore gets
    # a name of its own, so one missing bit leaves the figure undefined.
    latest = least = None
    for edge, _addr, expected in edges:
        t0 = edge_ns(edge)
        lines.append(f"meas tran clk{edge} when v(clk)=$halfv rise=1 td={t0 - 1:g}n")
        for bit in range(BITS):
            rising = (expected >> bit) & 1
            level, edge_kind = ("$highvv", "rise") if rising else ("$lowvv", "fall")
            name = f"t{edge}b{bit}"
            delay = f"({name} - clk{edge})"
            lines.append(f"meas tran {name} when v(dout{bit})={level} {edge_kind}=1 td={t0 - 1:g}n")
            step = delay if latest is None else f"({latest} + {delay} + abs({latest} - {delay}))/2"
            latest = f"latest{edge}b{bit}"
            lines.append(f"let {latest} = {step}")
            split = f"s{edge}b{bit}"
            # stop at the next edge, or a read without sae takes the next read's
            lines.append(f"meas tran {split} find split{bit} when v(xdut.sae)=$halfv rise=1 "
                         f"td={t0 - 1:g}n to={edge_ns(edge + 1):g}n")
            step = split if least is None else f"({least} + {split} - abs({least} - {split}))/2"
            least = f"least{edge}b{bit}"
            lines.append(f"let {least} = {step}")
    lines += [f"let access_ns = {latest}*1e9", f"let bitline_split_mv = {least}*1e3",
              "print access_ns bitline_split_mv"]
    return lines


def access_schedule():
    schedule = Schedule(6)
    schedule.write(1, 1, CHECKER)
    schedule.write(2, 2, CHECKER ^ 0xFFFF)
    schedule.read(3, 1, CHECKER)
    schedule.read(4, 2, CHECKER ^ 0xFFFF)
    schedule.read(5, 1, CHECKER)
    return schedule


CRITICAL_COLUMN = 15


def read_path():
    """The macro's read path without the sequencer, whose outputs sit at their
    active levels. Column 15, farthest from the decoder and the sae driver, is
    whole; the other columns keep only what loads the shared lines and the two
    cells on the rows that the bench uses."""
    words = " ".join(f"wl{row}" for row in range(WORDS))
    ports = MACRO_PORTS.replace(" vdd 0", " vdd vss")
    load = [".subckt load_column wla wlb pre_n hold_n we_en d sae q vdd vddp vss",
            "xa bl blb wla vdd vss bitcell",
            "xb bl blb wlb vdd vss bitcell",
            "xpre bl blb pre_n vdd precharge",
            "xhold bl blb hold_n vdd bitline_hold",
            "xwrite bl blb we_en d vddp vdd vss write_driver",
            "xsense bl blb sae q vddp vdd vss sense_amp",
            ".ends load_column", "",
            f".subckt read_path {ports}",
            "* active levels of the sequencer's outputs",
            "xgate clk vdd vss vss vdd vdd pclk sky130_fd_sc_hd__dlclkp_4",
            "xheader vss vss vdd vddp header",
            "xcontrol pclk ce we a0 a1 a2 a3 " + " ".join(f"din{i}" for i in range(BITS))
            + " rtrip rwl vss al0 al1 al2 al3 " + " ".join(f"d{i}" for i in range(BITS))
            + " wl_en pre_n we_en sae cut ld ld_n vddp vdd vss control",
            f"xdecoder al0 al1 al2 al3 wl_en cut vss {words} vddp vdd vss row_decoder",
            "xreplica wl_en pre_n vss rtrip rwl vdd vddp vss replica",
            "xclamps we_en vss vss clamps"]
    load += [f"xbit{bit} q{bit} ld ld_n vss vss dout{bit} vddp vdd vss output_bit" for bit in range(BITS)]
    for bit in range(BITS):
        if bit == CRITICAL_COLUMN:
            load.append(f"xcol{bit} {words} pre_n vdd we_en d{bit} sae q{bit} vdd vddp vss column")
        else:
            load.append(f"xcol{bit} wl1 wl2 pre_n vdd we_en d{bit} sae q{bit} vdd vddp vss load_column")
    load.append(".ends read_path")
    return load, ["xdut " + MACRO_PORTS + " read_path"]


def access():
    """Read access: two words whose every bit differs, read alternately."""
    schedule = access_schedule()
    stop = edge_ns(6) + 1
    saves = ["xdut.sae", "xdut.wl1"] + [f"xdut.xcol{bit}.{line}" for bit in range(BITS)
                                        for line in ("bl", "blb")]
    lines = header("read access and bitline split", schedule, stop, saves,
                   step_ns=0.2, dut=read_path(), flops=())
    lines += read_check(schedule)
    lines += access_lines(schedule, schedule.reads[1:])
    # wordline to sae on the last read, the timing that the column bench applies
    edge, word, _ = schedule.reads[-1]
    lines += [f"meas tran wl_up when v(xdut.wl{word})=$halfv rise=1 td={edge_ns(edge) - 1:g}n",
              f"meas tran sae_up when v(xdut.sae)=$halfv rise=1 td={edge_ns(edge) - 1:g}n",
              "let wl_sae_ns = (sae_up - wl_up)*1e9", "print wl_sae_ns"]
    # deepest bitline dip of the reads, which sets the read's precharge energy
    column = f"xdut.xcol{CRITICAL_COLUMN}"
    first_read = edge_ns(schedule.reads[0][0])
    lines += [f"meas tran bl_low min v({column}.bl) from={first_read:g}n to={stop - 1:g}n",
              f"meas tran blb_low min v({column}.blb) from={first_read:g}n to={stop - 1:g}n",
              "let bitline_swing_mv = (v(vdd)[0] - (bl_low + blb_low - abs(bl_low - blb_low))/2)*1e3",
              "print bitline_swing_mv"]
    return lines + [".endc", ".end"]



WRITE_WORD = 1


def write_schedule():
    """The word is written twice with opposite data, so that both writes after
    the first flip every cell whatever it powered up holding, and read back
    after each."""
    schedule = Schedule(6)
    schedule.write(1, WRITE_WORD, CHECKER)
    schedule.write(2, WRITE_WORD, CHECKER ^ 0xFFFF)
    schedule.read(3, WRITE_WORD, CHECKER ^ 0xFFFF)
    schedule.write(4, WRITE_WORD, CHECKER)
    schedule.read(5, WRITE_WORD, CHECKER)
    return schedule


def written_nodes(bit):
    """Storage nodes of WRITE_WORD's cell in a column. The whole column is
    simulated as its flat extraction, where x1/n is named x1_n."""
    column = f"xdut.xcol{bit}"
    if bit == CRITICAL_COLUMN:
        return f"{column}.xcell{WRITE_WORD}_q", f"{column}.xcell{WRITE_WORD}_qb"
    return f"{column}.xa.q", f"{column}.xa.qb"


def write():
    """Write under mismatch with the control's own pulses: each written cell's
    flip against the fall of its wordline, and the data read back."""
    schedule = write_schedule()
    stop = edge_ns(6) + 1
    wordline = f"xdut.wl{WRITE_WORD}"
    saves = [wordline] + [node for bit in range(BITS) for node in written_nodes(bit)]
    lines = header("write under mismatch, both data values", schedule, stop, saves,
                   step_ns=0.2, dut=read_path(), flops=())
    lines += read_check(schedule)
    # Time from the cell's flip (q crossing qb) to the wordline's fall through
    # half the supply, least over every column and both flipping writes. A
    # cell that does not flip leaves its measure undefined, and the run with it.
    least = None
    for edge in (2, 4):
        t0 = edge_ns(edge)
        lines.append(f"meas tran wl_fall{edge} when v({wordline})=$halfv fall=1 td={t0 - 1:g}n")
        for bit in range(BITS):
            q, qb = written_nodes(bit)
            name = f"f{edge}b{bit}"
            lines.append(f"let d{name} = v({q}) - v({qb})")
            lines.append(f"meas tran {name} when d{name}=0 cross=1 td={t0 - 1:g}n to={edge_ns(edge + 1):g}n")
            margin = f"(wl_fall{edge} - {name})"
            step = margin if least is None else f"({least} + {margin} - abs({least} - {margin}))/2"
            least = f"least{edge}b{bit}"
            lines.append(f"let {least} = {step}")
    lines += [f"let flip_margin_ns = {least}*1e9", "print flip_margin_ns"]
    return lines + [".endc", ".end"]


WAKE_WORD = 3
WAKE_DATA = 0xA5A5
WAKE_SLEEP_EDGE = 14


def wakeup():
    """A word is stored, the macro powers down, vddp is discharged, and the
    wake-up runs from sleep falling to the first correct read of that word."""
    down = FIRST_ACCESS_EDGE + 1
    schedule = Schedule(WAKE_SLEEP_EDGE + 10)
    schedule.write(FIRST_ACCESS_EDGE, WAKE_WORD, WAKE_DATA)
    schedule.hold_sleep(down, WAKE_SLEEP_EDGE + 1, 1)
    for edge in range(WAKE_SLEEP_EDGE + 1, schedule.edges):
        schedule.ce[edge], schedule.addr[edge] = 1, WAKE_WORD
    stop = edge_ns(WAKE_SLEEP_EDGE + 6)
    # the small header is off from entry edge 4 on
    window = (edge_ns(down + 4) + 1, edge_ns(WAKE_SLEEP_EDGE) - 2)
    lines = header("wake-up from power-down to the first correct read", schedule, stop,
                   ["vsup#branch", "xdut.pclk", "xdut.vddp", "xdut.hdr_large_n"], discharge=[window],
                   step_ns=0.5, flops=("sleep",))
    t_release = edge_ns(WAKE_SLEEP_EDGE)
    lines += ["let highv = v(vdd)[0]*0.9", "set highvv = $&highv",
              f"meas tran sleep_fall when v(sleep)=$halfv fall=1 td={t_release - 1:g}n"]
    # a name for every step, as in access_lines
    last = None
    for bit in range(BITS):
        if (WAKE_DATA >> bit) & 1:
            lines.append(f"meas tran w{bit} when v(dout{bit})=$highvv rise=1 td={t_release - 1:g}n")
            step = f"w{bit}" if last is None else f"({last} + w{bit} + abs({last} - w{bit}))/2"
            last = f"last{bit}"
            lines.append(f"let {last} = {step}")
    lines += [f"let wake_ns = ({last} - sleep_fall)*1e9", "print wake_ns"]
    # in-rush: the supply current's peak from sleep falling to the first access
    # edge, which draws access current of its own
    lines += [f"meas tran first_access when v(xdut.pclk)=$halfv rise=1 td={t_release - 1:g}n",
              "let window_end = first_access - 0.2e-9", "set wend = $&window_end",
              f"meas tran supply_least min i(vsup) from={t_release:g}n to=$wend",
              "let inrush_ma = -supply_least*1e3", "print inrush_ma",
              # how far vddp still is from vdd when the large header turns on
              f"meas tran large_on when v(xdut.hdr_large_n)=$halfv fall=1 td={t_release:g}n",
              "meas tran vddp_large find v(xdut.vddp) at=large_on",
              "let vddp_short_pct = (1 - vddp_large/v(vdd)[0])*100", "print vddp_short_pct",
              "let matched = 0"]
    for bit in range(BITS):
        test = "gt" if (WAKE_DATA >> bit) & 1 else "lt"
        lines.append(f"meas tran e{bit} find v(dout{bit}) at={stop - 0.5:g}n")
        lines.append(f"let matched = matched + (e{bit} {test} half)")
    lines += [f"let wake_bit_errors = {BITS} - matched", "print wake_bit_errors"]
    return lines + [".endc", ".end"]


RETENTION_SLEEP_EDGE = FIRST_ACCESS_EDGE + WORDS
RETENTION_DOWN_CYCLES = 70


def retention():
    """Power-down current with clk running, and the data read back after it."""
    down = RETENTION_SLEEP_EDGE
    up = down + RETENTION_DOWN_CYCLES
    schedule = Schedule(up + FIRST_ACCESS_EDGE + WORDS + 2)
    array = [checkerboard(word) for word in range(WORDS)]
    for word in range(WORDS):
        schedule.write(FIRST_ACCESS_EDGE + word, word, array[word])
    schedule.hold_sleep(down, up, 1)
    # read accepted at the edge where sleep is first sampled
    schedule.read(down, 5, array[5])
    edge = up + 4
    for word in range(WORDS):
        schedule.read(edge, word, array[word])
        edge += 1
    stop = edge_ns(edge) + 1
    # Left to leakage, vddp takes many microseconds to fall to where it settles
    # (0.79 V after 5 us at ff_hot), so a bench device pulls it down once the
    # small header is off, and the window starts 20 ns after it lets go.
    release = edge_ns(down + 16)
    lines = header("retention: power-down current and read-back", schedule, stop,
                   ["vsup#branch", "xdut.vddp"], discharge=[(edge_ns(down + 5), release)],
                   flops=("sleep",))
    # the first read is sampled just before the edge at which iso rises
    lines += read_check(schedule)
    t_end = edge_ns(up) - 1
    assert t_end - 1000 >= release + 20, "the window must start after the discharge"
    # avg stops quietly where the run does, so the window's end is measured too
    lines += [f"meas tran qvdd integ i(vsup) from={t_end - 1000:g}n to={t_end:g}n",
              f"meas tran window_end find time at={t_end:g}n",
              f"let standby_ua = -qvdd/(window_end - {t_end - 1000:g}n)*1e6",
              f"meas tran vddp_end find v(xdut.vddp) at={t_end:g}n",
              "print standby_ua vddp_end"]
    return lines + [".endc", ".end"]


POWER_CYCLES = 16


def power():
    """Average supply power, alternating write and read, every dout bit toggling."""
    first = FIRST_ACCESS_EDGE
    schedule = Schedule(first + POWER_CYCLES + 3)
    edge = first
    for pair in range(POWER_CYCLES // 2):
        word = pair % 2
        data = CHECKER if (pair // 2) % 2 == 0 else CHECKER ^ 0xFFFF
        data ^= 0xFFFF if word else 0
        schedule.write(edge, word, data)
        schedule.read(edge + 1, word, data)
        edge += 2
    start, stop = edge_ns(first), edge_ns(first + POWER_CYCLES)
    saves = ["vsup#branch"] + [f"vm_dout{bit}#branch" for bit in range(BITS)]
    lines = header("average supply power, alternating read and write", schedule, stop + 1, saves,
                   discharge=[], step_ns=0.5, flops=("sleep",))
    lines += read_check(schedule)
    lines += [f"meas tran ivdd avg i(vsup) from={start:g}n to={stop:g}n", "let qload = 0"]
    # The charge the supply gives a pin's load is its capacitance times each
    # rise of the pin's voltage. It is taken from the voltage: the meter's
    # current alternates in sign from step to step under trapezoidal
    # integration, and rectifying it counted the load about four times over.
    load_f = LOAD_WIRE_F + LOAD_READER_F
    for bit in range(BITS):
        lines.append(f"let rise{bit} = deriv(v(dout{bit}))")
        lines.append(f"let ipos{bit} = {load_f * 1e15:g}f * (rise{bit} + abs(rise{bit}))/2")
        lines.append(f"meas tran q{bit} integ ipos{bit} from={start:g}n to={stop:g}n")
        lines.append(f"let qload = qload + q{bit}")
    # avg and integ quietly stop at the end of a short run, so the window's
    # length is measured and the figure is undefined unless the run covers it
    lines += [f"meas tran window_end find time at={stop:g}n",
              f"let power_uw = (-ivdd - qload/(window_end - {start:g}n))*v(vdd)[0]*1e6",
              "print power_uw"]
    return lines + [".endc", ".end"]


BENCHES = {"macro": macro, "access": access, "write": write, "wakeup": wakeup,
           "retention": retention, "power": power}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(pathlib.Path(__file__).parent))
    parser.add_argument("names", nargs="*", default=sorted(BENCHES))
    args = parser.parse_args(argv)
    for name in args.names:
        if name not in BENCHES:
            sys.exit(f"unknown bench {name}")
        text = "\n".join(BENCHES[name]()) + "\n"
        pathlib.Path(args.out, f"{name}.sp").write_text(text)


if __name__ == "__main__":
    main()
