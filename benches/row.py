"""The row on transistors: a reduced row, its double-sampled conversion and the figures read
from it.

The reduced row keeps the row's shared part, its eight line sections and eight transistor
columns at the far end. The other 248 columns are scaled copies of the column, one on each
section's tap, so the line carries their load, their kicks and their tails' bias load.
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
REAL_COLUMNS = 8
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
                         ("end", REAL_COLUMNS * READ_STEP_CYCLES + 2)):
        index += cycles
        edges[name] = FIRST_EDGE + index * CYCLE
    return edges


def step_input(move_at):
    """An input at the reset level that falls by its level in the hold at move_at."""
    def waveform(level):
        return (f"pwl(0 {RESET_LEVEL} {move_at:.6g} {RESET_LEVEL} {move_at + 100e-12:.6g} "
                f"{RESET_LEVEL - level:.6f})")
    return waveform


def _vin_source(name, node, waveform, resistance="5k", capacitance="1p"):
    return [f"Vin_{name} vsrc_{name} 0 {waveform}",
            f"Rcol_{name} vsrc_{name} {node} {resistance}",
            f"Ccol_{name} {node} 0 {capacitance}"]


def fixture(inputs, others, waveform, supply="vdda_col"):
    """The reduced row's columns and their inputs.

    `inputs` are the real columns' inputs in volts below the reset level, `others` that of
    every scaled copy (a flat scene behind the real columns), and waveform(level) gives an
    input's source. Each copy's input stands for its columns' lines in parallel.
    """
    if len(inputs) != REAL_COLUMNS:
        raise SpiceError(f"{len(inputs)} inputs for {REAL_COLUMNS} transistor columns")
    lines = [f"Xs{k} 0 line{k - 1} line{k} nbc{k - 1} nbc{k} vrefc{k - 1} vrefc{k} row_section"
              for k in range(1, SECTIONS + 1)]
    for k in range(1, SECTIONS + 1):
        copies = PER_SECTION if k < SECTIONS else PER_SECTION - REAL_COLUMNS
        name = f"copies{k}"
        lines += _vin_source(name, f"vin_{name}", waveform(others), f"{5e3 / copies:.6g}",
                             f"{copies}p")
        lines.append(f"Xcopies{k} {supply} 0 iref nbc{k} vrefc{k} vin_{name} line{k} az "
                     f"cmpx{k} column_x{copies}")
    for column, level in enumerate(inputs):
        lines += _vin_source(f"c{column}", f"vin{column}", waveform(level))
        lines.append(f"Xcol{column} {supply} 0 iref nbc{SECTIONS} vrefc{SECTIONS} vin{column} "
                     f"line{SECTIONS} az cmp{column} comparator")
        lines.append(f"Ccmp{column} cmp{column} 0 10f")
    return lines


def _pin(name, waveform):
    return [f"V{name} {name}_src 0 {waveform}", f"R{name} {name}_src {name} 100",
            f"C{name} {name} 0 10f"]


def _read_waveform(edges, bit):
    """rd_col bit `bit` stepping through the columns after done, one step every two cycles."""
    high = {0: "0", 1: "{vddd}"}
    points = ["0 0"]
    level = 0
    for column in range(REAL_COLUMNS):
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
    """The row's 256 columns on transistors, as the array top wires them."""
    if len(inputs) != COLUMNS:
        raise SpiceError(f"{len(inputs)} inputs for {COLUMNS} columns")
    lines = []
    for column, level in enumerate(inputs):
        lines += _vin_source(f"c{column}", f"vin{column}", step_input(move_at)(level))
        lines.append(f"Ccmp{column} cmp{column} 0 10f")
    ports = ([f"vin{column}" for column in range(COLUMNS)]
             + [f"cmp{column}" for column in range(COLUMNS)])
    lines.append(_wrapped("Xarray vdda 0 iref vref t5 t4 t3 t2 t1 t0 az ramp_rst ramp ",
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


def deck(code, inputs, others, root, stop=None, measured=None, max_step=ROW_STEP):
    """Body of one double-sampled row: control in d_cosim, the row, measures.

    Eight inputs make the reduced row and 256 the whole one. The control always takes the
    last eight columns, since ngspice's d_cosim fails with the 268 inputs of a whole row's, so
    the whole row reads its other columns from their crossing times only. A row with a stop
    time ends there and measures only the crossings of the `measured` columns (every column
    by default). max_step is the longest time step of the transient.
    """
    columns = len(inputs)
    whole = columns == COLUMNS
    edges = phase_edges()
    read = range(columns - REAL_COLUMNS, columns)
    move_at = edges["mid"] + 5 * CYCLE
    lines = ["Vdda vdda 0 {vdd}"]
    if not whole:
        lines += ["Vdda_line vdda_line 0 {vdd}", "Vdda_col vdda_col 0 {vdd}"]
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
        lines.append("Xhead vdda vdda_line 0 iref vref ramp_rst t5 t4 t3 t2 t1 t0 sum ramp ramp "
                     "line0 nbc0 vrefc0 row_head")
        lines += fixture(inputs, others, step_input(move_at))

    lines += logic(root, read, "pwl(0 0 15n 0 15.1n {vddd})",
                   "pwl(0 0 41n 0 41.1n {vddd} 51n {vddd} 51.1n 0)",
                   [_read_waveform(edges, bit) for bit in range((REAL_COLUMNS - 1).bit_length())])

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
    lines += [
        ".csparam vhalf = {0.5*vddd}",
        ".csparam chalf = {0.5*vdd}",
        ".options method=gear reltol=1e-4 klu",
        _wrapped(".save ", [f"cmp{column}" for column in range(columns)] + OUTPUTS
                 + ["i(vdda)"] + ([] if whole else ["i(vdda_line)", "i(vdda_col)"])),
    ]
    lines += _control(edges, stop, measured, columns, read, max_step)
    return "\n".join(lines)


def row_deck(corner, title, code, inputs_lsb, others_lsb, stop=None, measured=None,
             max_step=ROW_STEP):
    """Deck of one double-sampled row, its inputs and the copies' in LSB below the reset
    level; the rest as for `deck`."""
    inputs = [level * LSB_V for level in inputs_lsb]
    body = deck(code, inputs, others_lsb * LSB_V, ROOT, stop, measured, max_step)
    return deck_text(corner, title, body, LEVELS)


def _control(edges, stop=None, measured=None, columns=REAL_COLUMNS,
             read=range(REAL_COLUMNS), max_step=ROW_STEP):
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
    lines += ["", "* measure: supply current"]
    for supply in ("vdda", "vdda_line", "vdda_col") if columns == REAL_COLUMNS else ("vdda",):
        lines += [f"let idd = -i({supply})", "let mean = -1",
                  f"meas tran mean avg idd from={edges['az']:.6g} to={edges['done']:.6g}",
                  "if mean > 0", "  let mean = mean * 1e6", f"  echo \"{supply}_ua = $&mean\"",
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
