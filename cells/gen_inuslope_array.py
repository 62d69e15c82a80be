#!/usr/bin/env python3
"""Types out cells/inuslope_array.sp: the row's shared part, its line sections and 256 columns."""

from pathlib import Path

COLUMNS = 256
SECTIONS = 8
PER_SECTION = COLUMNS // SECTIONS
SECTION_UM = 640
STRAP_UM = 40
# the row's wiring at its taps: rails, ramp line, column bias and reference, head end first
LINE_PORTS = [f"{net}{tap}" for tap in range(SECTIONS + 1)
              for net in ("vdda", "vssa", "line", "nbc", "vrefc")]

HEAD = """\
* inuslope row analog top: one ramp for {columns} columns, typed out by cells/gen_inuslope_array.py

* one 640 um section of the ramp line, the columns' bias and reference lines and the rails
* ramp line: met4, 3 um wide, 0.047 ohm/sq, 8.4 aF/um2 and 36.7 aF/um to substrate
* bias line: met2, 1 um wide, 0.125 ohm/sq
* reference line: met2, 4 um wide, so the far columns end auto-zero within 1 mV of the near ones
* vdda and vssa: met5 straps, {strap_um} um wide, on the kit's metal model, so they follow the
* resistance corners and the temperature (about 3.5 ohm end to end at tt). Fed at both ends,
* the row's 3.5 mA lifts vssa mid-row by I R / 8, about 1.7 mV at tt, and the tails there,
* biased from the head's ground, run about 1.3% under those at the first tap: the budget is 3%.
.subckt row_section vdda_in vdda_out vssa_in vssa_out line_in line_out nbc_in nbc_out
+ vrefc_in vrefc_out
Rvdda vdda_in vdda_out sky130_fd_pr__res_generic_m5 w={strap_um} l={section_um}
Rvssa vssa_in vssa_out sky130_fd_pr__res_generic_m5 w={strap_um} l={section_um}
Rline line_in line_out 10
Cw_line line_out vssa_out 64f
Rnbc nbc_in nbc_out 80
Cw_nbc nbc_out vssa_out 45f
Rvrefc vrefc_in vrefc_out 20
Cw_vrefc vrefc_out vssa_out 90f
.ends

* the row's wiring, head end (tap 0) to far end (tap {section_count}), a tap at the end of each
* section, where that section's columns sit. The rails' far-end pins are tap {section_count}'s, so
* the lump of the last section's columns sits on them: with the lumps at the section ends and
* pins at both ends, the mid-row rise equals that of columns spread evenly, I R / 8.
.subckt row_line {line_ports}
{sections}
.ends

* shared part of the row: bias, ramp core, line driver, and the columns' bias and reference
* The driver closes the core's integrator loop from sum, so the core's op-amp output is tied
* to vdda and that op-amp rests in a known state. The driver's output (drive) and the core's
* ramp pin are joined at the top, so a bench can meter the dac current or open the loop
* between them, and sum is a port for the loop bench's dc path, as on the core.
* The driver has a supply port of its own, joined to vdda at the top, for its current.
.subckt row_head vdda vdda_line vssa iref vref rst t5 t4 t3 t2 t1 t0 sum drive ramp line
+ nbc vrefc
Xbias vssa iref nb isnk bias
Xcore vdda vssa iref nb isnk vref rst t5 t4 t3 t2 t1 t0 sum vdda ramp ramp_core
Xdriver vdda_line vssa iref nb vref sum drive line ramp_driver
Xcbias vdda vssa iref nb nbc column_bias
Xcref vdda vssa iref nb vref vrefc column_ref

* wire loads: bias lines across the head, the driver's output to the core's ramp pin
Cw_nb nb vssa 30f
Cw_iref iref vssa 30f
Cw_drive drive vssa 50f
.ends

* supply pins at both ends of the row: vdda and vssa at the head, vdda_end and vssa_end at the
* far end, joined by the chip's grid
.subckt inuslope_array vdda vssa vdda_end vssa_end iref vref t5 t4 t3 t2 t1 t0 az ramp_rst ramp
+ {vin_ports}
+ {cmp_ports}
Xhead vdda vdda vssa iref vref ramp_rst t5 t4 t3 t2 t1 t0 sum ramp ramp line0 nbc0 vrefc0
+ row_head
Xline {line_nodes}
+ row_line

* wire loads: control lines along the row, about 3 fF a column
Cw_az az vssa {control_ff}f
Cw_rst ramp_rst vssa 20f

* columns, {per_section} on each section's tap
{columns_text}
.ends
"""


def _wrapped(names, width=8):
    return "\n+ ".join(" ".join(names[i:i + width]) for i in range(0, len(names), width))


def rail(node):
    """The top's name of a tap of the row's wiring: its rails' pins at both ends."""
    names = {"vdda0": "vdda", "vssa0": "vssa", f"vdda{SECTIONS}": "vdda_end",
             f"vssa{SECTIONS}": "vssa_end"}
    return names.get(node, node)


def netlist():
    sections = "\n".join(
        f"Xs{k} vdda{k - 1} vdda{k} vssa{k - 1} vssa{k} line{k - 1} line{k} nbc{k - 1} nbc{k}\n"
        f"+ vrefc{k - 1} vrefc{k} row_section" for k in range(1, SECTIONS + 1))
    columns = []
    for column in range(COLUMNS):
        tap = column // PER_SECTION + 1
        columns.append(f"Xcol{column} {rail(f'vdda{tap}')} {rail(f'vssa{tap}')} iref nbc{tap} vrefc{tap} vin{column} "
                       f"line{tap} az cmp{column} comparator")
    return HEAD.format(
        columns=COLUMNS,
        vin_ports=_wrapped([f"vin{column}" for column in range(COLUMNS)]),
        cmp_ports=_wrapped([f"cmp{column}" for column in range(COLUMNS)]),
        sections=sections,
        strap_um=STRAP_UM,
        section_um=SECTION_UM,
        line_ports=_wrapped(LINE_PORTS),
        section_count=SECTIONS,
        line_nodes=_wrapped([rail(port) for port in LINE_PORTS]),
        control_ff=3 * COLUMNS,
        per_section=PER_SECTION,
        columns_text="\n".join(columns),
    )


if __name__ == "__main__":
    (Path(__file__).resolve().parent / "inuslope_array.sp").write_text(netlist())
