"""The row on transistors: a reduced row, its double-sampled conversion and the figures read
from it.

The reduced row keeps the row's shared part, its wiring (eight sections of the ramp line, the
columns' bias and reference lines and the vdda and vssa straps, fed at both ends) and sixteen
transistor columns in three groups: at the head end, mid-row and the far end. The other 240
columns are scaled copies of the column, one on each section's tap, so the line and the rails
carry their load, their kicks, their current and their tails' bias load. Every copy and group,
the head and the driver draw from the one vdda through a 0 V meter of its own.
"""

import math

from benches.spicerun import ROOT, SpiceError, deck_text

CYCLE = 10e-9
# phases of the row control, as in rtl/inuslope_row.sv
AUTO_ZERO_CYCLES = 64
HOLD_CYCLES = 4
RELEASE_CYCLES = 32
LEAD_CYCLES = 8
RESET_COUNTS = 64
MID_RESET_CYCLES = 32
SIGNAL_COUNTS = 1024

COLUMNS = 256
SECTIONS = 8
PER_SECTION = COLUMNS // SECTIONS
# transistor columns in groups (name, tap, columns): at the first tap, mid-row, where the rails
# rise most, and at the last tap, on the far pins. Each group's columns are taken from its
# section's 32, whose copy stands for the rest. A group at tap 0, on the head's own outputs,
# stalled the solver: 20 ns of a row took over a minute against 13 s at tap 1.
GROUPS = (("first", 1, 6), ("mid", SECTIONS // 2, 5), ("last", SECTIONS, 5))
REAL_COLUMNS = sum(count for _, _, count in GROUPS)
# the control in d_cosim takes eight comparators: the reduced row's last eight columns
CONTROL_COLUMNS = 8
TAIL_UNITS = ("xmt1", "xmt2", "xmt3", "xmt4")
RESULT_BITS = 11
LSB_V = 0.8 / 1024
RESET_LEVEL = 1.2
LEVELS = ("cells/inuslope_array.sp", "benches/column_copies.sp")

# the clock's rising edges are 5 ns + n x 10 ns; START is sampled at edge 4 and reaches the
# phase flops through its synchroniser at edge 6
FIRST_EDGE = 5e-9
START_EDGE_INDEX = 6
READ_LEAD_CYCLES = 4
READ_STEP_CYCLES = 2

# Longest time step of a row. Against 0.5 ns, a 2 ns step moves every column's crossing-time
# result by the same 0.03 to 0.05 LSB (dark and bright rows at tt) in half the time. The
# array bench's mismatch samples and the first-row bench take it: the spread across columns
# and the difference of two rows moved by under 0.001 LSB. The crosstalk bench does not: at
# 2 ns its figure fell from 0.045 to 0.015 LSB, since the longer step misses the kicks.
ROW_STEP = "0.5n"
DIFFERENCE_STEP = "2n"


def phase_edges(start_index=START_EDGE_INDEX):
    """Times of the row's phase boundaries, each on a rising clock edge, for a row that the
    phase flops start at edge start_index."""
    edges = {}
    index = start_index
    for name, cycles in (("az", 0), ("hold_r", AUTO_ZERO_CYCLES),
                         ("ramp_r", RELEASE_CYCLES), ("mid", LEAD_CYCLES + RESET_COUNTS),
                         ("hold_s", MID_RESET_CYCLES), ("ramp_s", HOLD_CYCLES),
                         ("done", LEAD_CYCLES + SIGNAL_COUNTS),
                         ("read", READ_LEAD_CYCLES),
                         ("end", CONTROL_COLUMNS * READ_STEP_CYCLES + 2)):
        index += cycles
        edges[name] = FIRST_EDGE + index * CYCLE
    return edges


def step_input(move_at):
    """An input at the reset level that falls by its level in the hold at move_at."""
    def waveform(level):
        return (f"pwl(0 {RESET_LEVEL} {move_at:.6g} {RESET_LEVEL} {move_at + 100e-12:.6g} "
                f"{RESET_LEVEL - level:.6f})")
    return waveform


def group_columns():
    """{group name: its transistor columns}, in the order of GROUPS."""
    groups, first = {}, 0
    for name, _, count in GROUPS:
        groups[name] = list(range(first, first + count))
        first += count
    return groups


def group_tap(name):
    return {group: tap for group, tap, _ in GROUPS}[name]


def section_copies():
    """{section: columns its copy stands for}: 32 less the transistor columns taken from it."""
    copies = {k: PER_SECTION for k in range(1, SECTIONS + 1)}
    for _, tap, count in GROUPS:
        copies[tap] -= count
    return copies


def line_nodes():
    """The row's wiring at its taps, in row_line's port order."""
    return [f"{net}{tap}" for tap in range(SECTIONS + 1)
            for net in ("vdda", "vssa", "line", "nbc", "vrefc")]


def rails(supply="{vdd}", ground_offset=0.0):
    """One vdda and one vssa, each fed at both ends of the row through a 0 V meter; the far
    end's ground may sit ground_offset volts above the head's, as a chip's grid may leave it."""
    return [f"Vdda vdda 0 {supply}",
            "Vfeed_head vdda vdda0 0", f"Vfeed_end vdda vdda{SECTIONS} 0",
            "Vgnd_head vssa0 0 0", f"Vgnd_end vssa{SECTIONS} 0 {ground_offset:g}"]


def head(rst="ramp_rst"):
    """The row's shared part at the head end, its own part and the driver metered apart."""
    return ["Vm_head vdda0 vdda_head 0", "Vm_driver vdda0 vdda_driver 0",
            f"Xhead vdda_head vdda_driver vssa0 iref vref {rst} t5 t4 t3 t2 t1 t0 sum ramp ramp "
            "line0 nbc0 vrefc0 row_head",
            _wrapped("Xrow ", line_nodes() + ["row_line"])]


def meters():
    """The 0 V meters of the reduced row, each as (name, what it feeds)."""
    return ([("vfeed_head", "head end"), ("vfeed_end", "far end"), ("vm_head", "head"),
             ("vm_driver", "driver")]
            + [(f"vm_copies{k}", f"copy {k}") for k in section_copies()]
            + [(f"vm_{name}", f"group {name}") for name, _, _ in GROUPS])


def tail_probes():
    """{name: expression of one column's tail current}, for each transistor column and each
    section's copy (its units' current over the columns it stands for)."""
    probes = {}
    for column in range(REAL_COLUMNS):
        probes[f"tail_c{column}"] = " + ".join(
            f"@m.xcol{column}.xcore.{unit}.msky130_fd_pr__nfet_01v8[id]" for unit in TAIL_UNITS)
    for section, copies in section_copies().items():
        units = " + ".join(f"@m.xcopies{section}.{unit}.msky130_fd_pr__nfet_01v8[id]"
                           for unit in TAIL_UNITS)
        probes[f"tail_s{section}"] = f"({units}) / {copies}"
    # the head's four sense units, which the column bias's loop holds at 10 uA: one column's
    # tail as the head sets it
    probes["tail_head"] = " + ".join(f"@m.xhead.xcbias.xms{unit}.msky130_fd_pr__nfet_01v8[id]"
                                     for unit in range(1, 5))
    return probes


def _vin_source(name, node, waveform, resistance="5k", capacitance="1p"):
    return [f"Vin_{name} vsrc_{name} 0 {waveform}",
            f"Rcol_{name} vsrc_{name} {node} {resistance}",
            f"Ccol_{name} {node} 0 {capacitance}"]


def fixture(inputs, others, waveform):
    """The reduced row's columns and their inputs.

    `inputs` are the transistor columns' inputs in volts below the reset level, `others` that
    of every scaled copy (a flat scene behind the transistor columns), and waveform(level)
    gives an input's source. Each copy's input stands for its columns' lines in parallel.
    """
    if len(inputs) != REAL_COLUMNS:
        raise SpiceError(f"{len(inputs)} inputs for {REAL_COLUMNS} transistor columns")
    lines = []
    for k, copies in section_copies().items():
        name = f"copies{k}"
        lines += _vin_source(name, f"vin_{name}", waveform(others), f"{5e3 / copies:.6g}",
                             f"{copies}p")
        lines += [f"Vm_{name} vdda{k} vdda_{name} 0",
                  f"X{name} vdda_{name} vssa{k} iref nbc{k} vrefc{k} vin_{name} line{k} az "
                  f"cmpx{k} column_x{copies}"]
    for name, columns in group_columns().items():
        tap = group_tap(name)
        lines.append(f"Vm_{name} vdda{tap} vdda_{name} 0")
        for column in columns:
            lines += _vin_source(f"c{column}", f"vin{column}", waveform(inputs[column]))
            lines.append(f"Xcol{column} vdda_{name} vssa{tap} iref nbc{tap} vrefc{tap} "
                         f"vin{column} line{tap} az cmp{column} comparator")
            lines.append(f"Ccmp{column} cmp{column} 0 10f")
    return lines


def _pin(name, waveform):
    return [f"V{name} {name}_src 0 {waveform}", f"R{name} {name}_src {name} 100",
            f"C{name} {name} 0 10f"]


def _read_waveform(edges, bit):
    """rd_col bit `bit` stepping through the control's columns after done, one step every two
    cycles."""
    high = {0: "0", 1: "{vddd}"}
    points = ["0 0"]
    level = 0
    for column in range(CONTROL_COLUMNS):
        value = (column >> bit) & 1
        if value != level:
            at = edges["read"] + column * READ_STEP_CYCLES * CYCLE + 2e-9
            points += [f"{at:.6g} {high[level]}", f"{at + 100e-12:.6g} {high[value]}"]
            level = value
    return _wrapped("pwl(", points) + ")"


def _wrapped(first, words, width=8):
    lines = [first + " ".join(words[:width])]
    lines += ["+ " + " ".join(words[start:start + width]) for start in range(width, len(words), width)]
    return "\n".join(lines)


def full_row(inputs, move_at):
    """The row's 256 columns on transistors, as the array top wires them, its supply pins at
    both ends on the bench's rails."""
    if len(inputs) != COLUMNS:
        raise SpiceError(f"{len(inputs)} inputs for {COLUMNS} columns")
    lines = []
    for column, level in enumerate(inputs):
        lines += _vin_source(f"c{column}", f"vin{column}", step_input(move_at)(level))
        lines.append(f"Ccmp{column} cmp{column} 0 10f")
    ports = ([f"vin{column}" for column in range(COLUMNS)]
             + [f"cmp{column}" for column in range(COLUMNS)])
    lines.append(_wrapped(f"Xarray vdda0 vssa0 vdda{SECTIONS} vssa{SECTIONS} iref vref t5 t4 t3 t2 "
                          "t1 t0 az ramp_rst ramp ",
                          ports + ["inuslope_array"]))
    return lines


OUTPUTS = ["az", "ramp_rst", "hold", "done", "row_valid", "dout_under", "dout_over"] + [
    f"d{bit}" for bit in reversed(range(RESULT_BITS))]


def logic(root, read, rst_n, start, read_waveforms):
    """The row control in d_cosim with its clock, its pins and their bridges. It takes the
    comparators of the columns in `read`, and RST_N, START and the RD_COL bits (least
    significant first) from the given waveforms."""
    lines = []
    lines += _pin("rst_n", rst_n)
    lines += _pin("start", start)
    lines += _pin("settle", "0")
    for bit, waveform in enumerate(read_waveforms):
        lines += _pin(f"rd{bit}", waveform)
    select = len(read_waveforms)
    reads = " ".join(f"rd{bit}" for bit in reversed(range(select)))
    digital_reads = " ".join(f"drd{bit}" for bit in reversed(range(select)))
    cmp_nodes = " ".join(f"cmp{column}" for column in reversed(read))
    digital_cmp = " ".join(f"dcmp{column}" for column in reversed(read))
    # The clock reaches only the control, a digital model, so it comes from a digital
    # oscillator: an analog clock source costs the solver a breakpoint at every edge, and a
    # row's 1,200 cycles then take three times as long.
    lines += [
        "Vclock_rate clock_rate 0 1",
        "Aclock clock_rate dclk clock",
        ".model clock d_osc cntl_array=[0 2] freq_array=[100meg 100meg] duty_cycle=0.5 "
        "init_phase=0 rise_delay=100p fall_delay=100p",
        _wrapped("Ain [", f"rst_n start settle {reads} {cmp_nodes}".split()) + "]",
        _wrapped("+ [", f"drst_n dstart dsettle {digital_reads} {digital_cmp}".split()) + "] pin_in",
        ".model pin_in adc_bridge in_low={0.35*vddd} in_high={0.65*vddd} rise_delay=100p "
        "fall_delay=100p",
        _wrapped("Actrl [", f"dclk drst_n dstart dsettle {digital_reads} {digital_cmp}".split()) + "]",
        "+ [" + " ".join("x" + name for name in OUTPUTS) + "] row",
        f".model row d_cosim simulation=\"{root}/build/row\" delay=100p",
        "Aout [" + " ".join("x" + name for name in OUTPUTS) + "]",
        "+ [" + " ".join(OUTPUTS) + "] pin_out",
        ".model pin_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p "
        "t_fall=100p",
    ]
    lines += [f"Cl_{name} {name} 0 10f" for name in OUTPUTS]
    return lines


def control_columns(columns):
    """The columns whose comparators the control takes: the last eight."""
    return range(columns - CONTROL_COLUMNS, columns)


def deck(code, inputs, others, root, stop=None, measured=None, max_step=ROW_STEP,
         waves=False, tails=False, ground_offset=0.0, first_point=False):
    """Body of one double-sampled row: control in d_cosim, the row, measures.

    Sixteen inputs make the reduced row and 256 the whole one. The control always takes the
    last eight columns, since ngspice's d_cosim fails with the 268 inputs of a whole row's, so
    the other columns are read from their crossing times only. A row with a stop time ends
    there and measures only the crossings of the `measured` columns (every column by
    default). max_step is the longest time step of the transient. A reduced row with `waves`
    writes the line at each group's tap, and with `tails` prints the tail current of each
    transistor column and each copy before the signal ramp and at done. A row with
    `first_point` saves every node and writes the transient's first point, the .ic lines held,
    to first.raw, and ends there.
    """
    columns = len(inputs)
    whole = columns == COLUMNS
    edges = phase_edges()
    read = control_columns(columns)
    move_at = edges["mid"] + 5 * CYCLE
    lines = rails(ground_offset=ground_offset)
    lines += [
        "Iref vdda iref 10u",
        "Rref_shunt vdda iref 1g",
        "Vref vref_src 0 1.2",
        "Rref vref_src vref 1k",
    ]
    for bit in reversed(range(6)):
        lines += [f"Vt{bit} t{bit}s 0 {{{code >> bit & 1}*vdd}}", f"Rt{bit} t{bit}s t{bit} 1k"]
    if whole:
        lines += full_row(inputs, move_at)
    else:
        lines += head()
        lines += fixture(inputs, others, step_input(move_at))

    lines += logic(root, read, "pwl(0 0 15n 0 15.1n {vddd})",
                   "pwl(0 0 41n 0 41.1n {vddd} 51n {vddd} 51.1n 0)",
                   [_read_waveform(edges, bit)
                    for bit in range((CONTROL_COLUMNS - 1).bit_length())])

    # the cosim library gives no outputs at the operating point, which leaves the columns'
    # switches half on; start from the reset state of a row instead
    prefix = "xarray." if whole else ""
    lines.append(f".ic v(ramp)=1.2 v({prefix}sum)=1.2 " +
                 " ".join(f"v({prefix}line{k})=1.2" for k in range(SECTIONS + 1)))
    gates = [f"v({prefix}xcol{column}.xcore.{gate})=1.2" for column in range(columns)
             for gate in ("gv", "gr")]
    if not whole:
        gates += [f"v(xcopies{k}.{gate})=1.2" for k in range(1, SECTIONS + 1)
                  for gate in ("gv", "gr")]
    for start in range(0, len(gates), 8):
        lines.append(".ic " + " ".join(gates[start:start + 8]))
    meter_names = ["vfeed_head", "vfeed_end"] if whole else [name for name, _ in meters()]
    saved = [f"cmp{column}" for column in range(columns)] + OUTPUTS
    saved += [f"i({name})" for name in meter_names]
    if waves and not whole:
        saved += [f"line{group_tap(name)}" for name, _, _ in GROUPS]
    if tails and not whole:
        saved += [probe for expression in tail_probes().values()
                  for probe in expression.replace("(", " ").replace(")", " ").split()
                  if probe.startswith("@")]
    if first_point:
        return "\n".join(lines + [".options method=gear reltol=1e-4 klu", ".control",
                                   "set xtrtol=7", f"tran {max_step} {max_step}",
                                   "set filetype=ascii", "write first.raw",
                                   "let points = length(time)",
                                   "echo \"first_point_steps = $&points\"", ".endc"])
    lines += [
        ".csparam vhalf = {0.5*vddd}",
        ".csparam chalf = {0.5*vdd}",
        ".options method=gear reltol=1e-4 klu",
        _wrapped(".save ", saved),
    ]
    lines += _control(edges, stop, measured, columns, read, max_step, meter_names,
                      waves and not whole, tails and not whole)
    return "\n".join(lines)


def row_deck(corner, title, code, inputs_lsb, others_lsb, stop=None, measured=None,
             max_step=ROW_STEP, waves=False, tails=False, ground_offset=0.0):
    """Deck of one double-sampled row, its inputs and the copies' in LSB below the reset
    level; the rest as for `deck`."""
    inputs = [level * LSB_V for level in inputs_lsb]
    body = deck(code, inputs, others_lsb * LSB_V, ROOT, stop, measured, max_step, waves, tails,
                ground_offset)
    return deck_text(corner, title, body, LEVELS)


def _control(edges, stop=None, measured=None, columns=REAL_COLUMNS,
             read=range(CONTROL_COLUMNS), max_step=ROW_STEP, meter_names=(), waves=False,
             tails=False):
    end = stop or edges["end"]
    lines = [".control", "* the xspice default of trtol = 1 triples the run time, and moves no crossing by",
             "* more than 0.002 cycles", "set xtrtol=7", f"tran {max_step} {end:.7g}", "",
             "* measure: ramp starts",
             "* a failed measure keeps its old value, so preset each one and check it",
             "let t_ramp_r = -1", "let t_ramp_s = -1",
             "meas tran t_ramp_r when v(ramp_rst)=vhalf fall=1",
             "meas tran t_ramp_s when v(ramp_rst)=vhalf fall=2",
             "if (t_ramp_r > 0) & (t_ramp_s > t_ramp_r)",
             "  echo \"t_ramp_r = $&t_ramp_r\"",
             "  echo \"t_ramp_s = $&t_ramp_s\"",
             "end", "",
             "* measure: crossings, in ns after each ramp's start",
             "if t_ramp_s > t_ramp_r",
             f"  let r_end = {edges['mid'] + 2 * CYCLE:.7g}",
             f"  let s_end = {end - 1e-12:.7g}"]
    for column in range(columns) if measured is None else measured:
        for kind, start, stop_name in (("r", "t_ramp_r", "r_end"), ("s", "t_ramp_s", "s_end")):
            lines += [
                "  let t_cross = -1",
                f"  meas tran t_cross when v(cmp{column})=chalf rise=1 from=$&{start} "
                f"to=$&{stop_name}",
                "  if t_cross > 0",
                f"    let delay = (t_cross - {start}) / 1n",
                f"    echo \"cross_{kind}_{column}_ns = $&delay\"",
                "  end",
            ]
    lines.append("end")
    if waves:
        lines += ["", "* the line at each group's tap, for the ramp's figures in a deciding row"]
        lines += [f"wrdata line_{name}.txt v(line{group_tap(name)}) v(ramp_rst)"
                  for name, _, _ in GROUPS]
    if tails:
        lines += ["", "* tail currents, in the hold before the signal ramp and at done"]
        for instant, at in (("hold", edges["ramp_s"] - 2 * CYCLE),
                            ("done", edges["done"] - 2 * CYCLE)):
            for name, expression in tail_probes().items():
                lines += [f"let tail = {expression}", "let value = -1",
                          f"meas tran value find tail at={at:.6g}",
                          "if value > 0", "  let value = value * 1e6",
                          f"  echo \"{name}_{instant}_ua = $&value\"", "end"]
    if stop:
        return lines + [".endc"]
    lines += ["", "* measure: readout"]
    for step, column in enumerate(read):
        at = edges["read"] + (step * READ_STEP_CYCLES + 1.5) * CYCLE
        lines += [f"let misses = 0", "let value = 0", "let weight = 1"]
        lines += [f"foreach bit {' '.join(f'd{bit}' for bit in range(RESULT_BITS))}",
                  "  let level = -1",
                  f"  meas tran level find v($bit) at={at:.6g}",
                  "  if level lt 0",
                  "    let misses = misses + 1",
                  "  end",
                  "  let value = value + weight * (level gt vhalf)",
                  "  let weight = 2 * weight",
                  "end"]
        for flag in ("dout_under", "dout_over", "row_valid"):
            lines += ["let level = -1", f"meas tran level find v({flag}) at={at:.6g}",
                      "if level lt 0", "  let misses = misses + 1", "end",
                      f"let {flag}_bit = level gt vhalf"]
        lines += ["if misses = 0",
                  f"  echo \"dout_{column} = $&value\"",
                  f"  echo \"under_{column} = $&dout_under_bit\"",
                  f"  echo \"over_{column} = $&dout_over_bit\"",
                  f"  echo \"valid_{column} = $&row_valid_bit\"",
                  "end"]
    lines += ["", "* measure: supply currents through the meters"]
    for name in meter_names:
        lines += [f"let idd = i({name})", "let mean = -1e9",
                  f"meas tran mean avg idd from={edges['az']:.6g} to={edges['done']:.6g}",
                  "if mean > -1e9", "  let mean = mean * 1e6", f"  echo \"{name}_ua = $&mean\"",
                  "end"]
    lines.append(".endc")
    return lines


def lag_lsb(first, last):
    """How far the last column's ramp lags the first's, from their model terms: the times at
    which their best-fit lines pass one level, times the slope."""
    delay = last["t_start"] - first["t_start"] + (last["vref"] - first["vref"]) / last["slope"]
    return delay * last["slope"] / LSB_V


def signed(value):
    """An 11-bit two's complement readout as an integer."""
    number = int(value)
    if number != value or not 0 <= number < 1 << RESULT_BITS:
        raise SpiceError(f"readout {value} is not an {RESULT_BITS}-bit word")
    return number - (1 << RESULT_BITS) if number >= 1 << (RESULT_BITS - 1) else number


def crossings(figures, columns=range(REAL_COLUMNS)):
    """Per column, the signal crossing less the reset crossing, each counted from its ramp's
    start edge, in clock cycles, which are codes at the nominal slope."""
    values = []
    for column in columns:
        names = [f"cross_r_{column}_ns", f"cross_s_{column}_ns"]
        missing = [name for name in names if name not in figures]
        if missing:
            raise SpiceError(f"column {column}: no {', '.join(missing)}")
        reset, signal = (figures[name] for name in names)
        values.append((signal - reset) * 1e-9 / CYCLE)
    return values


def row_results(figures, read=range(REAL_COLUMNS)):
    """Per column read out: code (S - R), flags, and the crossing-time result."""
    results = []
    for column, crossing in zip(read, crossings(figures, read)):
        names = [f"{kind}_{column}" for kind in ("dout", "under", "over", "valid")]
        missing = [name for name in names if name not in figures]
        if missing:
            raise SpiceError(f"column {column}: no {', '.join(missing)}")
        dout, under, over, valid = (figures[name] for name in names)
        if valid != 1:
            raise SpiceError(f"column {column} read before the row was valid")
        results.append({"code": signed(dout), "under": int(under), "over": int(over),
                        "crossing": crossing})
    return results


def spread(values):
    """Sample standard deviation."""
    values = list(values)
    if len(values) < 2:
        raise SpiceError("a spread needs two values or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def worst_gap(results):
    """Largest distance between a column's code and its crossing-time result."""
    return max(abs(result["code"] - result["crossing"]) for result in results)


def worst_error(results, expected):
    """Largest distance between a column's code and the result expected of its input."""
    return max(abs(result["code"] - value) for result, value in zip(results, expected))


def shading(values, excluded=()):
    """Largest difference of a group's mean result from the mean of the groups' means, from
    {column: result}, leaving out the `excluded` columns (scenes inside the row)."""
    means = []
    for name, columns in group_columns().items():
        missing = [column for column in columns if column not in values]
        if missing:
            raise SpiceError(f"no result of column {missing[0]}")
        kept = [values[column] for column in columns if column not in excluded]
        if not kept:
            raise SpiceError(f"group {name} has no column left")
        means.append(sum(kept) / len(kept))
    centre = sum(means) / len(means)
    return max(abs(mean - centre) for mean in means)


def tail_spread(figures, instant):
    """Worst difference, in %, of a section's tail current from that of the columns at the
    first tap, nearest the head (the first group), over every section's copy and the other
    groups, at one instant ("hold" or "done")."""
    def value(name):
        key = f"{name}_{instant}_ua"
        if key not in figures:
            raise SpiceError(f"no {key}")
        if figures[key] <= 0:
            raise SpiceError(f"{key} is not a current: {figures[key]}")
        return figures[key]

    groups = {name: sum(value(f"tail_c{column}") for column in columns) / len(columns)
              for name, columns in group_columns().items()}
    head_side = groups.pop("first")
    sites = list(groups.values()) + [value(f"tail_s{k}") for k in section_copies()]
    return max(abs(100 * (site / head_side - 1)) for site in sites)
