from .corners import KIT, lib_line

CELL_VARS = ("w_pd", "l_pd", "w_pg", "l_pg", "w_pu", "l_pu")
SENSE_VARS = ("w_in", "l_in", "w_ln", "w_lp", "l_lat", "w_tail", "w_rst", "l_rst")

CELL_SAMPLES = 8
SENSE_SAMPLES = 32
SNM_STEP = 0.01
WRITE_FLOOR = -0.4
WRITE_DELAY = 1e-9
WRITE_RAMP = 200e-9
WRITE_STEP = 0.5e-9
SENSE_RANGE = 0.25
SENSE_STEPS = 7
SENSE_OVERDRIVE = 0.02
SENSE_SETTLE = 0.7e-9
DECISION_STOP = 1.5e-9
SWING_FALL = 2.8e-9
SWING_RISE = 3.8e-9
SENSE_STEP = 10e-12
SAE_RISE = 0.1e-9


def mos(name, d, g, s, b, kind, w, l):
    """One MOS line. Junction sizes follow W for a single-finger device."""
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    if isinstance(w, str):
        junction = f"ad={{{w}*0.29}} as={{{w}*0.29}} pd={{2*{w}+0.58}} ps={{2*{w}+0.58}}"
        size = f"w={{{w}}} l={{{l}}}"
    else:
        area = round(w * 0.29, 4)
        perimeter = round(2 * w + 0.58, 4)
        junction = f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
        size = f"w={w:g} l={l:g}"
    return f"{name} {d} {g} {s} {b} {model} {size} {junction}"


def bitcell_subckt():
    return "\n".join([
        ".subckt bitcell bl blb wl vdd vss",
        mos("xpd_q", "q", "qb", "vss", "vss", "n", "w_pd", "l_pd"),
        mos("xpd_qb", "qb", "q", "vss", "vss", "n", "w_pd", "l_pd"),
        mos("xpg_q", "bl", "wl", "q", "vss", "n", "w_pg", "l_pg"),
        mos("xpg_qb", "blb", "wl", "qb", "vss", "n", "w_pg", "l_pg"),
        mos("xpu_q", "q", "qb", "vdd", "vdd", "p", "w_pu", "l_pu"),
        mos("xpu_qb", "qb", "q", "vdd", "vdd", "p", "w_pu", "l_pu"),
        ".ends bitcell",
    ])


def sense_amp_subckt():
    fixed = [
        ("xbuf_ln", "set", "out_l", "vss", "vss", "n", 0.42, 0.15),
        ("xbuf_lp", "set", "out_l", "vddp", "vdd", "p", 0.84, 0.15),
        ("xbuf_rn", "rst", "out_r", "vss", "vss", "n", 0.42, 0.15),
        ("xbuf_rp", "rst", "out_r", "vddp", "vdd", "p", 0.84, 0.15),
        ("xsa_ns", "q_n", "set", "vss", "vss", "n", 0.84, 0.15),
        ("xsa_nq", "q_n", "q", "vss", "vss", "n", 0.42, 0.15),
        ("xsa_pq", "sa_m", "q", "vddp", "vdd", "p", 1.26, 0.15),
        ("xsa_ps", "q_n", "set", "sa_m", "vdd", "p", 1.26, 0.15),
        ("xsb_nr", "q", "rst", "vss", "vss", "n", 0.84, 0.15),
        ("xsb_nq", "q", "q_n", "vss", "vss", "n", 0.42, 0.15),
        ("xsb_pq", "sb_m", "q_n", "vddp", "vdd", "p", 1.26, 0.15),
        ("xsb_pr", "q", "rst", "sb_m", "vdd", "p", 1.26, 0.15),
    ]
    lines = [
        ".subckt sense_amp bl blb sae q vddp vdd vss",
        mos("xtail", "tail", "sae", "vss", "vss", "n", "w_tail", "0.15"),
        mos("xin_l", "x_l", "bl", "tail", "vss", "n", "w_in", "l_in"),
        mos("xin_r", "x_r", "blb", "tail", "vss", "n", "w_in", "l_in"),
        mos("xln_l", "out_l", "out_r", "x_l", "vss", "n", "w_ln", "l_lat"),
        mos("xln_r", "out_r", "out_l", "x_r", "vss", "n", "w_ln", "l_lat"),
        mos("xlp_l", "out_l", "out_r", "vddp", "vdd", "p", "w_lp", "l_lat"),
        mos("xlp_r", "out_r", "out_l", "vddp", "vdd", "p", "w_lp", "l_lat"),
        mos("xrst_outl", "out_l", "sae", "vddp", "vdd", "p", "w_rst", "l_rst"),
        mos("xrst_outr", "out_r", "sae", "vddp", "vdd", "p", "w_rst", "l_rst"),
        mos("xrst_xl", "x_l", "sae", "vddp", "vdd", "p", "w_rst", "l_rst"),
        mos("xrst_xr", "x_r", "sae", "vddp", "vdd", "p", "w_rst", "l_rst"),
    ]
    lines += [mos(*device) for device in fixed]
    lines.append(".ends sense_amp")
    return "\n".join(lines)


def fmt(value):
    return f"{value:.6g}"


# cell benches

def cell_circuit(names, vdd):
    """Sources and instances for cells named in names, all on one bl/blb/wl.

    Each cell gets its own bitline ammeters and a pair of switched forcing
    sources on its storage nodes. With ra low, q is held at qb + u, and with
    rb low, qb at q - u, so one sweep of u walks each half of the read
    butterfly along lines of constant q - qb.
    """
    lines = [
        f"vsup vdd 0 {vdd}",
        f"vbl bl 0 dc {vdd} pwl(0 {vdd} {WRITE_DELAY:g} {vdd} {WRITE_DELAY + WRITE_RAMP:g} {WRITE_FLOOR})",
        f"vblb blb 0 {vdd}",
        f"vwl wl 0 {vdd}",
        "vu u 0 0",
    ]
    for name in names:
        lines += [
            f"{name} bl_{name} blb_{name} wl vdd 0 bitcell",
            f"vbl_{name} bl bl_{name} 0",
            f"vblb_{name} blb blb_{name} 0",
            f"ba_{name} fa_{name} 0 v = v({name}.qb) + v(u)",
            f"ra_{name} fa_{name} {name}.q 1e12",
            f"bb_{name} fb_{name} 0 v = v({name}.q) - v(u)",
            f"rb_{name} fb_{name} {name}.qb 1e12",
        ]
    nodeset = " ".join(f"v({name}.q)={vdd} v({name}.qb)=0" for name in names)
    lines.append(f".nodeset {nodeset}")
    return lines


def set_supplies(value):
    return [f"alter {source} dc = {value}" for source in ("vsup", "vbl", "vblb", "vwl")]


def snm_control(names, report_min=False):
    """Read butterfly of every cell at the supply held in $vs.

    The lobes are half the largest difference of q + qb between the two
    curves at equal q - qb. Points where a forced node rises above the
    supply lie beyond a stable point, where the curves part again, so they
    are masked out.
    """
    lines = ["* read butterfly"]
    lines += set_supplies("$vs")
    lines += [f"alter ra_{name} = 1e-3" for name in names]
    lines += [f"dc vu -$vs $vs {SNM_STEP}", "set plot_a = $curplot"]
    for name in names:
        lines += [
            f"let sum_{name} = v({name}.q) + v({name}.qb)",
            f"let q_{name} = v({name}.q)",
        ]
    lines += [f"alter ra_{name} = 1e12" for name in names]
    lines += [f"alter rb_{name} = 1e-3" for name in names]
    lines += [f"dc vu -$vs $vs {SNM_STEP}"]
    lines += [f"alter rb_{name} = 1e12" for name in names]
    lines += ["let top = $vs + 1e-3"]
    for name in names:
        lines += [
            f"let inside = ({{$plot_a}}.q_{name} le top) * (v({name}.qb) le top)",
            f"let split = {{$plot_a}}.sum_{name} - v({name}.q) - v({name}.qb)",
            "let lobe_a = 500 * vecmax(split * inside - 9 * (1 - inside))",
            "let lobe_b = 500 * vecmax(-split * inside - 9 * (1 - inside))",
        ]
        if report_min:
            lines += [
                "let snm = (lobe_a + lobe_b - abs(lobe_a - lobe_b)) / 2",
                'echo "read_snm_mv = $&snm"',
            ]
        else:
            lines += [
                'echo "snm_lobe_a_mv = $&lobe_a"',
                'echo "snm_lobe_b_mv = $&lobe_b"',
            ]
    return lines


def write_control(names, flag_start=True):
    """bl ramps down from the supply with wl and blb high; the trip is the
    highest bl at which q has dropped below qb. A cell that never flips
    reads -9000 mV. Without flag_start, a cell that starts flipped reads
    -9000 mV too.

    The ramp runs as a transient because a DC sweep from a .nodeset start
    was seen to drop a stable cell into the other state at its second
    point, which reads as a trip near the supply.
    """
    lines = ["* write ramp"]
    lines += set_supplies("$vc")
    lines += [f"tran {WRITE_STEP:g} {WRITE_DELAY + WRITE_RAMP:g} 0 {WRITE_STEP:g}"]
    for name in names:
        lines += [
            f"let flipped = v({name}.q) lt v({name}.qb)",
            "let trip = 1000 * vecmax(flipped * v(bl) - 9 * (1 - flipped))",
            "let start = flipped[0]",
        ]
        if flag_start:
            lines.append('echo "write_start_flipped = $&start"')
        else:
            lines.append("let trip = trip * (1 - start) - 9000 * start")
        lines.append('echo "write_trip_mv = $&trip"')
    return lines


def current_control(names):
    """Read current out of blb with q high, then hold leakage with wl low."""
    count = len(names)
    lines = ["* read current"]
    lines += set_supplies("$vc")
    lines += ["op"]
    for name in names:
        lines += [
            f"let held = v({name}.q) gt v({name}.qb)",
            'echo "read_state_ok = $&held"',
            f"let read = 1e6 * i(vblb_{name})",
            'echo "read_current_ua = $&read"',
        ]
    lines += ["* hold leakage", "alter vwl dc = 0", "op"]
    for name in names:
        lines += [
            f"let held = v({name}.q) gt v({name}.qb)",
            'echo "hold_state_ok = $&held"',
        ]
    lines += [
        f"let leak = -1e9 * (i(vsup) + i(vbl) + i(vblb)) / {count}",
        'echo "leakage_na = $&leak"',
    ]
    return lines


def cell_names(count):
    return [f"xc{index}" for index in range(count)]


def candidate_lines(index, variables, values):
    """The first candidate is the deck's own .param set, so it needs no
    reset. Mismatch draws survive alterparam and reset unchanged."""
    lines = [f'echo "candidate = {index}"']
    if index:
        lines += [f"alterparam {name} = {fmt(value)}" for name, value in zip(variables, values)]
        lines.append("reset")
    return lines


def deck_head(title, corner, seed, kit, root):
    return [
        f"* {title}, {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C",
        lib_line(corner, kit, root),
        f".option seed={seed}",
        f".temp {corner.temp:g}",
    ]


def cell_deck(corner, candidates, seed=1, samples=CELL_SAMPLES, kit=KIT, root=None):
    """All candidates at one corner, in one ngspice process."""
    names = cell_names(samples)
    lines = deck_head("cell figures", corner, seed, kit, root)
    lines += [".param " + " ".join(f"{v}={fmt(x)}" for v, x in zip(CELL_VARS, candidates[0]))]
    lines.append(bitcell_subckt())
    lines += cell_circuit(names, fmt(corner.vdd))
    lines += [".control", "set num_threads=1", f"set vc = {fmt(corner.vdd)}"]
    for index, values in enumerate(candidates):
        lines += candidate_lines(index, CELL_VARS, values)
        if not corner.write_only:
            for supply in corner.snm_supplies:
                lines += [f"set vs = {fmt(supply)}"]
                lines += snm_control(names)
            lines += current_control(names)
        lines += write_control(names)
        lines += ["destroy all"]
    lines += ['echo "deck_done = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def snm_bench():
    """Signoff bench: one bitcell, read SNM and write trip at {vdd}."""
    names = ["xcell"]
    lines = ["* read SNM and write trip of one bitcell at the supply {vdd}"]
    lines += cell_circuit(names, "{vdd}")
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        "let supply = v(vdd)",
        "set vs = $&supply",
        "set vc = $&supply",
    ]
    lines += snm_control(names, report_min=True)
    lines += write_control(names, flag_start=False)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# sense amplifier bench

def sense_names(count):
    return [f"xs{index}" for index in range(count)]


def sense_circuit(names, vdd):
    common = vdd - 0.05
    lines = [
        f"vsup vdd 0 {fmt(vdd)}",
        # after the decisions both inputs fall to 0 and come back with sae
        # low, as a bitline does on a write, for the input's charge
        f"vcm cm 0 dc {fmt(common)} pwl(0 {fmt(common)} {SWING_FALL:g} {fmt(common)} "
        f"{SWING_FALL + 0.1e-9:g} 0 {SWING_RISE:g} 0 {SWING_RISE + 0.1e-9:g} {fmt(common)})",
        f"vsae sae 0 pulse(0 {fmt(vdd)} {SAE_RISE:g} 50p 50p 1.8n 10n)",
    ]
    for name in names:
        lines += [
            f"vd_{name} in_{name} cm 0",
            f"{name} in_{name} cm sae q_{name} vdd vdd 0 sense_amp",
        ]
    # every amplifier starts from q low, as after reading a 0, so that any
    # shift the output latch's state gives shows in the offset mean
    states = " ".join(f"v(q_{name})=0 v({name}.q_n)={fmt(vdd)}" for name in names)
    lines.append(f".nodeset {states}")
    return lines


def offset_search(names, settle=SENSE_SETTLE, step=SENSE_STEP):
    """Bisection on each amplifier's own input step, all amplifiers per
    transient. out_l falls when bl is above blb by more than the offset.
    Leaves each amplifier's bounds in lo_NAME and hi_NAME, in volts."""
    settle = f"{settle:g}"
    lines = []
    lines += [f"set lo_{name} = -{SENSE_RANGE}" for name in names]
    lines += [f"set hi_{name} = {SENSE_RANGE}" for name in names]
    for _ in range(SENSE_STEPS):
        for name in names:
            lines += [
                f"let mid = ($lo_{name} + $hi_{name}) / 2",
                f"set mid_{name} = $&mid",
                f"alter vd_{name} dc = $mid_{name}",
            ]
        lines += [f"tran {step:g} {settle} 0 {step:g}"]
        for name in names:
            final = "length(time) - 1"
            lines += [
                f"let won = v({name}.out_l)[{final}] lt v({name}.out_r)[{final}]",
                f"let low = won * ($lo_{name}) + (1 - won) * ($mid_{name})",
                f"let high = won * ($mid_{name}) + (1 - won) * ($hi_{name})",
                f"set lo_{name} = $&low",
                f"set hi_{name} = $&high",
            ]
        lines += ["destroy all"]
    return lines


def sense_control(names, vdd):
    """Offset of each amplifier, then its decision time and the energies."""
    half = fmt(vdd / 2)
    lines = offset_search(names)
    for name in names:
        lines += [
            f"let offset = 500 * ($lo_{name} + $hi_{name})",
            'echo "sa_offset_mv = $&offset"',
            f"let drive = ($hi_{name}) + {SENSE_OVERDRIVE}",
            f"alter vd_{name} dc = $&drive",
        ]
    lines += ["* decision time", f"tran {SENSE_STEP:g} {DECISION_STOP:g} 0 {SENSE_STEP:g}",
              "* charge that the sae edge draws, each amplifier",
              f"meas tran sae_charge integ i(vsae) from=0 to={SAE_RISE + 0.3e-9:g}",
              f"let energy = -1e15 * sae_charge * {fmt(vdd)} / {len(names)}",
              'echo "sae_energy_fj = $&energy"']
    # Decision time runs to the SR latch's q, not to out_l alone: the losing
    # output dips with the winner before the latch PMOS restore it, and q
    # moves only once it has recovered past the buffer's threshold.
    for name in names:
        lines += [
            f"let above = v(q_{name}) gt {half}",
            "let decided = vecmin(time + 1 - above)",
            f"let delay = 1e12 * (decided - {SAE_RISE:g} - 25e-12)",
            'echo "sa_decision_ps = $&delay"',
        ]
    lines += ["destroy all",
              f"tran {SENSE_STEP:g} {SWING_RISE + 0.5e-9:g} 0 {SENSE_STEP:g}",
              "* charge that a read draws from the supply, each amplifier: the",
              "* decision, in which the winning side's latch PMOS restore it, and the",
              "* whole reset after it, to the end of the run: long reset devices",
              "* are still recharging the internal nodes a nanosecond after sae falls",
              f"meas tran read_charge integ i(vsup) from=0 to={SWING_RISE + 0.5e-9:g}",
              f"let energy = -1e15 * read_charge * {fmt(vdd)} / {len(names)}",
              'echo "read_energy_fj = $&energy"',
              "* charge that one input draws as its bitline is restored after a write",
              f"meas tran input_charge integ i(vcm) from={SWING_RISE:g} to={SWING_RISE + 0.5e-9:g}",
              f"let energy = -1e15 * input_charge * {fmt(vdd)} / {2 * len(names)}",
              'echo "input_energy_fj = $&energy"',
              "destroy all"]
    return lines


def sense_deck(corner, candidates, seed=1, samples=SENSE_SAMPLES, kit=KIT, root=None):
    names = sense_names(samples)
    lines = deck_head("sense amplifier offset", corner, seed, kit, root)
    lines += [".param " + " ".join(f"{v}={fmt(x)}" for v, x in zip(SENSE_VARS, candidates[0]))]
    lines.append(sense_amp_subckt())
    lines += sense_circuit(names, corner.vdd)
    lines += [".control", "set num_threads=1"]
    for index, values in enumerate(candidates):
        lines += candidate_lines(index, SENSE_VARS, values)
        lines += sense_control(names, corner.vdd)
    lines += ['echo "deck_done = 1"', ".endc", ".end"]
    return "\n".join(lines) + "\n"
